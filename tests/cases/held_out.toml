# Held-out stress states, read only by haste compare and its tests. Every combination of the held-out
# stored, clock and data probabilities is listed. Pin roles come from config/stress_states.toml.

assumption = "input pins are independent of one another and of the stored value"

[[state]]
name = "stored_0p3_clock_0p4_data_0p2"
stored_one = 0.3
clock_duty = 0.4
data_high = 0.2
reset_or_set_asserted = 0.01
scan_enable = 0.05

[[state]]
name = "stored_0p3_clock_0p4_data_0p8"
stored_one = 0.3
clock_duty = 0.4
data_high = 0.8
reset_or_set_asserted = 0.01
scan_enable = 0.05

[[state]]
name = "stored_0p3_clock_0p6_data_0p2"
stored_one = 0.3
clock_duty = 0.6
data_high = 0.2
reset_or_set_asserted = 0.01
scan_enable = 0.05

[[state]]
name = "stored_0p3_clock_0p6_data_0p8"
stored_one = 0.3
clock_duty = 0.6
data_high = 0.8
reset_or_set_asserted = 0.01
scan_enable = 0.05

[[state]]
name = "stored_0p75_clock_0p4_data_0p2"
stored_one = 0.75
clock_duty = 0.4
data_high = 0.2
reset_or_set_asserted = 0.01
scan_enable = 0.05

[[state]]
name = "stored_0p75_clock_0p4_data_0p8"
stored_one = 0.75
clock_duty = 0.4
data_high = 0.8
reset_or_set_asserted = 0.01
scan_enable = 0.05

[[state]]
name = "stored_0p75_clock_0p6_data_0p2"
stored_one = 0.75
clock_duty = 0.6
data_high = 0.2
reset_or_set_asserted = 0.01
scan_enable = 0.05

[[state]]
name = "stored_0p75_clock_0p6_data_0p8"
stored_one = 0.75
clock_duty = 0.6
data_high = 0.8
reset_or_set_asserted = 0.01
scan_enable = 0.05
