# A swing given in volts where a fraction of VDD is meant
[cycles.idle.clock]
"a" = {swings = 1, swing = 2.2}
