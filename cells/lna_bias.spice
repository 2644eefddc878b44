* lna_bias constant-gm reference

.subckt lna_bias en lp ibias vdd vss

* enable inverter and buffer
xinv_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, minimum length
xinv_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a centred threshold
xbuf_n en_buf en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, minimum length
xbuf_p en_buf en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores en to the vdd rail for the PMOS switch

* low-power select
xlp_inv_n lp_n lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, minimum length
xlp_inv_p lp_n lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a centred threshold

* Each matched set is drawn as identical diffusion islands, one instance an island, with sa, sb and sd as drawn.
* BSIM4 averages 1/(sa + i (sd + L) + L/2) + 1/(sb + i (sd + L) + L/2) over the fingers i of an instance, so every
* device of a set sees the same stress: 3.75 /um for the beta pair, 0.507 /um for the mirror and 1.78 /um for
* the source switch and its replica. The unit cascode's 4-finger island reads 2.52 /um and the wide cascode's
* 2-finger islands 2.60 /um.

* unit branch, a copy of the core's replica
* The 3.4 kOhm drop sets the cascode gate 0.36 V above gate_n at tt, so the NMOS pairs and the PMOS mirror keep 130 mV over Vdsat at 1.62 V.
* In low power Iref falls to about 46%, so xrdrop_lp joins the drop and holds it near 0.36 V.
xrdrop_lp cascode_gate drop_lp vss sky130_fd_pr__res_high_po w=0.35 l=3.04 $ same as the core's Rc_lp
xdrop_switch drop_lp lp cascode_gate cascode_gate sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ same as the core's Rc switch
xrdrop drop_lp gate_n vss sky130_fd_pr__res_high_po w=0.35 l=2.21 $ same as the core Rc
xcascode_unit gate_n cascode_gate unit_drain vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.32 as=1.9 pd=9.32 ps=13.9 sa=0.31 sb=0.31 sd=0.33 $ same as Mbc
xnmos_unit_0 unit_drain gate_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33 $ fingers as Mb's, so its gm/ID is M1's; islands like the wide pair's, so the pair's stress matches
xnmos_unit_1 unit_drain gate_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33

* wide branch and Rset
xcascode_wide_0 gate_p cascode_gate wide_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 sa=0.29 sb=0.29 sd=0.29 $ long for output resistance, wide to lift wide_drain
xcascode_wide_1 gate_p cascode_gate wide_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 sa=0.29 sb=0.29 sd=0.29
xcascode_wide_2 gate_p cascode_gate wide_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 sa=0.29 sb=0.29 sd=0.29
xcascode_wide_3 gate_p cascode_gate wide_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 sa=0.29 sb=0.29 sd=0.29
xcascode_wide_4 gate_p cascode_gate wide_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 sa=0.29 sb=0.29 sd=0.29
xcascode_wide_5 gate_p cascode_gate wide_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 sa=0.29 sb=0.29 sd=0.29
xcascode_wide_6 gate_p cascode_gate wide_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 sa=0.29 sb=0.29 sd=0.29
xcascode_wide_7 gate_p cascode_gate wide_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 sa=0.29 sb=0.29 sd=0.29
xnmos_wide_0 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33 $ K = 8 unit devices, halves the offset of K = 4
xnmos_wide_1 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33
xnmos_wide_2 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33
xnmos_wide_3 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33
xnmos_wide_4 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33
xnmos_wide_5 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33
xnmos_wide_6 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33
xnmos_wide_7 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33
xnmos_wide_8 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33
xnmos_wide_9 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33
xnmos_wide_10 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33
xnmos_wide_11 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33
xnmos_wide_12 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33
xnmos_wide_13 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33
xnmos_wide_14 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33
xnmos_wide_15 wide_drain gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 sa=0.31 sb=0.31 sd=0.33
xrset degen rset_lp vss sky130_fd_pr__res_high_po w=1.41 l=3.09 $ about 1 kOhm, sets 112 uA at tt
* In low power xrset_lp doubles Rset and the current falls to about 46%. The pair runs near moderate inversion,
* where the current goes as about 1 / Rset^1.1 and not 1 / Rset^2.
xrset_lp rset_lp vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1 $ about 1 kOhm
xrset_switch rset_lp lp_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ the full supply on its gate, some 10 ohm in series with Rset in high gain, which xrset's length allows for

