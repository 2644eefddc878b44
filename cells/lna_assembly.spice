* lovage-lna macro with its drain coil

* drain coil, its ports alone
* The kit has no inductor device and LVS refuses ideal elements, so the coil is empty here. cells/ld_coil.spice
* models it for simulation under the same name, so never include both files in one deck.
.subckt ld_coil a b sub
.ends ld_coil

.subckt lna_assembly rfin rfsrc rfout rfgnd en bypass lp vdd vss

* signed-off macro
xmacro rfin rfsrc rfout rfgnd en bypass lp vdd vss tank vddl lna

* drain coil from the tank pin to the vddl pin, over the vss substrate
xcoil tank vddl vss ld_coil

.ends lna_assembly
