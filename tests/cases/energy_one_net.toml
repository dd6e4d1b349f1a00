# One 10 fF net toggling once a cycle
[cycles.idle.clock]
"a" = 1
