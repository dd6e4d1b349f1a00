# Bad specification: hub16x8 with a negative hold time
kit = "ihp-sg13g2"
words = 16
bits = 8

# Supply in V, times in ns and us, temperatures in C
vdd = 3.3
# Sized for a 10 ns clock, so the 100 MHz stretch row is met by design and the 50 MHz rows hold with margin
clock_period_ns = 10
hold_us = -100
hold_temp = 85

# Corners of signoff/hub16x8.limits.toml
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 2.97
temp = 85

[[corner]]
name = "ff"
process = "ff"
vdd = 3.63
temp = -40
