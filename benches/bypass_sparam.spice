lovage-lna S-parameters and noise figure in bypass
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna_bypass.spice
.include cells/lna.spice
.include cells/ld_coil.spice
.include cells/lna_top.spice
.include benches/board.spice

* supply, enable and bypass high
Vsup supply 0 {vdd}
Ren supply en 1k
Rbypass supply bypass 1k
xlp supply lp lp_level
xboard rf_in rf_out supply en bypass lp board

* 50 ohm ports
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* a second board for the noise run, from a 50 ohm source into a noiseless load
xnoise_board noise_in noise_out supply en bypass lp board
Vnoise emf 0 dc 0 ac 1
xsrc emf noise_in source50
xload noise_out load50

.control
set num_threads=1
op
let i_core = -v.xboard.xlna.vld#branch
let i_supply = -vsup#branch
write op.raw i_core i_supply

sp lin 17 2.40e9 2.48e9
write bypass_sparam.raw S_1_1 S_2_1 S_1_2 S_2_2

* hold the source resistor at 290 K whatever the corner temperature
let source_dtemp = 16.85 - @r.xsrc.rs[temp]
alter @r.xsrc.rs[dtemp] = source_dtemp
noise v(noise_out) Vnoise lin 17 2.40e9 2.48e9
let source_kelvin = @r.xsrc.rs[temp] + @r.xsrc.rs[dtemp] + 273.15
write source.raw source_kelvin
setplot noise1
write noise.raw inoise_spectrum
.endc
.end
