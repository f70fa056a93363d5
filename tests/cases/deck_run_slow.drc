source($input)
report("run case", $report)
sleep(30)
