source($input)
report("main deck case", $report)

# %include deck_main_part.drc

metal1 = polygons(8, 0)
metal1.width(0.16.um).output("M1.a", "5.16. M1.a: Min. Metal1 width: 0.16 μm.")

# metal1.width(0.2.um).output("M1.z", "a rule that is commented out")
