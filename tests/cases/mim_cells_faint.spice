* ------------------------------------------------------------------------------
* mim_cells_faint.spice    Ideal units of 9.5 fF, under the floor
* ------------------------------------------------------------------------------
* A G1 unit of 9.5 fF lies just under the bench's floor of 10 fF.

.subckt mim_array TOP G1 G2 G4 G8 GT B
C1   TOP G1  9.5f
C2   TOP G2  9.5f
C3   TOP G2  9.5f
C4   TOP G4  9.5f
C5   TOP G4  9.5f
C6   TOP G4  9.5f
C7   TOP G4  9.5f
C8   TOP G8  9.5f
C9   TOP G8  9.5f
C10  TOP G8  9.5f
C11  TOP G8  9.5f
C12  TOP G8  9.5f
C13  TOP G8  9.5f
C14  TOP G8  9.5f
C15  TOP G8  9.5f
C16  TOP GT  9.5f
.ends mim_array
