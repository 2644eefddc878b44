lovage-lna low-power mode changes
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna_bypass.spice
.include cells/lna.spice
.include cells/ld_coil.spice
.include cells/lna_top.spice
.include benches/board.spice

* supply ramps with en, bypass and lp low, en rises at 2.5 us, lp rises at 14.5 us and falls at 26.5 us,
* bypass rises at 38.5 us and lp rises again at 40.5 us with bypass high
Vsup supply 0 pwl(0 0 1u {vdd})
Ven en_drive 0 pwl(0 0 2.5u 0 2.502u {vdd})
Ren en_drive en 1k
Vbypass bypass_drive 0 pwl(0 0 38.5u 0 38.502u {vdd})
Rbypass bypass_drive bypass 1k
Vlp lp_drive 0 pwl(0 0 14.5u 0 14.502u {vdd} 26.5u {vdd} 26.502u 0 40.5u 0 40.502u {vdd})
Rlp lp_drive lp 1k
xboard rf_in rf_out supply en bypass lp board

* quiet 50 ohm source and load
Vsrc emf 0 dc 0
xsrc emf rf_in source50
xload rf_out load50

* damp the trapezoidal ringing of the bondwires against the decoupling
.options method=gear

.control
set num_threads=1
save en bypass lp supply vsup#branch v.xboard.xlna.vld#branch

* start from the zero state, with every supply at 0 V
tran 1n 51u 0 20n uic
let i_supply = -vsup#branch
let i_core = -v.xboard.xlna.vld#branch
write lp_mode.raw en bypass lp supply i_supply i_core
.endc
.end
