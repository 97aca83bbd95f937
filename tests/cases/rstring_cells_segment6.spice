* ------------------------------------------------------------------------------
* rstring_cells_segment6.spice  Ideal string, sixth segment 10 % high
* ------------------------------------------------------------------------------
* Tap 5 reads -5 x 0.1 / (8 x 8.1) = -0.771605 % and tap 6 +0.308642 %.

.subckt rstring TOP T1 T2 T3 T4 T5 T6 T7 BOT B
R1 BOT T1  10k
R2 T1  T2  10k
R3 T2  T3  10k
R4 T3  T4  10k
R5 T4  T5  10k
R6 T5  T6  11k
R7 T6  T7  10k
R8 T7  TOP 10k
.ends rstring
