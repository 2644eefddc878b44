lovage-lna saturation margin of the signal-path and bias devices
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna.spice
.include benches/board.spice

* supply and enable
Vsup supply 0 {vdd}
Ren supply en 1k
xboard rf_in rf_out supply en board

* quiet 50 ohm source and load
Vsrc emf 0 dc 0
xsrc emf rf_in source50
xload rf_out load50

.control
op
let i_core = -l.xboard.xlna.ld#branch
write op.raw i_core

* Vds over Vdsat of each device, in magnitude for the PMOS
let margin_m1 = abs(@m.xboard.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xboard.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m2 = abs(@m.xboard.xlna.xcore.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xboard.xlna.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mb = abs(@m.xboard.xlna.xcore.xmb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xboard.xlna.xcore.xmb.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mbc = abs(@m.xboard.xlna.xcore.xmbc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xboard.xlna.xcore.xmbc.msky130_fd_pr__nfet_01v8[vdsat])
let margin_nmos_unit = abs(@m.xboard.xlna.xbias.xnmos_unit.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xboard.xlna.xbias.xnmos_unit.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cascode_unit = abs(@m.xboard.xlna.xbias.xcascode_unit.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xboard.xlna.xbias.xcascode_unit.msky130_fd_pr__nfet_01v8[vdsat])
let margin_nmos_wide = abs(@m.xboard.xlna.xbias.xnmos_wide.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xboard.xlna.xbias.xnmos_wide.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cascode_wide = abs(@m.xboard.xlna.xbias.xcascode_wide.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xboard.xlna.xbias.xcascode_wide.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pmos_unit = abs(@m.xboard.xlna.xbias.xpmos_unit.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xboard.xlna.xbias.xpmos_unit.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_pmos_out = abs(@m.xboard.xlna.xbias.xpmos_out.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xboard.xlna.xbias.xpmos_out.msky130_fd_pr__pfet_01v8_lvt[vdsat])
write headroom.raw margin_m1 margin_m2 margin_mb margin_mbc margin_nmos_unit margin_cascode_unit margin_nmos_wide margin_cascode_wide margin_pmos_unit margin_pmos_out
.endc
.end
