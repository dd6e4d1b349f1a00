* deck with neither a control block nor an analysis
V1 a 0 1
R1 a 0 1k
.end
