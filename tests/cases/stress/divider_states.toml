assumption = "input pins are independent of one another and of the stored value"

[[state]]
name = "data_0p5"
stored_one = 0.5
clock_duty = 0.5
data_high = 0.5
reset_or_set_asserted = 0.01
scan_enable = 0.05

[cell.haste_divider]
pins = { A = "data" }
