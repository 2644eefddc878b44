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
xfast rf_in_fast rf_out_fast supply_fast en_fast bypass_fast board
Vsrc_fast emf_fast 0 dc 0
xsrc_fast emf_fast rf_in_fast source50
xload_fast rf_out_fast load50

* a 10 ms ramp, as from a slow regulator
Vslow supply_slow 0 pwl(0 0 10m {vdd})
Ren_slow supply_slow en_slow 1k
Rbypass_slow bypass_slow 0 1k
xslow rf_in_slow rf_out_slow supply_slow en_slow bypass_slow board
Vsrc_slow emf_slow 0 dc 0
xsrc_slow emf_slow rf_in_slow source50
xload_slow rf_out_slow load50

* damp the trapezoidal ringing of the bondwires against the decoupling
.options method=gear

.control
* start-up current: the pull-down that kicks the mirror and the sense branch above it
save all @m.xfast.xlna.xbias.xstart.msky130_fd_pr__nfet_01v8[id] @m.xfast.xlna.xbias.xsense_enable.msky130_fd_pr__pfet_01v8[id] @m.xslow.xlna.xbias.xstart.msky130_fd_pr__nfet_01v8[id] @m.xslow.xlna.xbias.xsense_enable.msky130_fd_pr__pfet_01v8[id]
tran 10n 10.012m 0 5u uic

* write each amplifier under the same vector names
let supply = v(supply_fast)
let i_supply = -vfast#branch
let i_core = -l.xfast.xlna.ld#branch
let i_startup = abs(@m.xfast.xlna.xbias.xstart.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xfast.xlna.xbias.xsense_enable.msky130_fd_pr__pfet_01v8[id])
write power_up_fast.raw supply i_supply i_core i_startup

let supply = v(supply_slow)
let i_supply = -vslow#branch
let i_core = -l.xslow.xlna.ld#branch
let i_startup = abs(@m.xslow.xlna.xbias.xstart.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xslow.xlna.xbias.xsense_enable.msky130_fd_pr__pfet_01v8[id])
write power_up_slow.raw supply i_supply i_core i_startup
.endc
.end
