* The cells of a small bench
.include "cell_a.spice"
.include "cell_b.spice"
