Design review
=============

The plan was reviewed before design work by readers who saw only the requirements and the plan. Findings 1 to 11 were worked by hand from the kit's model cards, with no simulation, and the plan was changed. Findings 12 and 13 came from a second reading of the plan, also without simulation. The first cut changed the architecture in two places (the replica stack and the output divider), so those changes were reviewed the same way by a reader with no part in the design, who ran the schematic at the five corners and four crossings to break them. Findings 14 to 16 are that review's. Findings 17 to 25 and 27 come from the review of the first landing (L1 to L10 there), which ran the schematic at single corners, and finding 26 was met on the extracted core. Findings 28 to 31 come from the review of the drawn core and the model (R1 to R4 there), and findings 32 to 35 from the review of the bypass plan (B1 to B4), whose reader built a stand-in T switch around the extracted core. Finding 36 is finding L7 again, met when lna_bias and lna_bypass were drawn. Findings 37 to 39 come from the review of the bypass mode (R5 to R7 there), which ran the landed tree, findings 40 to 44 from the review of the ground margin and low-power plan (G1 and LP1 to LP4), worked by reading and hand calculation, and findings 45 to 49 from the review of the drawn blocks, the ground margin and the low-power mode (R8, R9, R12 and R13 there) and of the macro plan (M5), which ran the landed tree and the kit's models. Findings 50 to 56 (R10, R11, R14 and M1 to M4 there) are for the whole macro, which is not drawn yet, and stand in ``signoff/pending``. The last column names the bench, row or run that covers each finding. Where that run is not built yet, the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The rfin pad (150 fF) and the Miller part of Cgd1 shunt the gate outside the Cgs and Ls branch. With W = 620 um the real part at the pad falls to 12 to 15 ohm, and S11 is -4.4 to -6.5 dB with Lg retuned.
     - serious
     - Ls and Lg are chosen from the full admittance of the gate node, with the pad, the Miller Cgd and Rg.
     - ``sparam`` rows ``s11`` and ``s11_mismatch`` at all five corners on the schematic, ss_085C_1v62 and ff_m20C_1v98 among them.
   * - 2
     - The overlap terms add 0.15 pF (cgso) and 0.30 pF (cgdo with the Miller factor) to 0.45 pF of intrinsic Cgs at 620 um. Qs drops to 1.44 and S21 at ss_085C_1v62 falls to 10 dB.
     - serious
     - M1 is sized so that the whole gate capacitance gives an effective Qs between 2 and 3.
     - ``sparam`` row ``s21`` at ss_085C_1v62. The model bench takes Cgs and Cgd of M1 from the extracted core's Y-parameters at every corner: 253 to 265 fF and 94 to 99 fF, near the 0.57 pF of the whole gate with pad and Miller term.
   * - 3
     - Damping the supply bondwire puts 5 to 8.5 ohm in series with vdd at 2.44 GHz. Ld's current then moves the cascode gate, S12 reaches -27 to -29 dB and the tank Q halves.
     - serious
     - Rdamp feeds a local node vddl with 25 pF of undamped MIM. Ld returns to vddl and the cascode gate has its own bypassed bias from the replica stack.
     - ``sparam`` rows ``s12`` and ``s21`` and ``stability`` rows ``k`` and ``delta`` at every corner, with the board's bondwires.
   * - 4
     - A diode-connected mirror device sits 0.4 to 0.9 V below M1's drain voltage. DIBL makes M1 carry 1.3 to 1.4 times N Iref, which moves 9% over the supply range.
     - serious
     - A replica stack (Mb under a diode-connected Mbc) sets both gates, so M1 runs at Mb's Vds.
     - ``enable`` row ``power`` at tt, and the recorded sweep of I(M1)/(N Iref) against vdd at every corner (``make sweeps``, doc/sweeps.rst), which stays between 0.94 and 0.99 on the extracted core, and the row ``mirror_ratio`` of signoff/lna_core.toml.
   * - 5
     - A beta multiplier stuck at zero current reads 0% settling error and near 0 mW, so it passes the settling and power rows.
     - serious
     - ``enable`` and ``power_up`` print the core current 10 us after the edge, held to a 1 mA floor. The small-signal benches refuse an operating point under 1 mA.
     - Rows ``enable_current`` and ``startup_current`` at every corner. Fault ``startup_swapped`` (the drawn xstart with drain and gate swapped) fails ``startup_current``, reading 0 mA at ss_m20C_1v62.
   * - 6
     - Pairing ss with high resistance and ff with low resistance cancels the constant-gm effects, and the lowest overdrive (ff, high resistance, cold) is never simulated.
     - serious
     - Five corners, with ff_m20C_1v62 (res and cap high) and ss_m20C_1v62 (res and cap low).
     - Every row at all five corners, and every bench at the crossings outside CI (ss, 85 C, 1.98 V with low passives among them, ``make crossings``, doc/sweeps.rst).
   * - 7
     - With one 1 nH bondwire on chip ground, the divider's C2 current moves ground by a third of the output and S12 is about -26 dB.
     - serious
     - The board has six coupled vss bondwires in parallel. The input pad and the core's substrate now return to rfgnd instead (rows 18 and 26).
     - ``sparam`` row ``s12`` and ``stability`` row ``k`` at every corner, the rows ``s12_package`` and ``k_package`` with 2 nH wires, and the recorded grid of each vss wire from 1 to 3 nH (``make sweeps``, doc/sweeps.rst).
   * - 8
     - A DC sweep pins M2's drain at vdd and sees only the transconductor's cubic, so it misses the tank's clipping at the output.
     - serious
     - IIP3 comes from a transient input sweep at 2.44 GHz on the whole amplifier, with the cascode gate from the replica stack.
     - ``model`` row ``iip3`` at every corner, -3.2 to -1.6 dBm, and the two-tone record at every corner and ss_085C_1v98_low (``make two_tone``, doc/sweeps.rst), which reads 0.1 to 0.6 dB below the model.
   * - 9
     - 2% of drain current is 1.2 to 1.7 mV of gate step, which takes 6.2 time constants of Rfeed against the gate capacitance, not 4.
     - moderate
     - Rfeed 10 to 12 kOhm drawn, Cblk 3.3 pF, Cb and Ccas at most 10 pF.
     - ``enable`` row ``settle`` and ``power_up`` row ``startup`` at every corner. The recorded Cblk sweep (``make sweeps``) gives 8.2 pF as the largest stock value that settles at every corner, and the datasheet states it.
   * - 10
     - Passive noise was counted at 290 K and the gate contacts were left out of Rg.
     - moderate
     - Every passive sits at the corner temperature, only the source resistor is held at 290 K, and Rg includes the poly contacts.
     - ``noise`` row ``nf`` at ss_085C_1v62, and ``model`` row ``model_nf``, whose model takes its passives at the corner's temperature and reads the same Rg.
   * - 11
     - At the plan's first time ceilings, CI would need about 3,300 CPU seconds.
     - moderate
     - Each bench run at most 20 s and each tone run at most 40 s on one core.
     - ``make cpu`` in CI prints the CPU seconds of one run of each bench at tt.
   * - 12
     - A power-down switch of the wrong polarity leaves the amplifier drawing its full current with en low, and every row still passes.
     - serious
     - The ``enable`` bench runs en low, high, low and high again and measures the supply current while en is low.
     - Project row ``off_current`` (``enable.off_ua``, at most 1 uA) at every corner.
   * - 13
     - A start-up kicked by a capacitor starts on a 1 us supply ramp, but on a 10 ms ramp its current is lost to leakage and the bias stays off.
     - serious
     - The start-up is held on by the zero-current state itself, whatever the ramp rate.
     - ``power_up`` runs a 1 us and a 10 ms ramp and prints the worse figures, held by rows ``startup`` and ``startup_current`` at every corner.
   * - 14
     - The board modelled the chip ground as uncoupled bondwires. Parallel bondwires couple, and with a coupling of 0.2 between neighbours K fell to 0.87 and S12 to -29.5 dB at ff_m20C_1v98.
     - serious
     - The board returns chip vss through six bondwires with mutual coupling (0.2 between neighbours). This row first proposed a separate ground return for the output divider. The review of the first landing showed that it misses the cause (S12 -27.6 dB with 1.4 nH wires), which is the rfin pad and the core's substrate referred to chip vss (rows 18 and 26).
     - ``stability`` row ``k`` and ``sparam`` row ``s12`` at every corner with the coupled wires, the rows ``k_package`` and ``s12_package`` with every wire at 2 nH, and the recorded grid of wire inductance and coupling (``make sweeps``, doc/sweeps.rst).
   * - 15
     - The PMOS mirror of the bias left saturation at the hot 1.62 V corners (Vds - Vdsat of -46 mV at ss_085C_1v62 and -105 mV at ff 85 C 1.62 V with low passives), so the core current moved by up to 29% with the supply.
     - moderate
     - Rc in the replica and in the bias block is 3.4 kOhm instead of 5.9 kOhm, and the PMOS mirror is 240/2 um.
     - Bench ``headroom`` with the project row ``headroom`` (at least 100 mV on every signal-path and bias device) at every corner, the crossings (``make crossings``), and the mirror sweep in doc/sweeps.rst.
   * - 16
     - With the tap ratio near 3 the divider no longer matches the tank to the 50 ohm mixer input. S22 read -6.7 to -7.4 dB.
     - minor
     - Mended with row 19 (Rpar across Ld and a new divider).
     - Project row ``output_match`` at every corner.
   * - 17
     - (L1) On a fresh clone with an empty HOME and no Python packages, ``make signoff`` ended in SIGNOFF FAIL, because every post step stopped on a missing scikit-rf.
     - serious
     - The Makefile builds build/venv from the pinned requirements.txt and puts it first on PATH for every target.
     - ``.ci/run`` on a fresh clone with an empty HOME, which calls ``make test``.
   * - 18
     - (L2) The rfin pad's 150 fF was referred to chip vss, which carries the tank's return current, and K read 0.81 at ff_m20C_1v98 with 1.4 nH vss wires.
     - serious
     - The rfin pad sits on a metal1 shield tied to rfgnd, two ground pads either side of rfin with their own bondwires. A shield tied to rfsrc put its 100 fF on the source and lowered K near 10 GHz (doc/notes/input_pad_ground.rst).
     - Project rows ``k_package`` and ``s12_package`` with every vss wire at 2 nH at every corner, on the extracted core: K at least 1.41, S12 at most -35.3 dB.
   * - 19
     - (L3) The output was not matched, and a plain match was expected to cost IIP3 through the tank swing and S22 through the MIM corners.
     - serious
     - Rpar (700 ohm res_high_po) across Ld lowers the tank's loaded Q near 1.5, and C1 and C2 match it. R2 stays, because without it K fell to 0.64 near 5 GHz with 2 nH vss wires. In the two-tone runs IIP3 moved by less than 0.2 dB between the old divider and the match (doc/notes/output_match.rst).
     - Project row ``output_match`` (S22 at most -10 dB) at every corner, -13.9 dB at worst on the extracted core with the bypass path in place. The sweep of tap ratio and loading (``make output_sweep``) and the two-tone runs (``make two_tone``) in doc/sweeps.rst.
   * - 20
     - (L4) At fs, 85 C, 1.62 V with passives low, the bias block's PMOS mirror sat under 100 mV over Vdsat, and the off current read 0.53 uA. No mixed-process corner had been run.
     - serious
     - The mirror is 1200/2 um with switched sources (doc/notes/mirror_mixed_corner.rst).
     - The fs and sf crossings at 85 C and 1.62 V with passives low and high in ``make crossings``, recorded in doc/sweeps.rst, and the rows ``headroom`` and ``off_current`` at every corner.
   * - 21
     - (L5) The noise bench set the source's dtemp from a temperature query that reads -273.15 before an analysis, so the source's 290 K rested on the order of two lines.
     - moderate
     - The noise bench writes the source temperature that its noise run used, and its post step refuses any value but 290 K.
     - The 3 dB pad case runs the noise bench's own lines behind board.spice's source50 at -20, 27 and 85 C and reads NF 3.00 dB at each, and the same lines without op fail at each temperature (tests/test_rf.py).
   * - 22
     - (L6) A few fF from gate to tank in the layout would use up the S12 margin.
     - serious
     - The tank leaves the core at the top and the gate and src at the bottom, so their wires never pass each other.
     - Extracted gate-to-tank capacitance 0.033 fF, and the row ``s12`` on the extracted core (-37.9 dB at worst).
   * - 23
     - (L7) The headroom bench read the core's devices by name, and extraction renumbers them. ``make signoff`` ran only the models configuration.
     - serious
     - The headroom bench copies M1, M2, Mb and Mbc as probe devices outside the core and biases them from the core's nets. ``make signoff`` runs every configuration in signoff/.
     - Row ``headroom`` on the extracted core at every corner, and the ``signoff run`` of signoff/lna_core.toml with its DRC, LVS and layout fault in CI.
   * - 24
     - (L8) A planted fault that changes no connection, or a slip in cells/lna_core.spice that the extraction replaces, is caught by nothing.
     - serious
     - The layout fault drops the only gate bar of each Mb and Mbc half, which cuts their top gate straps off.
     - Fault ``replica_gate_bars`` in signoff/lna_core.toml, caught by ``lvs``. Faults ``startup_swapped`` and ``drain_coil_resistance`` in signoff/lovage_lna.toml, each tried on a copy first. The second reads S21 of 6.1 to 7.8 dB on the transistors at the five corners, and 8.1 dB in the model at ff_m20C_1v98 against 14.2 dB, and fails ``s21``. Fault ``bypass_shunt_phase`` fails ``bypass_s21`` (rows 32 to 35). Once lna_bias and lna_bypass were drawn, the benches read them from their extraction and in the first sign-off run on the drawn blocks neither of their faults, written as schematic slips, was caught; they are now slips in layout/lna_bias.tcl and layout/lna_bypass.tcl, rebuilt by ``make layout`` in the fault's copy, and each was tried on a copy first.
   * - 25
     - (L10) The kit's generator contacts each 0.15 um gate at one end only, which with 4 um fingers would put M1's gate resistance near 8.4 ohm.
     - moderate
     - M1 and M2 are 136 fingers of 2 um, and the replica and bias block follow. Rg is worked from the drawn fingers, contacts and straps: 3.05 ohm.
     - Row ``nf`` on the extracted core (2.17 dB at worst, ss_085C_1v62). The model reads the same Rg from cells/lna.spice, and ``model_nf`` stays within 0.07 dB at every corner.
   * - 26
     - On the extracted core the substrate under M1 followed chip vss, and S12 read -28.8 dB at ff_m20C_1v98 with 2 nH vss wires, against -30 dB. M1's body and the cascode gate's bypass carried the bounce into the input.
     - serious
     - The core's substrate ring is its own port, sub, tied to rfgnd, and vss reaches the core through metal only. The substrate between the core and the rest of the chip is estimated at 200 ohm (doc/notes/core_substrate.rst).
     - Project row ``s12_package`` on the extracted core, and the recorded sweep of the substrate estimate from 30 to 1000 ohm (``make sweeps``, doc/sweeps.rst).
   * - 27
     - (L9) The fundamental of a1 x + a3 x^3 is a1 A + (3/4) a3 A^3, so a fit to the fundamental read as a3 puts IIP3 1.25 dB high, and a test that feeds a1 and a3 straight to the formula never sees it. The two-tone record skipped ff_m20C_1v62 and the highest-overdrive crossing.
     - serious
     - The model takes the intercept amplitude as the square root of c1 over c3 of the fit, which is the (4/3) a1/a3 of the cubic. The two-tone record runs at all five corners and ss_085C_1v98_low.
     - tests/test_model.py: a memoryless cubic synthesised at the sweep deck's own levels goes through the phasor, fit and intercept steps and gives its IIP3 within 0.1 dB, and twice its cubic term reads 3 dB lower. ``make two_tone`` (doc/sweeps.rst).
   * - 28
     - (R1) The high-gain path compresses by 1 dB near -11 dBm of available input at tt and by 1.3 dB at -10 dBm, while an 802.11b receiver must take -10 dBm.
     - serious
     - A bypass gain step: the bypass pin turns the core and its bias off and passes the signal through lna_bypass, a T switch from the gate to the tank. Its compression at -10 dBm is a row, and the high-gain compression is printed for the datasheet.
     - Rows ``bypass_compression`` (at most 0.017 dB at the five corners) and ``bypass_iip3`` (+14.8 dBm or more) on the ``bypass_tone`` bench, which also prints the high-gain compression at -10 dBm (1.22 to 1.76 dB).
   * - 29
     - (R2) The enable bench read Iref as the drain current of the bias block's output PMOS, by device name, which vanishes once lna_bias is drawn.
     - serious
     - Iref is read through nets: the voltage from the ibias net to vbias across the core's Rc, which carries Iref alone, over the resistance of a copy of Rc in the bench at 1 V.
     - ``enable`` bench, ``iref_ua``: 111.94 uA at tt_027C_1v80, the value that the device-name reading gave (111.9 uA in the mirror sweep of doc/sweeps.rst), and the same 111.94 uA with lna_bias drawn and extracted.
   * - 30
     - (R3) The datasheet gave supply power at the typical corner only, while the crossings record read 11.04 mW at ss, 85 C, 1.98 V with passives low.
     - moderate
     - The enable bench prints the supply current beside the power, and the datasheet states the highest of both over the corners and the crossings, with the corner.
     - ``make crossings`` and the sign-off run, recorded in doc/sweeps.rst and the datasheet: 11.04 mW and 5.58 mA at ss_085C_1v98_low.
   * - 31
     - (R4) The enable bench saved every node of a 38 us transient.
     - minor
     - The enable bench saves only the seven vectors that its five written ones are worked from, and the mode bench does the same.
     - ``make cpu`` in CI prints the CPU seconds of each bench.
   * - 32
     - (B1) A plain T switch presents about 196 ohm in parallel with 0.74 pF at the pad, where Cblk and Lg match about 275 ohm in parallel with 0.50 pF, so bypass S11 read -6.6 to -8.7 dB and S21 -5.8 to -6.5 dB.
     - serious
     - With the path open the pad already shows about 515 fF, so the path must look resistive. The series switches are 32 um, the shunt 6 um and the tank-side block 3.2 pF, and a 20 um pfet_01v8 opens Rpar in bypass as the bypass-only tuning element. Without that switch bypass S21 is -6.3 dB at ss_085C_1v62 (doc/notes/bypass_first_cut.rst).
     - Rows ``bypass_s21`` (-5.64 dB at worst, ss_085C_1v62, on the drawn blocks) and ``bypass_s11`` (-9.2 dB at worst) at every corner, the crossings on the schematics (-5.18 dB at fs_085C_1v62_high), the fault ``bypass_shunt_phase`` (the drawn shunt's gate resistor on the series switches' feed line, -10.1 to -12.1 dB, fails ``bypass_s21``), and the sweep of switch widths, Ld and Lg (``make bypass_sweep``, doc/sweeps.rst).
   * - 33
     - (B2) A gate-side dc block is recharged through Rfeed at every return to high gain, and the core current is 21% low 1 us after en_core rises.
     - serious
     - No block on the gate side. The gate-side switch's channel sits at the gate's own level, 0 V in bypass, and only the tank side has a MIM block.
     - Row ``mode_settle`` at every corner (0.018% at worst, ff_m20C_1v62, on the drawn blocks), and the core current at the fs crossings, 4.82 and 3.52 mA with the path against 4.81 and 3.52 mA before it, so the switch's leakage through Rfeed moves the gate by well under the 1.6 mV that 2% of current takes.
   * - 34
     - (B3) The off path adds junction and off capacitance to the gate that Lg was tuned without, and cost 0.24 dB of high-gain NF at ss_085C_1v62 in the stand-in.
     - serious
     - The series switches are 32 um, with their smaller drain strips on the gate. Lg was chosen again with the path in place and stays 8.2 nH, since 7.5 nH saves 0.05 dB of NF but leaves high-gain S11 near -11.2 dB, against -14.1 dB. The tank-side switch detuned the tank, so the block's side is held at vdd in high gain and Ld is 5.6 nH (doc/notes/bypass_tank_detuning.rst).
     - Row ``nf`` at ss_085C_1v62: 2.172 dB with the path against 2.119 dB before it, 0.053 dB within the 0.1 dB budget (``make bypass_sweep``, doc/sweeps.rst), and ``output_match`` (-13.9 dB at worst on the schematics of lna_bias and lna_bypass, -10.7 dB on the drawn blocks, doc/notes/drawn_bypass_tank_load.rst).
   * - 35
     - (B4) A shunt and switch bodies returned to chip vss carry the vss bounce into the path, and S12 at tt moved from -36.9 to -34.6 dB with 2 nH vss wires in the stand-in.
     - serious
     - lna_bypass has a port sub, tied to rfgnd, for the shunt, every nfet body and its resistors' bodies.
     - Rows ``s12_package`` (-37.5 dB at worst, ff_m20C_1v98) and ``k_package`` (1.40 at least) at every corner with the drawn lna_bypass in place. The rfgnd return costs margin on the rfgnd bondwires instead: K falls to 0.77 at 2 nH a wire, so the package requirement limits them to 1.5 nH (doc/notes/rfgnd_wire_margin.rst, ``make sweeps``).
   * - 36
     - (L7, drawn bias and bypass) Once lna_bias and lna_bypass are drawn and extracted, their devices are renumbered too, so a bench that reads a bias or switch device by name loses it.
     - serious
     - Benches reach the bias and the switches only through ports and labelled nets. The headroom bench copies the bias mirror's and the beta multiplier's devices outside the block and biases the copies from the block's nets, the power_up bench reads the start-up current through copies of the start-up device (``startup_probe``) biased from the block's nets, the enable bench reads Iref as the drop across the core's Rc, and the bypass benches and the block row ``path_resistance`` drive and read the switch path through lna_bypass's ports.
     - Rows ``headroom``, ``startup_current``, ``settle`` and the bypass rows in ``signoff/lovage_lna.toml`` at every corner with all three blocks extracted, and the block rows ``iref`` (``signoff/lna_bias.toml``) and ``path_resistance`` (``signoff/lna_bypass.toml``) on each extracted block at three corners.
   * - 37
     - (R5) With each rfgnd bondwire at 2 nH, twice the board's value, K fell to 0.77 at ss_m20C_1v62 (0.34 once all three blocks were extracted), and the package requirement had been narrowed to 1.5 nH a wire instead.
     - serious
     - The loop was traced first. M2's drain junctions on the core's ring carried most of the tank's current into rfgnd, and the rfin pad's shield carried the bounce back to the gate. The M2 row now sits in an isolated p-well on vss, inside a deep n-well on ibias, and the bypass path keeps its shunt and bodies on rfgnd (doc/notes/rfgnd_wire_margin.rst). The package requirement is back to 1 nH a wire with a 2x margin on every ground wire.
     - Row ``k_ground_package`` (K with every vss and rfgnd wire at 2 nH, 1.29 at worst, ss_m20C_1v62) at every corner, the fault ``well_tap_on_ring`` (the well tied back to the ring, fails ``k_ground_package``), and K against each rfgnd wire from 1 to 3 nH at ss_m20C_1v62 and ff_m20C_1v98, 1.11 or more after the change (``make sweeps``, doc/sweeps.rst).
   * - 38
     - (R6) The bypass mode had no stability row, and the stability post refused a core that is off.
     - moderate
     - The stability bench takes the mode pin as the deck parameter ``bypass_pin``, and the ``bypass_stability`` post refuses a run unless en and bypass are high and the core is off, since a core left on with the switches closed would wrap the path around a live amplifier. The magnitude of Delta is printed beside K with no row.
     - Row ``bypass_k`` at every corner (1.25 at worst, ff_m20C_1v98), and tests of the post on a 3 dB pad (K 1.25) and with the core on, a pin low or the pins missing.
   * - 39
     - (R7) The datasheet gave no input 1 dB compression point for either mode.
     - moderate
     - A level sweep in both modes from -30 dBm, to -4 dBm in high gain and to +12 dBm in bypass, each level from its own operating point, gives each mode's point by interpolation. In bypass the path's channel sits at 0 V, so the switch junctions on rfgnd begin to conduct near -0.7 V of swing at the gate node, which sets the point.
     - ``make level_sweep`` at every corner (doc/sweeps.rst): high gain -11.96 to -10.91 dBm, bypass +3.74 to +5.46 dBm. The datasheet's gain plot runs to both points. Tests of the interpolation on a known case and on cubic stages, and with no compression in range.
   * - 40
     - (G1) The core and tank alone failed the 2 nH ground case, K 1.01 with the T switch removed on the schematic, so a repair aimed at the bypass path could not pass.
     - serious
     - The margin was restored on the core's side first, by the isolated well of finding 37. With the T switch, the dc block and their wiring removed from a scratch copy of the extracted run, K at ss_m20C_1v62 with every ground wire at 2 nH is 1.286, against 0.858 before; with the path back it is 1.293, so the path needed no return of its own. The ground rows also run in the low-power mode, which changes the tank's damping.
     - Rows ``k_ground_package`` and ``lp_k_ground_package`` at every corner, and the scratch runs recorded in doc/notes/rfgnd_wire_margin.rst.

   * - 41
     - (LP1) Halving Iref would halve the cascode lift Iref Rc and the bias block's matching drop, and leave M1, Mb and the bias pairs 50 to 90 mV over Vdsat, or none at the crossings.
     - serious
     - Each drop gains a second resistor that a pfet_01v8 switch, with its own n-well on the upper node, shorts in high gain, so the lift is held near 0.36 V in both modes (doc/notes/cascode_lift_switch.rst). The enable bench reads Iref across xrc alone, which carries it in either mode.
     - Rows ``headroom`` and ``lp_headroom`` at every corner (205 mV at worst in low power), the enable and headroom benches at the seven crossings with lp high (234 mV at worst, doc/sweeps.rst), and the block row ``iref_lp`` of ``signoff/lna_bias.toml``.
   * - 42
     - (LP2) Opening Rpar in low power would undo the output match that the gain estimate rests on.
     - serious
     - Rpar's return is stepped only part way in low power, to about 2.7 kOhm, which puts the tank near 550 ohm. That step alone could not meet both S21 and S22 at ss_085C_1v62, so a switch on the out side also takes a 7 x 7 um MIM out of C1 in low power, which steps the tap up and lifts the tank back into the band (doc/notes/low_power_output_match.rst).
     - Rows ``lp_s21`` and ``lp_output_match`` at every corner.
   * - 43
     - (LP3) A parameter held high never makes an lp edge, so the mode's settling had no bench, and lp edges inside the enable or mode benches would spoil their 10 us reference windows.
     - serious
     - The deck ``benches/lp_mode.spice`` steps lp up and down with 10 us holds and once more while bypass is high, and its post step refuses a core that comes on then. The enable, power_up and mode benches run with lp held high through the deck parameter ``lp_pin``.
     - Rows ``lp_mode_settle``, ``lp_settle``, ``lp_enable_current``, ``lp_startup``, ``lp_startup_current``, ``lp_bypass_settle``, ``lp_bypass_current`` and ``lp_mode_off`` at every corner, and tests of the lp_mode post on synthetic records.
   * - 44
     - (LP4) The model's level sweep, sized for high gain, would fit the low-power IIP3 across the onset of compression.
     - serious
     - In low power the sweep's steps sit 13 dB lower, -43 to -28 dBm, and the fit's residual, its cubic share and the gain change over the sweep are printed and bounded. The model takes its block values at the mode's bias from the same extracted core.
     - Rows ``lp_iip3``, ``lp_iip3_residual``, ``lp_iip3_cubic``, ``lp_iip3_sweep`` and ``lp_model_nf`` at every corner, the mode's 1 dB compression point from ``make level_sweep`` (-11.5 dBm at worst, 16.5 dB over the sweep's top step), and the two-tone run in low power at ff_m20C_1v62 (doc/sweeps.rst).
   * - 45
     - (R8) The replica's fingers were 2-finger islands 0.31 um from their diffusion ends while M1's sit in one diffusion of 136, and by the kit's length-of-diffusion model M1 carried 1.44 times 34 Iref at tt. Neither Magic's extraction nor netgen keeps sa, sb or sd, so no view saw it.
     - serious
     - Each half of Mb and Mbc sits inside a diffusion of 46 fingers with 22 dummies either side, so the mean 1/(sa + L/2) + 1/(sb + L/2) is 0.179 per um against M1's 0.180 (doc/notes/replica_diffusion_length.rst). The bias block's ratioed sets are drawn as islands of equal stress (mirror, source switch and replica, the beta pair; the cascodes 3% apart). ``lovage.extract`` writes every extracted finger's sa, sb and sd from the GDS, and every configuration simulates that netlist through ``extracted``.
     - Row ``mirror_ratio`` of signoff/lna_core.toml on the view with the drawn lengths: 1.003, 0.991 and 1.021 at tt_027C_1v80, ss_085C_1v62 and ff_m20C_1v98, against 1.444, 1.380 and 1.518 for the core as landed before. Rows ``iref`` and ``iref_lp`` of signoff/lna_bias.toml. Fault ``replica_islands`` (the halves drawn with no dummies, which DRC and LVS pass) fails ``mirror_ratio``. Tests of the length reading on drawn gates in both orientations.
   * - 46
     - (R9) The core's wiring resistance, which the capacitance extraction drops, put 12 to 16 ohm on the plate returns and cost about 0.45 dB of NF and 1.2 dB of S21.
     - serious
     - The plates return through a met5 band with via arrays, ibias runs in met5 over a met4 strap, and signoff/lna_core.toml and signoff/lovage_lna.toml simulate the core with its wire resistance, folded to its kept nodes (doc/notes/rc_extraction_cost.rst). The RC view showed R2's contact heads at 146 ohm, so R2 is drawn 22 um wide (doc/notes/damping_resistor_heads.rst). Magic's RC view holds the whole gate resistance of M1's fingers, so Rg is 1 mOhm.
     - Rows ``cascode_gate_impedance`` (at most 8 ohm) and ``divider_damping`` (20 to 45 ohm) of signoff/lna_core.toml, and every row of signoff/lovage_lna.toml on the RC view. ``python3 -m lovage.wiring``: plate returns 0.42 to 1.59 ohm (budget 3), gate and ibias beyond the fingers 0.41 and 0.88 ohm (budget 1), src to the worst finger 1.49 ohm, over its 0.5 ohm budget and unmet (doc/notes/core_wiring_resistance.rst).
   * - 47
     - (R12) The extracted bias block held 543 transistors, and CI took 296 min of user CPU on a shared machine.
     - moderate
     - The mirror is drawn with 50 um fingers and the source switch and its replica with 40 um fingers, 181 extracted transistors. The transient benches save only what their post steps read, tone reads an 8 ns record, bypass_tone drops two high-gain steps that no figure read, and power_up runs each ramp on its own with 20 ns steps.
     - ``make cpu`` at the end of ``.ci/run``, and the CI times in doc/release.rst. Every bench runs within 60 s of user CPU a run at tt but the model bench (96.8 s) and bypass_tone (135.4 s), which stand in ``signoff/pending``; each of their level steps restarts the kit's models with ``reset``.
   * - 48
     - (R13) At a held-out hot corner the low-power IIP3 fit's cubic share fell to 3.6 times its residual, under the row's 4, and at a held-out cold corner lp_startup read 1.45%.
     - moderate
     - The low-power sweep is placed at each corner from a two-step probe, its top step 11 dB under the probe cubic's compression point (doc/notes/low_power_sweep_placement.rst). The power_up bench's fast ramp runs with 20 ns steps, which removed a 0.2% overshoot of coarse steps (doc/notes/power_up_fast_steps.rst), and a 2 pF hold on the bias block's cascode gate lets the bias start before a 1 us ramp ends at -20 C with high passives (doc/notes/low_power_start_up_cold.rst).
     - Rows ``lp_iip3_cubic`` (at least 4) and the new ``lp_iip3_placement`` (at least 10 dB under the compression point) and ``lp_startup`` at the five corners; power_up in low power at the seven crossings and at four cold corners outside the project's five (doc/sweeps.rst).
   * - 49
     - (M5) The faults that patch cells/lna.spice, or a replica's lengths typed into a schematic, catch nothing once the macro's extraction replaces the schematics.
     - serious
     - The drawn lengths reach the simulated netlists from the GDS (row 45). The coil fault is a slip in the coil's model, which every bench includes above the macro. A slip that rewires the macro, such as the bias block's lp riser dropped from the wrong track, yields a view that does not match the schematic, which signoff never simulates, so it is caught by the macro's LVS. The replica drawn as islands shrinks the core and breaks the macro's routes, so it stays in the core's own configuration (doc/notes/macro_faults.rst).
     - Fault ``drain_coil_resistance`` (the winding's length not divided by its width) fails ``s21`` in signoff/lovage_lna.toml, ``lp_bias_inverted`` fails LVS in signoff/lna.toml, and ``replica_islands`` fails ``mirror_ratio`` in signoff/lna_core.toml.

   * - 50
     - (R10) gate, tank and rpar_return carry no wire model, and the pins that they join lie far apart.
     - serious
     - layout/lna.tcl draws the macro: the three blocks, Rpar, Rdamp, the 25 pF of vddl decoupling, the RF pads and the wiring, with the gate route below the core's vss band and the tank route above it (doc/notes/macro_floorplan.rst). ``lovage.extract`` writes the macro's netlist with the core's RC netlist in place of its part, and every row of signoff/lovage_lna.toml is simulated on it. cells/lna.spice holds kit devices only, and no wire-load estimate is left.
     - Row ``gate_tank_coupling`` of signoff/lna.toml (0.0042 fF, at most 0.2 fF), every row of signoff/lovage_lna.toml on the macro's extraction, and tests of the block replacement in tests/test_extract.py.
   * - 51
     - (R11) Drawing the blocks and adding low power used up most of the bypass and low-power margins, and Ld and Lg were never chosen again.
     - serious
     - The coil's inductance is chosen on the macro's extraction, where the drawn tank wiring adds about 200 fF, for the output match over the five corners (doc/notes/drain_coil.rst). Lg and the tank's capacitors are as before.
     - Every row met on the macro (doc/release.rst). The margins asked of the macro are not all met and stand in ``signoff/pending`` with the figures of the release run.
   * - 52
     - (R14) The rfgnd loop returns between 2.5 and 3 nH of ground wire, near 2.85 GHz, in both active modes.
     - serious
     - The macro's extraction keeps the rfgnd domain apart under the isolation layer, with the rfin pad's shield and both rfgnd pads drawn. With every ground wire at 3 nH, K on the macro is 1.31 or more at ss_m20C_1v62 and ff_m20C_1v98 in both active modes and in bypass, where the capacitance view of the blocks read 0.66. Which drawn change removed the loop was not isolated.
     - ``make sweeps`` now runs the rfgnd wires to 3 nH with the vss wires at 3 nH in every mode; the scratch runs at the two corners are in doc/sweeps.rst, and the whole target was not run on the macro.
   * - 53
     - (M1) The kit's coil is met3, whose resistance puts its Q near 4, not its model's 13.
     - serious
     - Ld is the project's own octagon of met5 over met4, drawn by layout/ld_coil.tcl from the geometry in cells/ld_coil.spice, whose model reads like its equations: current-sheet inductance, metal and skin resistance, and the kit's oxide and substrate branches scaled by area (doc/notes/drain_coil.rst).
     - tests/test_coil.py: the model on coil2's geometry reads 0.95 of ind_05_125's inductance, its met3 winding 18.6 ohm against the kit model's 3.55 ohm, and the drawn coil 4.94 nH with its routes, Q 9.68 and 740 ohm of parallel resistance at 2.44 GHz.
   * - 54
     - (M2) signoff's LVS of a macro that holds a coil cannot pass, and moving ideal elements out for LVS drops the gate resistance's noise.
     - serious
     - The signed-off macro, cell lna, holds everything but the coil, with the coil's ends as pins. cells/lna_top.spice above it holds the coil's model, Rg, Rsub and the SoC's supply pad, and every deck includes it. The core's RC view holds M1's gate resistance in full, so Rg stays 1 mOhm (row 46). The assembly, lna_assembly, places the coil on the pins.
     - signoff/lna.toml at SIGNOFF PASS. signoff/lna_assembly.toml passes DRC and its LEF, and its LVS stands in ``signoff/pending`` under 'tool:'; tests/test_assembly.py checks that the coil touches only its two pins and that the rest is lna.gds unchanged, each with a planted case.
   * - 55
     - (M3) Magic's one substrate node ties rfgnd to vss in the flattened macro.
     - serious
     - The core, the bypass block and the rfin shield sit under the substrate-isolation layer (isosub), with holes at the core's deep n-wells, which Magic keeps on the same plane. The macro is extracted with capacitance only, and Rsub between the domains stays an estimate above the macro.
     - LVS of the macro keeps rfgnd and vss apart. ``make sweeps`` runs Rsub from 30 ohm to open (1 GOhm); that target was not run on the macro.
   * - 56
     - (M4) A uniform margin turns the error, compression and abs(Delta) rows into zero or impossible bounds.
     - serious
     - Margins are asked only of the NF, S-parameter and gain rows, and 1.1 of K with 2 nH ground wires.
     - The margins of the release run are compared with those bars in ``signoff/pending``.
   * - 57
     - En-low current fails 1 uA at ff, 85 C, 1.98 V; 8.2 pF Cblk fails low-power settling; Modes table predated the macro.
     - moderate
     - Documents state each claim's conditions; the Modes table holds release-run rows.
     - None; documents only.
