* ------------------------------------------------------------------------------
* mim_cells_small.spice    Ideal units of 10.5 fF, over the floor
* ------------------------------------------------------------------------------
* A G1 unit of 10.5 fF lies just over the bench's floor of 10 fF, and G8 is eight of them.

.subckt mim_array TOP G1 G2 G4 G8 GT B
C1   TOP G1  10.5f
C2   TOP G2  10.5f
C3   TOP G2  10.5f
C4   TOP G4  10.5f
C5   TOP G4  10.5f
C6   TOP G4  10.5f
C7   TOP G4  10.5f
C8   TOP G8  10.5f
C9   TOP G8  10.5f
C10  TOP G8  10.5f
C11  TOP G8  10.5f
C12  TOP G8  10.5f
C13  TOP G8  10.5f
C14  TOP G8  10.5f
C15  TOP G8  10.5f
C16  TOP GT  10.5f
.ends mim_array
