* deck whose control block runs tran itself
V1 a 0 1
R1 a 0 1k
.control
tran 1n 10n
.endc
.end
