source($input)
report("run case", $report)
raise "the deck stops here"
