lovage-lna start-up with en high, fast and slow supply ramps
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna_bypass.spice
.include cells/lna.spice
.include cells/ld_coil.spice
.include cells/lna_top.spice
.include benches/board.spice

* supply ramp time, 1 us, then 10 ms as from a slow regulator
.param ramp=1u

* supply with en tied to it, bypass low
Vsup supply 0 pwl(0 0 {ramp} {vdd})
Ren supply en 1k
Rbypass bypass 0 1k
xlp supply lp lp_level
xboard rf_in rf_out supply en bypass lp board

* quiet 50 ohm source and load
Vsrc emf 0 dc 0
xsrc emf rf_in source50
xload rf_out load50

* damp the trapezoidal ringing of the bondwires against the decoupling
.options method=gear

* start-up current through probe copies
* Extraction renumbers the bias block's devices, so the pull-down xstart and the sense switch xsense_enable are
* copied here and their terminals follow the bias block's nets through unit-gain sources.
.subckt startup_probe kick gate_p sense_mid en_n local_supply chip_vss
Estart_drain start_drain 0 gate_p 0 1
Estart_gate start_gate 0 kick 0 1
Estart_source start_source 0 chip_vss 0 1
xstart start_drain start_gate start_source start_source sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Esense_drain sense_drain 0 sense_mid 0 1
Esense_gate sense_gate 0 en_n 0 1
Esense_source sense_source 0 local_supply 0 1
xsense_enable sense_drain sense_gate sense_source sense_source sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends startup_probe
xprobe xboard.xlna.xmacro.xbias.kick xboard.xlna.xmacro.xbias.gate_p xboard.xlna.xmacro.xbias.sense_mid xboard.xlna.xmacro.xbias.en_n xboard.xlna.vddl xboard.vss startup_probe

.control
set num_threads=1

* fast ramp from the zero state, with every supply at 0 V
* Steps are held to 20 ns, as in the enable bench. With 5 us allowed, the steps after the start-up edge grow to
* 0.4 us and overshoot the settled current by 0.2% in low power at tt, eight times the settling error of fine steps.
save supply vsup#branch v.xboard.xlna.vld#branch e.xprobe.estart_drain#branch e.xprobe.esense_source#branch
tran 10n 12u 0 20n uic
let i_supply = -vsup#branch
let i_core = -v.xboard.xlna.vld#branch
let i_startup = abs(e.xprobe.estart_drain#branch) + abs(e.xprobe.esense_source#branch)
write power_up_fast.raw supply i_supply i_core i_startup

* slow ramp in a run of its own
* Each ramp has its own run, so the fast one is not carried through the slow one's 10 ms.
alterparam ramp = 10m
reset
save supply vsup#branch v.xboard.xlna.vld#branch e.xprobe.estart_drain#branch e.xprobe.esense_source#branch
tran 10n 10.012m 0 5u uic
let i_supply = -vsup#branch
let i_core = -v.xboard.xlna.vld#branch
let i_startup = abs(e.xprobe.estart_drain#branch) + abs(e.xprobe.esense_source#branch)
write power_up_slow.raw supply i_supply i_core i_startup
.endc
.end
