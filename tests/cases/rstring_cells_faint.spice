* ------------------------------------------------------------------------------
* rstring_cells_faint.spice  Ideal string that carries just under 1 uA
* ------------------------------------------------------------------------------
* Eight segments of 240 kohm carry 1.8 V / 1.92 Mohm = 0.9375 uA.

.subckt rstring TOP T1 T2 T3 T4 T5 T6 T7 BOT B
R1 BOT T1  240k
R2 T1  T2  240k
R3 T2  T3  240k
R4 T3  T4  240k
R5 T4  T5  240k
R6 T5  T6  240k
R7 T6  T7  240k
R8 T7  TOP 240k
.ends rstring
