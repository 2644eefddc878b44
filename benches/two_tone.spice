lovage-lna two-tone intermodulation
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna_bypass.spice
.include cells/lna.spice
.include cells/ld_coil.spice
.include cells/lna_top.spice
.include benches/board.spice

* emf amplitude of each tone, 20 mV for -30 dBm available, swept outside CI
.param tone_volts=20m

* supply and enable, bypass low
Vsup supply 0 {vdd}
Ren supply en 1k
Rbypass bypass 0 1k
xlp supply lp lp_level
xboard rf_in rf_out supply en bypass lp board

* tones at 2.40 and 2.44 GHz from one 50 ohm source, IM3 at 2.36 and 2.48 GHz
Vtone1 emf tone_mid dc 0 sin(0 {tone_volts} 2.40g 0 0 0)
Vtone2 tone_mid 0 dc 0 sin(0 {tone_volts} 2.44g 0 0 0)
xsrc emf rf_in source50
xload rf_out load50

.control
set num_threads=1
save emf rf_out v.xboard.xlna.vld#branch
op
let i_core = -v.xboard.xlna.vld#branch
write op.raw i_core

* start from the operating point; 25 ns holds whole cycles of all four frequencies
tran 2p 40n 0 4p
let emf = v(emf)
let vout = v(rf_out)
write two_tone.raw emf vout
.endc
.end