* PMOS mirror and output
xpmos_unit_0 cascode_gate gate_p mirror_source vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 sa=0.29 sb=0.29 sd=0.29 $ low Vt and wide for 130 mV over Vdsat at fs, 85 C and 1.62 V, L = 2 for supply rejection
xpmos_unit_1 cascode_gate gate_p mirror_source vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 sa=0.29 sb=0.29 sd=0.29
xpmos_unit_2 cascode_gate gate_p mirror_source vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 sa=0.29 sb=0.29 sd=0.29
xpmos_unit_3 cascode_gate gate_p mirror_source vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 sa=0.29 sb=0.29 sd=0.29
xpmos_diode_0 gate_p gate_p diode_source vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 sa=0.29 sb=0.29 sd=0.29 $ matches xpmos_unit
xpmos_diode_1 gate_p gate_p diode_source vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 sa=0.29 sb=0.29 sd=0.29
xpmos_diode_2 gate_p gate_p diode_source vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 sa=0.29 sb=0.29 sd=0.29
xpmos_diode_3 gate_p gate_p diode_source vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 sa=0.29 sb=0.29 sd=0.29
xpmos_out_0 ibias gate_p mirror_source vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 sa=0.29 sb=0.29 sd=0.29 $ 1:1, same drain voltage as xpmos_unit
xpmos_out_1 ibias gate_p mirror_source vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 sa=0.29 sb=0.29 sd=0.29
xpmos_out_2 ibias gate_p mirror_source vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 sa=0.29 sb=0.29 sd=0.29
xpmos_out_3 ibias gate_p mirror_source vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 sa=0.29 sb=0.29 sd=0.29

* source switch and its replica
* The switch opens the sources of xpmos_unit and xpmos_out with en low, and xoff_source holds them at vss. With only their gates at vdd, the wide lvt devices leak up to 1.2 uA each at fs and 85 C.
* The diode stays on vdd, because gate_p at vdd would leak through it into a switched source. Its always-on replica has half the width for half the current, so both sources sit the same 2 to 4 mV below vdd.
xsource_switch_0 mirror_source en_n vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=6 ad=34.8 as=46.4 pd=241.74 ps=322.32 sa=0.29 sb=0.29 sd=0.29 $ regular Vt, and L = 0.25 leaks four decades less than minimum length at 85 C
xsource_switch_1 mirror_source en_n vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=6 ad=34.8 as=46.4 pd=241.74 ps=322.32 sa=0.29 sb=0.29 sd=0.29
xsource_replica diode_source vss vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=6 ad=34.8 as=46.4 pd=241.74 ps=322.32 sa=0.29 sb=0.29 sd=0.29 $ gate at vss, same current density as xsource_switch

* start-up
* kick is high only while gate_n sits at the zero-current state, and xstart then pulls gate_p low.
xsense_enable sense_mid en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum size
xsense_pullup kick gate_n sense_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ raises kick within 0.2 us of the trip at 1.62 V and -20 C, which low power, with half the current for Ccas, needs
xsense_pulldown kick gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a unit finger, so kick still rises after a fast ramp with the wide mirror
xsense_off kick en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds kick low when disabled
xstart gate_p kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong enough to overdrive the PMOS gates

* During a 1 us supply ramp, coupling through the wide mirror lifts cascode_gate, and gate_n with it, above the sense
* trip, so the kick waited for the ramp to end. xhold keeps them low and the bias starts during the ramp.
xhold cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=42 l=24 $ about 2 pF, 0.5 pF started later than none at ss, -20 C and high res

* power-down switches
xoff_source mirror_source en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, minimum length
xoff_gate_p gate_p en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, minimum length
xoff_gate_n gate_n en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, minimum length
xoff_out ibias en_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges the 10 pF bypass within tens of ns

.ends lna_bias
