lovage-lna model: the biased core as a five-port
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna_bypass.spice
.include benches/board.spice

* supply and enable, bypass low, lp from the deck parameter of the board file
* The bypass block sits on the gate and tank as in the amplifier, so their rows carry its off-state loading.
Vsup vdd 0 {vdd}
Ren vdd en 1k
Rbypass bypass 0 1k
xlp vdd lp lp_level
xbypass gate tank rpar_return en bypass lp en_core lp_core lp_core_n vdd 0 0 lna_bypass
xbias en_core lp_core ibias vdd 0 lna_bias
xcore gate src tank out ibias lp_core lp_core_n 0 0 lna_core

* ports held at AC ground by their sources
* The gate and mid keep the core's own bias, so they couple to their sources through 1 F.
Cgate gate gate_port 1
Vgate gate_port 0 dc 0 ac 0
Vsrc src 0 dc 0 ac 0
Cmid xcore.mid mid_port 1
Vmid mid_port 0 dc 0 ac 0
Vtank tank 0 dc {vdd} ac 0
Vout out 0 dc 0 ac 0

* Rpar of the upper level with the bypass block's return switch, 10 mV across both
* The model bench copies the xrpar line of cells/lna.spice from rpar_probe to rpar_return below this source.
Vrpar rpar_probe 0 dc {vdd + 0.01}

* short-circuit noise currents of mid and tank
Hmid mid_noise 0 Vmid 1
Htank tank_noise 0 Vtank 1

.control
set num_threads=1
op
let i_core = -i(vtank)
let i_rpar = -i(vrpar)
write op.raw i_core i_rpar

* drive each port in turn, the others at AC ground
foreach port vgate vsrc vmid vtank vout
    alter $port acmag = 1
    ac lin 3 2.40e9 2.48e9
    let i_gate = -i(vgate)
    let i_src = -i(vsrc)
    let i_mid = -i(vmid)
    let i_tank = -i(vtank)
    let i_out = -i(vout)
    write y_{$port}.raw i_gate i_src i_mid i_tank i_out
    alter $port acmag = 0
end

* channel noise of M1 and M2
noise v(mid_noise) vgate lin 3 2.40e9 2.48e9
setplot previous
write noise_mid.raw onoise_spectrum
noise v(tank_noise) vgate lin 3 2.40e9 2.48e9
setplot previous
write noise_tank.raw onoise_spectrum
.endc
.end
