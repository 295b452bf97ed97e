.subckt top in out vss
xa in mid vss cell_a
xb mid out vss cell_b
.ends
