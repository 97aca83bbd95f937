* ------------------------------------------------------------------------------
* mim_cells_extra.spice    Ideal units with a ninth G8 unit
* ------------------------------------------------------------------------------
* Nine G8 units read 9 x C1, past the bench's bound of 8.5 x C1.

.subckt mim_array TOP G1 G2 G4 G8 GT B
C1   TOP G1  34.4f
C2   TOP G2  34.4f
C3   TOP G2  34.4f
C4   TOP G4  34.4f
C5   TOP G4  34.4f
C6   TOP G4  34.4f
C7   TOP G4  34.4f
C8   TOP G8  34.4f
C9   TOP G8  34.4f
C10  TOP G8  34.4f
C11  TOP G8  34.4f
C12  TOP G8  34.4f
C13  TOP G8  34.4f
C14  TOP G8  34.4f
C15  TOP G8  34.4f
C16  TOP G8  34.4f
C17  TOP GT  34.4f
.ends mim_array
