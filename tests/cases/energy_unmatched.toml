# A pattern that names no net of energy_tiny.spice
[cycles.idle.clock]
"a" = 1
"wbl*" = 0.25
