# A part that is not one of the six
[cycles.idle.clocks]
"a" = 1
