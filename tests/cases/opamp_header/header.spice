* tt
* A header of the tt corner in the form that study/opamp/run.sh reads,
* written here as a test input. It loads the kit through its tt section,
* where signoff's own headers include the model files one by one. The test
* puts the kit's folder in place of PDK_ROOT, which ngspice would not expand.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option seed=1
.temp 27
.param vdd=1.8
