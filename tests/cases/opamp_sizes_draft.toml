# ------------------------------------------------------------------------------
# opamp_sizes_draft.toml   Draft amplifier sizes for the netlister tests
# ------------------------------------------------------------------------------
# A draft in the form that trillage size writes to sizes/opamp.toml, for the
# netlister's tests. Its figures are a rough design, not the sizing's result.

[bias]
current_ua = 4.0
ratio      = 8

[[device]]
name      = "M0"
type      = "nfet"
width_um  = 1.0
length_um = 1.0
m         = 6

[[device]]
name      = "M1"
type      = "nfet"
width_um  = 2.0
length_um = 0.5
m         = 4

[[device]]
name      = "M2"
type      = "nfet"
width_um  = 2.0
length_um = 0.5
m         = 4

[[device]]
name      = "M3"
type      = "pfet"
width_um  = 1.5
length_um = 2.0
m         = 5

[[device]]
name      = "M4"
type      = "pfet"
width_um  = 1.5
length_um = 2.0
m         = 5

[[device]]
name      = "M5"
type      = "pfet"
width_um  = 2.0
length_um = 0.5
m         = 2

[[device]]
name      = "M6"
type      = "pfet"
width_um  = 2.0
length_um = 0.5
m         = 2

[[device]]
name      = "M7"
type      = "nfet"
width_um  = 1.0
length_um = 0.5
m         = 2

[[device]]
name      = "M8"
type      = "nfet"
width_um  = 1.0
length_um = 0.5
m         = 2

[[device]]
name      = "M9"
type      = "nfet"
width_um  = 1.0
length_um = 2.0
m         = 4

[[device]]
name      = "M10"
type      = "nfet"
width_um  = 1.0
length_um = 2.0
m         = 4

[[device]]
name      = "M11"
type      = "nfet"
width_um  = 2.0
length_um = 0.5
m         = 4

[[device]]
name      = "M12"
type      = "pfet"
width_um  = 1.5
length_um = 2.0
m         = 8

[[device]]
name      = "MB1"
type      = "nfet"
width_um  = 2.0
length_um = 1.0
m         = 1

[[device]]
name      = "MB2"
type      = "nfet"
width_um  = 2.0
length_um = 1.0
m         = 8

[[device]]
name      = "MB3"
type      = "pfet"
width_um  = 1.0
length_um = 1.0
m         = 1

[[device]]
name      = "MB4"
type      = "pfet"
width_um  = 1.0
length_um = 1.0
m         = 1

[[device]]
name      = "MB5"
type      = "pfet"
width_um  = 1.0
length_um = 1.0
m         = 1

[[device]]
name      = "MB6"
type      = "nfet"
width_um  = 1.5
length_um = 2.0
m         = 1

[[device]]
name      = "MB7"
type      = "nfet"
width_um  = 1.0
length_um = 1.0
m         = 1

[[device]]
name      = "MB8"
type      = "pfet"
width_um  = 0.5
length_um = 2.0
m         = 1

[[device]]
name      = "MB9"
type      = "pfet"
width_um  = 1.5
length_um = 2.0
m         = 1

[[device]]
name      = "MB10"
type      = "nfet"
width_um  = 0.5
length_um = 2.0
m         = 1

[[device]]
name      = "MS1"
type      = "nfet"
width_um  = 1.0
length_um = 0.5
m         = 1

[[device]]
name      = "MS2"
type      = "nfet"
width_um  = 1.0
length_um = 0.5
m         = 1

[[device]]
name      = "MS3"
type      = "pfet"
width_um  = 0.42
length_um = 4.0
m         = 1

[[device]]
name      = "MS4"
type      = "pfet"
width_um  = 0.42
length_um = 4.0
m         = 1

[[device]]
name      = "MS5"
type      = "pfet"
width_um  = 0.42
length_um = 4.0
m         = 1

[[resistor]]
name      = "RB"
length_um = 4.6
ohm       = 14460

[[resistor]]
name      = "RZ"
length_um = 2.5
ohm       = 7900

[[capacitor]]
name      = "CC"
width_um  = 22.0
length_um = 22.0
pf        = 1.0
