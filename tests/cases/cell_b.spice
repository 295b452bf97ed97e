.subckt cell_b in out vss
c1 out vss 1p
.ends
