
[[state]]
name = "data_0p9"
stored_one = 0.5
clock_duty = 0.5
data_high = 0.9
reset_or_set_asserted = 0.01
scan_enable = 0.05

[cell.sg13g2_inv_1]
pins = { A = "data" }
