source($input)
report("main deck case", $report)

metal1 = polygons(8, 0)
metal1.width(0.16.um).output("M1.a", "5.16. M1.a: Min. Metal1 width: 0.16 μm.")
unless metal1.is_empty?
  metal1.space(0.18.um).output('M1.b', '5.16. M1.b: Min. Metal1 space or notch: 0.18 μm.')
end
