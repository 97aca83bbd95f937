* ------------------------------------------------------------------------------
* rstring_cells_segment2.spice  Ideal string, second segment 10 % high
* ------------------------------------------------------------------------------
* Tap 2 reads 6 x 0.1 / (8 x 8.1) = +0.925926 % and tap 1 -0.154321 %.

.subckt rstring TOP T1 T2 T3 T4 T5 T6 T7 BOT B
R1 BOT T1  10k
R2 T1  T2  11k
R3 T2  T3  10k
R4 T3  T4  10k
R5 T4  T5  10k
R6 T5  T6  10k
R7 T6  T7  10k
R8 T7  TOP 10k
.ends rstring
