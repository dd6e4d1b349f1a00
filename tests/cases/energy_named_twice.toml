# Net a is named by the idle cycle and again by the write cycle that extends it
[cycles.idle.clock]
"a" = 1

[cycles.write]
extends = "idle"

[cycles.write.bit_lines]
"?" = 0.5
