source($input)
report("main deck case", $report)

metal1 = polygons(8, 0)
