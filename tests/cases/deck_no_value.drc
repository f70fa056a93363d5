-> do
    Metal2.ext_width(0.2.um)
end.().output("M2.x", "Min. Metal2 width")
