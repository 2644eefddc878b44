Design review
=============

The plan was reviewed before design work by readers who saw only the requirements and the plan. Findings 1 to 11 were worked by hand from the kit's model cards, with no simulation, and the plan was changed. Findings 12 and 13 came from a second reading of the plan, also without simulation. The first cut changed the architecture in two places (the replica stack and the output divider), so those changes were reviewed the same way by a reader with no part in the design, who ran the schematic at the five corners and four crossings to break them. Findings 14 to 16 are that review's. The last column names the bench, row or run that covers each finding. Where that run is not built yet, the item stands in ``signoff/pending``.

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
     - ``sparam`` row ``s21`` at ss_085C_1v62. The model bench's Cgs and Cgd from Y-parameters is not built yet (pending ``model``).
   * - 3
     - Damping the supply bondwire puts 5 to 8.5 ohm in series with vdd at 2.44 GHz. Ld's current then moves the cascode gate, S12 reaches -27 to -29 dB and the tank Q halves.
     - serious
     - Rdamp feeds a local node vddl with 25 pF of undamped MIM. Ld returns to vddl and the cascode gate has its own bypassed bias from the replica stack.
     - ``sparam`` rows ``s12`` and ``s21`` and ``stability`` rows ``k`` and ``delta`` at every corner, with the board's bondwires.
   * - 4
     - A diode-connected mirror device sits 0.4 to 0.9 V below M1's drain voltage. DIBL makes M1 carry 1.3 to 1.4 times N Iref, which moves 9% over the supply range.
     - serious
     - A replica stack (Mb under a diode-connected Mbc) sets both gates, so M1 runs at Mb's Vds.
     - ``enable`` row ``power`` at tt, and the recorded sweep of I(M1)/(N Iref) against vdd at every corner (``make sweeps``, doc/sweeps.rst), which stays between 0.97 and 1.01.
   * - 5
     - A beta multiplier stuck at zero current reads 0% settling error and near 0 mW, so it passes the settling and power rows.
     - serious
     - ``enable`` and ``power_up`` print the core current 10 us after the edge, held to a 1 mA floor. The small-signal benches refuse an operating point under 1 mA.
     - Rows ``enable_current`` and ``startup_current`` at every corner. The planted fault that disables the start-up is not built yet (pending ``faults``).
   * - 6
     - Pairing ss with high resistance and ff with low resistance cancels the constant-gm effects, and the lowest overdrive (ff, high resistance, cold) is never simulated.
     - serious
     - Five corners, with ff_m20C_1v62 (res and cap high) and ss_m20C_1v62 (res and cap low).
     - Every row at all five corners, and every bench at the crossings outside CI (ss, 85 C, 1.98 V with low passives among them, ``make crossings``, doc/sweeps.rst).
   * - 7
     - With one 1 nH bondwire on chip ground, the divider's C2 current moves ground by a third of the output and S12 is about -26 dB.
     - serious
     - The board has four vss bondwires in parallel, and the pads and C2 return to chip vss.
     - ``sparam`` row ``s12`` and ``stability`` row ``k`` at ff_m20C_1v98, and the recorded sweep of each vss wire from 0.3 to 1.5 nH (``make sweeps``, doc/sweeps.rst). Each wire must be at most 1.2 nH.
   * - 8
     - A DC sweep pins M2's drain at vdd and sees only the transconductor's cubic, so it misses the tank's clipping at the output.
     - serious
     - IIP3 comes from a transient input sweep at 2.44 GHz on the whole amplifier, with the cascode gate from the replica stack.
     - Not built yet (pending ``model`` and ``two_tone``).
   * - 9
     - 2% of drain current is 1.2 to 1.7 mV of gate step, which takes 6.2 time constants of Rfeed against the gate capacitance, not 4.
     - moderate
     - Rfeed 10 to 12 kOhm drawn, Cblk 3.3 pF, Cb and Ccas at most 10 pF.
     - ``enable`` row ``settle`` and ``power_up`` row ``startup`` at every corner. The largest supported Cblk goes in the datasheet (pending ``datasheet``).
   * - 10
     - Passive noise was counted at 290 K and the gate contacts were left out of Rg.
     - moderate
     - Every passive sits at the corner temperature, only the source resistor is held at 290 K, and Rg includes the poly contacts.
     - ``noise`` row ``nf`` at ss_085C_1v62. The model's ``model_nf`` with the same Rg is not built yet (pending ``model``).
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
     - The board now returns chip vss through six bondwires with mutual coupling (0.2 between neighbours). The package requirement is the group's effective inductance with coupling, at most the signed-off 0.26 nH. A separate ground return for the output divider would remove the sensitivity and is not done.
     - ``stability`` row ``k`` and ``sparam`` row ``s12`` at every corner with the coupled wires, and the recorded grid of wire inductance and coupling (``make sweeps``, doc/sweeps.rst).
   * - 15
     - The PMOS mirror of the bias left saturation at the hot 1.62 V corners (Vds - Vdsat of -46 mV at ss_085C_1v62 and -105 mV at ff 85 C 1.62 V with low passives), so the core current moved by up to 29% with the supply.
     - moderate
     - Rc in the replica and in the bias block is 3.4 kOhm instead of 5.9 kOhm, and the PMOS mirror is 240/2 um.
     - Bench ``headroom`` with the project row ``headroom`` (at least 100 mV on every signal-path and bias device) at every corner, the crossings (``make crossings``), and the mirror sweep in doc/sweeps.rst.
   * - 16
     - With the tap ratio near 3 the divider no longer matches the tank to the 50 ohm mixer input. S22 reads -6.7 to -8.4 dB and Zout is about 120 ohm (reviewer's run), and -6.7 to -7.4 dB after the fixes of findings 14 and 15.
     - minor
     - None in this cut. The lower tap ratio keeps K above 1 (finding 14 and the note on the output divider), and no row bounds S22.
     - ``sparam`` prints ``s22_max_db`` at every corner. The departure stands in ``signoff/pending`` as ``output_match``.
