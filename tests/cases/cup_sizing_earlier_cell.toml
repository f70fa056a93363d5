# a sizing of the earlier MOLT_LSCI_X1, with Cup from in_b onto nl3 and capacitors across the cascodes

[MOLT_LSCI_X1]
cup_half = 7805
across_n = 10630
across_p = 5430

[MOLT_LSCI_X1.record]
command = ".venv/bin/python -m molt.char.cup"
built_lengths = {cup_half = 7960, across_n = 10610, across_p = 5420}
cup_ff = {in_b_nl3 = 51.5760}
across_n_ff = {nl1_nl2 = 39.9438, nr1_nr2 = 39.8886}
across_p_ff = {nl2_nl3 = 19.9158, nr2_nr3 = 19.9882}
earlier_lengths = {cup_half = 8695, across_n = 10805, across_p = 5555}
earlier_ff = {cup_half = 56.2886, across_n = 40.7408, across_p = 20.5559}
dv_margin_v = 0.1
cup_target_ff = 50.5834
across_n_target_ff = 40.0000
across_p_target_ff = 20.0000

[MOLT_LSCI_X1.record.typical]
process = "tt"
vdd_v = 1.2
vddh_v = 2.4
temperature_c = 25
threshold_v = 1.8241
dv_needed_v = 0.7241
cpar_ff = 31.9669
cup_needed_ff = 48.6403

[MOLT_LSCI_X1.record.slow]
process = "ss"
vdd_v = 1.08
vddh_v = 2.16
temperature_c = 125
threshold_v = 1.6430
dv_needed_v = 0.6630
cpar_ff = 31.8154
cup_needed_ff = 50.5834
