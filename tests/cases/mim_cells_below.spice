* ------------------------------------------------------------------------------
* mim_cells_below.spice    Ideal array, G8 units 0.52 % small
* ------------------------------------------------------------------------------
* G8 reads 8 x 34.22112 fF = 8 x 34.4 fF x 0.9948, so the figure is -0.52 %.

.subckt mim_array TOP G1 G2 G4 G8 GT B
C1  TOP G1  34.4f
C2  TOP G2  34.4f
C3  TOP G2  34.4f
C4  TOP G4  34.4f
C5  TOP G4  34.4f
C6  TOP G4  34.4f
C7  TOP G4  34.4f
C8  TOP G8  34.22112f
C9  TOP G8  34.22112f
C10 TOP G8  34.22112f
C11 TOP G8  34.22112f
C12 TOP G8  34.22112f
C13 TOP G8  34.22112f
C14 TOP G8  34.22112f
C15 TOP G8  34.22112f
C16 TOP GT  34.4f
.ends mim_array
