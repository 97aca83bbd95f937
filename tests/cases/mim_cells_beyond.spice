* ------------------------------------------------------------------------------
* mim_cells_beyond.spice   Ideal array, G8 units 0.52 % large
* ------------------------------------------------------------------------------
* G8 reads 8 x 34.57888 fF = 8 x 34.4 fF x 1.0052, so the figure is +0.52 %.

.subckt mim_array TOP G1 G2 G4 G8 GT B
C1  TOP G1  34.4f
C2  TOP G2  34.4f
C3  TOP G2  34.4f
C4  TOP G4  34.4f
C5  TOP G4  34.4f
C6  TOP G4  34.4f
C7  TOP G4  34.4f
C8  TOP G8  34.57888f
C9  TOP G8  34.57888f
C10 TOP G8  34.57888f
C11 TOP G8  34.57888f
C12 TOP G8  34.57888f
C13 TOP G8  34.57888f
C14 TOP G8  34.57888f
C15 TOP G8  34.57888f
C16 TOP GT  34.4f
.ends mim_array
