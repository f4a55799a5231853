* The cells of bench input_switch_stress
.include "stress_cells.spice"
