.subckt cell_a in out vss
r1 in out 1k
.ends
