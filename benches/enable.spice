lovage-lna enable, disable and enable again
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna.spice
.include benches/board.spice

* supply ramps with en low, then en rises at 2.5 us, falls at 14.5 us and rises at 26.5 us
Vsup supply 0 pwl(0 0 1u {vdd})
Ven en_drive 0 pwl(0 0 2.5u 0 2.502u {vdd} 14.5u {vdd} 14.502u 0 26.5u 0 26.502u {vdd})
Ren en_drive en 1k
xboard rf_in rf_out supply en board

* quiet 50 ohm source and load
Vsrc emf 0 dc 0
xsrc emf rf_in source50
xload rf_out load50

* damp the trapezoidal ringing of the bondwires against the decoupling
.options method=gear

.control
* Iref is the drain current of the bias block's output PMOS, positive as ngspice reports it here
save all @m.xboard.xlna.xbias.xpmos_out.msky130_fd_pr__pfet_01v8_lvt[id]

* start from the zero state, with every supply at 0 V
tran 1n 38u 0 20n uic
let en = v(en)
let supply = v(supply)
let i_supply = -vsup#branch
let i_core = -l.xboard.xlna.ld#branch
let i_ref = @m.xboard.xlna.xbias.xpmos_out.msky130_fd_pr__pfet_01v8_lvt[id]
write enable.raw en supply i_supply i_core i_ref
.endc
.end
