* a deck without a control block
V1 a 0 1
R1 a 0 1
.end
