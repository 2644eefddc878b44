* lovage-lna macro

* The drain coil is not part of the macro, because Magic extracts a drawn coil as a short. tank and vddl are
* its two ends, and the level above places it with the other estimates.
.subckt lna rfin rfsrc rfout rfgnd en bypass lp vdd vss tank vddl

* core and bias
xcore rfin rfsrc tank rfout ibias lp_core lp_core_n vss rfgnd lna_core
xbias en_core lp_core ibias vddl vss lna_bias

* bypass path and mode decode
xbypass rfin tank rpar_return en bypass lp en_core lp_core lp_core_n vddl vss rfgnd lna_bypass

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

.ends lna
