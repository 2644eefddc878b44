lovage-lna noise figure over the band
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

* 50 ohm source and noiseless load
Vsrc emf 0 dc 0 ac 1
xsrc emf rf_in source50
xload rf_out load50

.control
* record the operating point so the post step can refuse a dead bias
op
let i_core = -v.xboard.xlna.vld#branch
write op.raw i_core

* hold the source resistor at 290 K whatever the corner temperature
* The resistor's temp reads -273.15 until an analysis has set the circuit up, so this must follow op.
let source_dtemp = 16.85 - @r.xsrc.rs[temp]
alter @r.xsrc.rs[dtemp] = source_dtemp
noise v(rf_out) Vsrc lin 17 2.40e9 2.48e9

* record the source temperature that the noise run used
let source_kelvin = @r.xsrc.rs[temp] + @r.xsrc.rs[dtemp] + 273.15
write source.raw source_kelvin
setplot noise1
write noise.raw inoise_spectrum
.endc
.end
