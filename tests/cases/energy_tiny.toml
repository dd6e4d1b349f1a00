# Hand-checked activity of energy_tiny.spice with constants_simple.json
[loads]
"c" = 1.0

[cycles.idle.clock]
"a" = 1

[cycles.write]
extends = "idle"

[cycles.write.bit_lines]
"b" = {swings = 0.5, swing = 0.5}

[cycles.write.registers]
"C" = 2

[mixes.burst]
cycles = {idle = 1, write = 3}
words = 2
