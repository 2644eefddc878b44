lovage-lna S-parameters over the band
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna_bypass.spice
.include cells/lna.spice
.include cells/ld_coil.spice
.include cells/lna_top.spice
.include benches/board.spice

* supply and enable, bypass low
Vsup supply 0 {vdd}
Ren supply en 1k
Rbypass bypass 0 1k
xlp supply lp lp_level
xboard rf_in rf_out supply en bypass lp board

* 50 ohm ports
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
op
let i_core = -v.xboard.xlna.vld#branch
write op.raw i_core

sp lin 17 2.40e9 2.48e9
write sparam.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
