lovage-lna enable, disable and enable again
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna_bypass.spice
.include cells/lna.spice
.include cells/ld_coil.spice
.include cells/lna_top.spice
.include benches/board.spice

* supply ramps with en low, then en rises at 2.5 us, falls at 14.5 us and rises at 26.5 us
Vsup supply 0 pwl(0 0 1u {vdd})
Ven en_drive 0 pwl(0 0 2.5u 0 2.502u {vdd} 14.5u {vdd} 14.502u 0 26.5u 0 26.502u {vdd})
Ren en_drive en 1k
Rbypass bypass 0 1k
xlp supply lp lp_level
xboard rf_in rf_out supply en bypass lp board

* quiet 50 ohm source and load
Vsrc emf 0 dc 0
xsrc emf rf_in source50
xload rf_out load50

* a copy of the core's xrc at 1 V
* Iref flows from rc_lp to vbias through xrc alone in either mode, so it is read as their difference over this
* copy's resistance at the corner.
Vrc_probe rc_probe 0 dc 1
xrc_probe rc_probe 0 0 sky130_fd_pr__res_high_po w=0.35 l=2.21

* damp the trapezoidal ringing of the bondwires against the decoupling
.options method=gear

.control
set num_threads=1
save en supply vsup#branch v.xboard.xlna.vld#branch xboard.xlna.xmacro.xcore.rc_lp xboard.xlna.xmacro.xcore.vbias vrc_probe#branch

* start from the zero state, with every supply at 0 V
tran 1n 38u 0 20n uic
let en = v(en)
let supply = v(supply)
let i_supply = -vsup#branch
let i_core = -v.xboard.xlna.vld#branch
let i_ref = (v(xboard.xlna.xmacro.xcore.rc_lp) - v(xboard.xlna.xmacro.xcore.vbias)) * (-vrc_probe#branch)
write enable.raw en supply i_supply i_core i_ref
.endc
.end
