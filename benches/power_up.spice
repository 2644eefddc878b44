lovage-lna start-up with en high, fast and slow supply ramps
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna_bypass.spice
.include cells/lna.spice
.include benches/board.spice

* two amplifiers, one per ramp, with en tied to their own supply
Vfast supply_fast 0 pwl(0 0 1u {vdd})
Ren_fast supply_fast en_fast 1k
Rbypass_fast bypass_fast 0 1k
xlp_fast supply_fast lp_fast lp_level
xfast rf_in_fast rf_out_fast supply_fast en_fast bypass_fast lp_fast board
Vsrc_fast emf_fast 0 dc 0
xsrc_fast emf_fast rf_in_fast source50
xload_fast rf_out_fast load50

* a 10 ms ramp, as from a slow regulator
Vslow supply_slow 0 pwl(0 0 10m {vdd})
Ren_slow supply_slow en_slow 1k
Rbypass_slow bypass_slow 0 1k
xlp_slow supply_slow lp_slow lp_level
xslow rf_in_slow rf_out_slow supply_slow en_slow bypass_slow lp_slow board
Vsrc_slow emf_slow 0 dc 0
xsrc_slow emf_slow rf_in_slow source50
xload_slow rf_out_slow load50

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
xprobe_fast xfast.xlna.xbias.kick xfast.xlna.xbias.gate_p xfast.xlna.xbias.sense_mid xfast.xlna.xbias.en_n xfast.xlna.vddl xfast.vss startup_probe
xprobe_slow xslow.xlna.xbias.kick xslow.xlna.xbias.gate_p xslow.xlna.xbias.sense_mid xslow.xlna.xbias.en_n xslow.xlna.vddl xslow.vss startup_probe

.control
save supply_fast supply_slow vfast#branch vslow#branch l.xfast.xlna.ld#branch l.xslow.xlna.ld#branch e.xprobe_fast.estart_drain#branch e.xprobe_fast.esense_source#branch e.xprobe_slow.estart_drain#branch e.xprobe_slow.esense_source#branch
tran 10n 10.012m 0 5u uic

* write each amplifier under the same vector names
let supply = v(supply_fast)
let i_supply = -vfast#branch
let i_core = -l.xfast.xlna.ld#branch
let i_startup = abs(e.xprobe_fast.estart_drain#branch) + abs(e.xprobe_fast.esense_source#branch)
write power_up_fast.raw supply i_supply i_core i_startup

let supply = v(supply_slow)
let i_supply = -vslow#branch
let i_core = -l.xslow.xlna.ld#branch
let i_startup = abs(e.xprobe_slow.estart_drain#branch) + abs(e.xprobe_slow.esense_source#branch)
write power_up_slow.raw supply i_supply i_core i_startup
.endc
.end
