# A write cycle that extends a cycle the table does not hold
[cycles.idle.clock]
"a" = 1

[cycles.write]
extends = "idel"

[cycles.write.bit_lines]
"b" = 0.5
