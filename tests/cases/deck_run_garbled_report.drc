File.write($report, "<report-database><categories><category><name>M1.a</name>")
