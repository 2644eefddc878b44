* lovage-lna upper level

.subckt lna rfin rfsrc rfout rfgnd en vdd vss

* core and bias
xcore gate rfsrc tank out ibias vss lna_core
xbias en ibias vddl vss lna_bias

* gate resistance of M1, not simulated by the kit model
* 136 fingers of 2 um, each contacted at one end by one contact: (48.2 x 2/0.15 / 3 + 145) / 136 ohm
Rg rfin gate 2.64

* drain coil, on chip, Q of 8 at 2.44 GHz
Ld tank ld_mid 6n
Rld ld_mid vddl 11.5

* tank loading
* Rpar brings the tank's loaded Q near 1.5, so the output match holds over the MIM corners and the band.
xrpar tank vddl vss sky130_fd_pr__res_high_po w=2.85 l=4.9 $ 700 ohm

* supply damping and local decoupling
* Rdamp damps the 1 nH bondwire against the MIM, so Ld returns through the MIM alone
xrdamp vdd vddl sky130_fd_pr__res_generic_po w=10 l=1
xcdec1 vddl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdec2 vddl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdec3 vddl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdec4 vddl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdec5 vddl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* pads
* The rfin pad sits on a metal1 shield tied to rfgnd, the input's own ground pads, because chip vss carries
* the tank's return current and its bounce would reach the gate through the pad.
Cpad_rfin rfin rfgnd 150f
Cshield_rfin rfgnd vss 100f
Cpad_rfsrc rfsrc vss 150f
Cpad_rfout rfout vss 150f
Cpad_vdd vdd vss 150f

* rfout pad to divider tap
Rout out rfout 0.5

* wire loads until the blocks are drawn
Cw_gate gate vss 20f
Cw_tank tank vss 30f
Cw_out out vss 20f
Cw_ibias ibias vss 10f
Cw_en en vss 5f

.ends lna
