source($input)
polygons(8, 0).width(0.16.um)
