source($input)
report("main deck case", $report)

# %include deck_main_absent.drc
