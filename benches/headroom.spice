lovage-lna saturation margin of the signal-path and bias devices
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

* quiet 50 ohm source and load
Vsrc emf 0 dc 0
xsrc emf rf_in source50
xload rf_out load50

* probe copies of the core and bias devices
* Extraction renumbers the drawn blocks' devices, so each device is copied here with its finger width and length
* and its drawn diffusion lengths (M1 and M2 as the replica, whose ends match theirs), and its terminals are set to
* the voltages of the blocks' nets after the first operating point.
Vm1_drain m1_drain 0 0
Vm1_gate m1_gate 0 0
Vm1_source m1_source 0 0
Vm2_drain m2_drain 0 0
Vcascode_gate cascode_gate 0 0
Vmb_drain mb_drain 0 0
Vvbias vbias 0 0
Vchip_vss chip_vss 0 0
Vbody body 0 0
xprobe_m1 m1_drain m1_gate m1_source body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 sa=10.87 sb=10.87 sd=0.33
xprobe_m2 m2_drain cascode_gate m1_drain body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 sa=10.87 sb=10.87 sd=0.33
xprobe_mb mb_drain vbias chip_vss body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 sa=10.87 sb=10.87 sd=0.33
xprobe_mbc vbias cascode_gate mb_drain body sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 sa=10.87 sb=10.87 sd=0.33

* bias block nets
Vgate_n gate_n 0 0
Vunit_drain unit_drain 0 0
Vwide_drain wide_drain 0 0
Vdegen degen 0 0
Vgate_p gate_p 0 0
Vbias_cascode bias_cascode 0 0
Vmirror_source mirror_source 0 0
Vibias ibias 0 0
Vlocal_supply local_supply 0 0
xprobe_nmos_unit unit_drain gate_n chip_vss chip_vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 sa=0.31 sb=0.31 sd=0.33
xprobe_cascode_unit gate_n bias_cascode unit_drain chip_vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.32 as=1.9 pd=9.32 ps=13.9 sa=0.31 sb=0.31 sd=0.33
xprobe_nmos_wide wide_drain gate_n degen chip_vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 sa=0.31 sb=0.31 sd=0.33
xprobe_cascode_wide gate_p bias_cascode wide_drain chip_vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 sa=0.29 sb=0.29 sd=0.29
xprobe_pmos_unit bias_cascode gate_p mirror_source local_supply sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 sa=0.29 sb=0.29 sd=0.29
xprobe_pmos_out ibias gate_p mirror_source local_supply sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 sa=0.29 sb=0.29 sd=0.29

.control
op
let i_core = -v.xboard.xlna.vld#branch
write op.raw i_core

* bias the probe copies from the core's nets, then solve again
alter vm1_drain dc = v(xboard.xlna.xmacro.xcore.mid)
alter vm1_gate dc = v(xboard.xlna.rfin_die)
alter vm1_source dc = v(xboard.rfsrc)
alter vm2_drain dc = v(xboard.xlna.tank)
alter vcascode_gate dc = v(xboard.xlna.xmacro.ibias)
alter vmb_drain dc = v(xboard.xlna.xmacro.xcore.xb)
alter vvbias dc = v(xboard.xlna.xmacro.xcore.vbias)
alter vchip_vss dc = v(xboard.vss)
alter vbody dc = v(xboard.rfgnd)
alter vgate_n dc = v(xboard.xlna.xmacro.xbias.gate_n)
alter vunit_drain dc = v(xboard.xlna.xmacro.xbias.unit_drain)
alter vwide_drain dc = v(xboard.xlna.xmacro.xbias.wide_drain)
alter vdegen dc = v(xboard.xlna.xmacro.xbias.degen)
alter vgate_p dc = v(xboard.xlna.xmacro.xbias.gate_p)
alter vbias_cascode dc = v(xboard.xlna.xmacro.xbias.cascode_gate)
alter vmirror_source dc = v(xboard.xlna.xmacro.xbias.mirror_source)
alter vibias dc = v(xboard.xlna.xmacro.ibias)
alter vlocal_supply dc = v(xboard.xlna.vddl)
op

* Vds over Vdsat of each device, in magnitude for the PMOS
let margin_m1 = abs(@m.xprobe_m1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_m1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m2 = abs(@m.xprobe_m2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_m2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mb = abs(@m.xprobe_mb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_mb.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mbc = abs(@m.xprobe_mbc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_mbc.msky130_fd_pr__nfet_01v8[vdsat])
let margin_nmos_unit = abs(@m.xprobe_nmos_unit.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_nmos_unit.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cascode_unit = abs(@m.xprobe_cascode_unit.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_cascode_unit.msky130_fd_pr__nfet_01v8[vdsat])
let margin_nmos_wide = abs(@m.xprobe_nmos_wide.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_nmos_wide.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cascode_wide = abs(@m.xprobe_cascode_wide.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_cascode_wide.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pmos_unit = abs(@m.xprobe_pmos_unit.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_pmos_unit.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_pmos_out = abs(@m.xprobe_pmos_out.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_pmos_out.msky130_fd_pr__pfet_01v8_lvt[vdsat])
write headroom.raw margin_m1 margin_m2 margin_mb margin_mbc margin_nmos_unit margin_cascode_unit margin_nmos_wide margin_cascode_wide margin_pmos_unit margin_pmos_out
.endc
.end
