lovage-lna stability from 0.1 to 10 GHz
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna_bypass.spice
.include cells/lna.spice
.include cells/ld_coil.spice
.include cells/lna_top.spice
.include benches/board.spice

* mode pin, 0 for high gain and 1 for bypass
.param bypass_pin=0

* supply, enable and mode
Vsup supply 0 {vdd}
Ren supply en 1k
Vbypass bypass_drive 0 {bypass_pin * vdd}
Rbypass bypass_drive bypass 1k
xlp supply lp lp_level
xboard rf_in rf_out supply en bypass lp board

* 50 ohm ports
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
op
let i_core = -v.xboard.xlna.vld#branch
let en_share = v(en) / v(supply)
let bypass_share = v(bypass) / v(supply)
write op.raw i_core en_share bypass_share

sp dec 100 0.1e9 10e9
write stability.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
