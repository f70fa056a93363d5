Metal2 = source.polygons("8/0")
Metal2_wide = Metal2.sized(0.3.um)
