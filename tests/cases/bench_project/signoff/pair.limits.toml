# pair specification: the test design of argsizer bench and argsizer signoff
kind = "analog"
kit = "ihp-sg13g2"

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

[[spec]]
name = "rise"
figure = "delay.rise_ps"
max = 1000
unit = "ps"
about = "IN rising to OUT rising, each at half the supply"
