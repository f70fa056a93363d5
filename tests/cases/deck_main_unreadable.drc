source($input)
report("main deck case", $report)

rule_name = "M1.a"
polygons(8, 0).width(0.16.um).output(rule_name, "5.16. M1.a: Min. Metal1 width: 0.16 μm.")
