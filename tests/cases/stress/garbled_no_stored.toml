assumption = "input pins are independent of one another and of the stored value"

[[state]]
name = "stored_0p5"
stored_one = 0.5
clock_duty = 0.5
data_high = 0.5
reset_or_set_asserted = 0.01
scan_enable = 0.05

[cell.sg13g2_dlhrq_1]
pins = { D = "data", GATE = "clock", RESET_B = "reset_low" }
write = ["RESET_B=1 GATE=1 D=v", "GATE=0"]
