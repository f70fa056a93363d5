metals = [polygons(10, 0), polygons(30, 0)]
metals.each_with_index do |metal, index|
  number = index + 2
  metal.width(0.2.um).output("M#{number}.a",
    "5.17. M#{number}.a: Min. Metal#{number} width: 0.2 μm.")
end
