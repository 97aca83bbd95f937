* ------------------------------------------------------------------------------
* rstring_cells_below.spice  Ideal string, tap 1 just past -0.5 %
* ------------------------------------------------------------------------------
* Tap 1 reads 7 x -0.048 / (8 x 7.952) = -0.528169 %.

.subckt rstring TOP T1 T2 T3 T4 T5 T6 T7 BOT B
R1 BOT T1  9.52k
R2 T1  T2  10k
R3 T2  T3  10k
R4 T3  T4  10k
R5 T4  T5  10k
R6 T5  T6  10k
R7 T6  T7  10k
R8 T7  TOP 10k
.ends rstring
