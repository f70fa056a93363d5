-> do
    Metal2.ext_width(0.2.um)
-> do
    Metal2.ext_space(0.21.um)
end.().output("M2.x", "Min. Metal2 width = 0.20")
