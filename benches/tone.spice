lovage-lna gain of a -30 dBm tone in a transient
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

* -30 dBm available at 2.44 GHz from 50 ohm
Vsrc emf 0 dc 0 sin(0 20m 2.44g 0 0 0)
xsrc emf rf_in source50
xload rf_out load50

.control
set num_threads=1
save emf rf_out v.xboard.xlna.vld#branch
op
let i_core = -v.xboard.xlna.vld#branch
write op.raw i_core

* start from the operating point and read the last 8 whole cycles
* The input network settles within about 3 ns. A slow drift of the bias network, about 0.0001 dB/ns in high gain and
* 0.0003 dB/ns in low power, goes on past 30 ns, so a longer record buys no accuracy.
tran 2p 8n 0 4p
let emf = v(emf)
let vout = v(rf_out)
write tone.raw emf vout
.endc
.end
