lovage-lna mode changes between off, bypass and high gain
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna_bypass.spice
.include cells/lna.spice
.include cells/ld_coil.spice
.include cells/lna_top.spice
.include benches/board.spice

* supply ramps with en low and bypass high, en rises at 2.5 us, bypass falls at 4.5 us, rises at 16.5 us and falls at 28.5 us
Vsup supply 0 pwl(0 0 1u {vdd})
Ven en_drive 0 pwl(0 0 2.5u 0 2.502u {vdd})
Ren en_drive en 1k
Vbypass bypass_drive 0 pwl(0 0 1u {vdd} 4.5u {vdd} 4.502u 0 16.5u 0 16.502u {vdd} 28.5u {vdd} 28.502u 0)
Rbypass bypass_drive bypass 1k
xlp supply lp lp_level
xboard rf_in rf_out supply en bypass lp board

* quiet 50 ohm source and load
Vsrc emf 0 dc 0
xsrc emf rf_in source50
xload rf_out load50

* damp the trapezoidal ringing of the bondwires against the decoupling
.options method=gear

.control
set num_threads=1
save en bypass supply vsup#branch v.xboard.xlna.vld#branch

* start from the zero state, with every supply at 0 V
tran 1n 39u 0 20n uic
let i_supply = -vsup#branch
let i_core = -v.xboard.xlna.vld#branch
write mode.raw en bypass supply i_supply i_core
.endc
.end
