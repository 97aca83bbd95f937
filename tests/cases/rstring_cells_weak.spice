* ------------------------------------------------------------------------------
* rstring_cells_weak.spice Ideal string that carries just over 1 uA
* ------------------------------------------------------------------------------
* Eight segments of 210 kohm carry 1.8 V / 1.68 Mohm = 1.0714 uA.

.subckt rstring TOP T1 T2 T3 T4 T5 T6 T7 BOT B
R1 BOT T1  210k
R2 T1  T2  210k
R3 T2  T3  210k
R4 T3  T4  210k
R5 T4  T5  210k
R6 T5  T6  210k
R7 T6  T7  210k
R8 T7  TOP 210k
.ends rstring
