* lovage-lna upper level

* substrate resistance estimate, swept outside CI
.param rsub=200

* gate resistance outside the RC view of the core; 3.05 ohm for a run on its capacitance extraction
.param rgate=1m

.subckt lna rfin rfsrc rfout rfgnd en bypass lp vdd vss

* core and bias
xcore gate rfsrc tank out ibias lp_core lp_core_n vss rfgnd lna_core
xbias en_core lp_core ibias vddl vss lna_bias

* bypass path and mode decode
xbypass gate tank rpar_return en bypass lp en_core lp_core lp_core_n vddl vss rfgnd lna_bypass

* gate resistance of M1 outside the core's RC extraction
* The RC extraction already holds all of it. Magic puts each finger's gate terminal at the middle of its
* channel, so it extracts the contact and poly head (221 ohm) and half of the 643 ohm of channel poly, where
* the one-end contact gives a third. That is 4.0 ohm over the 136 fingers against 3.05 ohm distributed, so
* Rg only joins the pad to the gate.
Rg rfin gate {rgate}

* drain coil, on chip, Q of 8 at 2.44 GHz
* 5.3 nH centres the tank on the core's RC view with the bypass path's off capacitance on it. 5.6 nH, chosen
* on the capacitance view, left bypass S21 at -6.06 dB and low-power S21 at 10.09 dB at ss_085C_1v62.
Ld tank ld_mid 5.3n
Rld ld_mid vddl 10.2

* tank loading
* Rpar brings the tank's loaded Q near 1.5, so the output match holds over the MIM corners and the band.
xrpar tank rpar_return vss sky130_fd_pr__res_high_po w=2.85 l=3.5 $ 542 ohm, 700 ohm with the bypass block's return switch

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

* substrate between the core's tap ring on rfgnd and the vss taps of the rest of the chip
* The estimate is low on purpose, because a lower value couples more of the vss bounce into the core.
Rsub rfgnd vss {rsub}

* wire loads between the blocks, whose top-level wiring is not drawn
Cw_ibias ibias vss 10f
Cw_en en vss 5f
Cw_bypass bypass vss 5f
Cw_en_core en_core vss 5f
Cw_lp lp vss 5f
Cw_lp_core lp_core vss 10f
Cw_lp_core_n lp_core_n vss 10f

.ends lna
