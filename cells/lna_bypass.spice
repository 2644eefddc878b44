* lna_bypass gain step

.subckt lna_bypass gate tank rpar_return en bypass lp en_core lp_core lp_core_n vdd vss sub

* mode decode
* en_core (en and not bypass) enables the bias, and through (en and bypass) closes the path. Every nfet body
* here sits on sub, the block's own ring.
xbypass_inv_n bypass_n bypass vss sub sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, minimum length
xbypass_inv_p bypass_n bypass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a centred threshold
xcore_nand_na core_n en core_stack sub sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at twice the inverter
xcore_nand_nb core_stack bypass_n vss sub sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at twice the inverter
xcore_nand_pa core_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xcore_nand_pb core_n bypass_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xcore_inv_n en_core core_n vss sub sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the bias block's enable inverter
xcore_inv_p en_core core_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the bias block's enable inverter
xthrough_nand_na through_n en through_stack sub sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at twice the inverter
xthrough_nand_nb through_stack bypass vss sub sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at twice the inverter
xthrough_nand_pa through_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xthrough_nand_pb through_n bypass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xthrough_inv_n through through_n vss sub sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xthrough_inv_p through through_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic

* lp_core (en_core and lp) selects low power in the bias and the core, and with through opens Rpar's full return.
xlp_nand_na lp_core_n en_core lp_stack sub sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at twice the inverter
xlp_nand_nb lp_stack lp vss sub sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at twice the inverter
xlp_nand_pa lp_core_n en_core vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xlp_nand_pb lp_core_n lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xlp_inv_n lp_core lp_core_n vss sub sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the bias block's lp inverter
xlp_inv_p lp_core lp_core_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the bias block's lp inverter
xfull_nand_na rpar_open through_n full_stack sub sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at twice the inverter
xfull_nand_nb full_stack lp_core_n vss sub sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair at twice the inverter
xfull_nand_pa rpar_open through_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xfull_nand_pb rpar_open lp_core_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic

* T switch
* No dc block on the gate side: the series switch's channel sits at the gate's own level, so leaving bypass
* recharges nothing through Rfeed.
xseries_gate gate series_gate_g middle sub sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 24 ohm on at tt and 33 ohm at ss_085C_1v62; wider parts add gate capacitance that Lg does not resonate in bypass; drain strips on the gate
xseries_tank block series_tank_g middle sub sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ same as the gate side
xshunt middle shunt_g sub sub sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ a few hundred ohm grounds the middle against 15 fF of off switch, and a small drain loads the path little in bypass
xseries_gate_r through series_gate_g sub sky130_fd_pr__res_high_po w=0.35 l=21.5 $ 20 kOhm, the gate follows the signal
xseries_tank_r through series_tank_g sub sky130_fd_pr__res_high_po w=0.35 l=21.5 $ 20 kOhm, the gate follows the signal
xshunt_r through_n shunt_g sub sky130_fd_pr__res_high_po w=0.35 l=21.5 $ 20 kOhm

* tank-side dc block and the channel level behind it
xblock tank block sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, under 20 ohm in series, since the path must look resistive at the pad
xblock_r through_n block sub sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kOhm, holds the block side at vdd in high gain, which halves the off switch junction on the tank, and at 0 V in bypass

* Rpar return switch
* Rpar is opened in bypass, so the tank presents the resistance that Cblk and Lg match and less of the
* signal is lost in it.
xrpar_switch rpar_return rpar_open vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 163 to 206 ohm on, counted in Rpar; wider parts load the tank through their off capacitance
* In low power Rpar returns through xrpar_lp instead, which raises the tank from about 350 to about 550 ohm.
* The switch sits on rpar_return and the resistor behind it, because the resistor's 45 um2 of poly on rpar_return
* cost 0.26 dB of bypass S21 through Rpar.
xrpar_lp_switch rpar_return lp_core_n rpar_lp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 750 ohm on, counted in the step; its junction on rpar_return is a quarter of xrpar_switch's
xrpar_lp rpar_lp vdd sub sky130_fd_pr__res_high_po w=2.85 l=11.5 $ about 1.5 kOhm

.ends lna_bypass
