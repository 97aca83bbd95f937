* ------------------------------------------------------------------------------
* rtemp_cells_below.spice  Plain string -1.1 % off the kit's coefficient
* ------------------------------------------------------------------------------
* Plain resistors with tc1 = -2.293456e-3 /K about ngspice's 27 C read
* 1 + 98 tc1 of their 27 C value at 125 C. The kit's body coefficient at
* 2000 ohm/sq gives 0.783864 of the 27 C value, so this string reads -1.1 %
* against it at 125 C, just past the row.

.subckt rstring TOP T1 T2 T3 T4 T5 T6 T7 BOT B
R1  BOT  T1   12.5k  tc1=-2.293456e-3
R2  T1   T2   12.5k  tc1=-2.293456e-3
R3  T2   T3   12.5k  tc1=-2.293456e-3
R4  T3   T4   12.5k  tc1=-2.293456e-3
R5  T4   T5   12.5k  tc1=-2.293456e-3
R6  T5   T6   12.5k  tc1=-2.293456e-3
R7  T6   T7   12.5k  tc1=-2.293456e-3
R8  T7   TOP  12.5k  tc1=-2.293456e-3
.ends rstring
