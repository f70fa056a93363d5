Metal2 = source.polygons("8/0")
Metal2_wide = Metal2.sized(0.3.um)
Metal2_outside = Metal2_wide.ext_not(Metal1)

-> do
    Metal2_outside.ext_width(0.2.um)
end.().output("M2.x", "Min. Metal2 width = 0.20")
-> (;a) do
    a = Metal2.ext_space(0.05.um)
    a.ext_and(Metal1)
end.().output("M2.y", "Min. Metal2 endcap  enclosure of Via1
 (for vias at corners) = 0.05")
-> do
    Metal2.ext_with_area([["<", 250000.0.um2]])
end.().output("LBE.z", "Min. LBE area (µm²) = 30000.00")

if $fillerRules
	-> do
	    Metal2.ext_not(Metal1)
	end.().output("Gat.w", "Cont must be covered with Metal1")
end
