* ------------------------------------------------------------------------------
* mim_cells_ideal.spice    Array of ideal 34.4 fF units
* ------------------------------------------------------------------------------

.subckt mim_array TOP G1 G2 G4 G8 GT B
C1  TOP G1  34.4f
C2  TOP G2  34.4f
C3  TOP G2  34.4f
C4  TOP G4  34.4f
C5  TOP G4  34.4f
C6  TOP G4  34.4f
C7  TOP G4  34.4f
C8  TOP G8  34.4f
C9  TOP G8  34.4f
C10 TOP G8  34.4f
C11 TOP G8  34.4f
C12 TOP G8  34.4f
C13 TOP G8  34.4f
C14 TOP G8  34.4f
C15 TOP G8  34.4f
C16 TOP GT  34.4f
.ends mim_array
