* ------------------------------------------------------------------------------
* rtemp_cells_flat.spice   Resistor string of plain resistors, no coefficient
* ------------------------------------------------------------------------------

.subckt rstring TOP T1 T2 T3 T4 T5 T6 T7 BOT B
R1  BOT T1   12.5k
R2  T1  T2   12.5k
R3  T2  T3   12.5k
R4  T3  T4   12.5k
R5  T4  T5   12.5k
R6  T5  T6   12.5k
R7  T6  T7   12.5k
R8  T7  TOP  12.5k
.ends rstring
