* lovage-lna amplifier core

.subckt lna_core gate src tank out ibias lp lp_n vss sub

* The substrate under the core is tied to sub, the input's quiet ground, and not to vss. Chip vss carries the
* tank's return current, and its bounce reached the gate through the body of M1.
* M2 and Mbc sit in an isolated p-well on vss instead, inside a deep n-well on ibias. M2's drain junctions on
* sub fed the tank onto rfgnd, whose bondwires closed a loop back to the gate through the rfin pad shield.

* input device and cascode
* Fingers are 2 um wide at L = 0.15 um, because the drawn gates are contacted at one end only.
* The even count puts sources on both outer strips.
xm1 mid gate src sub sky130_fd_pr__nfet_01v8 w=272 l=0.15 nf=136 sa=0.31 sb=0.31 sd=0.33 ad=39.44 as=40.02 pd=311.44 ps=316.02 $ 0.57 pF at the gate with pad, overlap and Miller, so Qs = 2.3
xm2 tank ibias mid vss sky130_fd_pr__nfet_01v8 w=272 l=0.15 nf=136 sa=0.31 sb=0.31 sd=0.33 ad=39.44 as=40.02 pd=311.44 ps=316.02 $ same as M1, holds the Miller factor near 2

* bias replica, N = 34
* Each half is two fingers in the middle of one diffusion with 22 dummies either side, so that its ends
* give the mean length-of-diffusion stress of M1's 136 fingers. Keep the drawn sa, sb and sd on all six
* devices: the kit's model moves the mirror ratio by about 1.4 between bare islands and M1's diffusion.
xmb_left xb vbias vss sub sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 sa=10.87 sb=10.87 sd=0.33 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 of 136 fingers, 13 uA/um at 108 uA with the right half
xmb_right xb vbias vss sub sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 sa=10.87 sb=10.87 sd=0.33 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmbc_left vbias ibias xb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 sa=10.87 sb=10.87 sd=0.33 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ so Mb sees the Vds of M1
xmbc_right vbias ibias xb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 sa=10.87 sb=10.87 sd=0.33 ad=0.58 as=1.16 pd=4.58 ps=9.16

* cascode gate drop
* Rc lifts the cascode gate by Iref Rc above vbias. A diode-connected Mbc would need 1.72 V at ss and -20 C, above the 1.62 V supply.
* In low power Iref falls to about 46%, so Rc_lp joins Rc and holds the lift near 0.36 V. Its PMOS switch shorts it
* in high gain with about 1.2 V of gate drive, where an NMOS on vbias would see under 1 V with its body at 0 V.
xrc_lp ibias rc_lp vss sky130_fd_pr__res_high_po w=0.35 l=3.04 $ 4.0 kOhm
xrc_switch rc_lp lp ibias ibias sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ about 170 ohm on, its well on its source
xrc rc_lp vbias vss sky130_fd_pr__res_high_po w=0.35 l=2.21 $ 3.2 kOhm, 3.4 kOhm with the switch, 0.36 V at tt, low enough for the output PMOS at 1.62 V and 85 C

* gate feed
xrfeed vbias gate vss sky130_fd_pr__res_high_po w=0.35 l=10.8 $ 11.7 kOhm, 0.12 dB of NF at tt

* bias bypass
xcb vbias vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
xccas ibias vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pF, a larger one gives better S12

* output divider
* With Rpar across Ld the tank's own loss is near 280 ohm. The sizes were set on the extracted core, where the
* drawn wiring adds to both plates.
* In low power xc1_switch opens and takes xc1_lp out of the series arm. The smaller C1 steps the tap up for the
* tank, which Rpar's partial step has raised, and lifts the tank's resonance back into the band.
xc1 tank out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 $ 0.56 pF, series arm of the match
xc1_lp tank c1_switch sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ with xc1, the 0.70 pF of high gain
xc1_switch c1_switch lp_n out vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ on the out side at 0 V, so the full supply drives its gate, about 25 ohm on; its well on vss keeps out off rfgnd
xc1_hold c1_switch out vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm, holds the open switch's drain at out's 0 V
xc2 c2_mid vss sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 $ 0.55 pF, beside the 0.15 pF of the rfout pad

* divider damping
* R2 gives the output port loss near 5 GHz. Without it K falls to 0.64 there with 2 nH vss bondwires.
xr2 out c2_mid sky130_fd_pr__res_generic_po w=22 l=1.2 $ 2.6 ohm, and about 24 ohm more in its contact heads, which the RC view extracts

.ends lna_core
