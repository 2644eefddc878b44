lovage-lna datasheet
====================

lovage-lna is a low-noise amplifier for the 2.40 to 2.48 GHz band (Bluetooth and 802.11b) on SKY130, for the receiver of a wearable health monitor. It runs from 1.8 V and drives the 50 ohm input of the following mixer. An nfet_01v8 input device with inductive source degeneration drives an nfet_01v8 cascode, whose drain tank is matched to 50 ohm by a MIM capacitor divider. A constant-gm beta multiplier with start-up biases the core through a replica stack, and an enable pin powers the whole amplifier down.

Across the band and the five sign-off corners, NF is 1.20 to 2.12 dB, S21 is 12.8 to 14.4 dB and S11 is -14.3 dB or better, and the amplifier takes 7.26 mW from 1.8 V at the typical corner.

Pins
----

========  =========  ==============================================================================
pin       direction  function
========  =========  ==============================================================================
rfin      input      RF input, to the gate of the input device through the on-chip gate resistance
rfsrc     inout      source of the input device, returned to package ground through Ls
rfout     output     divider tap, into the 50 ohm mixer input
rfgnd     ground     two input ground pads either side of rfin, for the rfin shield and the core's substrate
en        input      1.8 V CMOS enable, high turns the amplifier on
vdd       supply     1.62 to 1.98 V
vss       ground     chip ground, through six bondwires
========  =========  ==============================================================================

Operating conditions
--------------------

==========================  =========================================================
quantity                    range
==========================  =========================================================
supply vdd                  1.62 to 1.98 V
temperature                 -20 to 85 C
band                        2.40 to 2.48 GHz
source                      50 ohm, through Cblk (3.3 pF 0402) and Lg (8.2 nH 0402, Q 30)
source degeneration Ls      1.2 nH with Q 15 at 2.44 GHz, the rfsrc bondwire included
load                        50 ohm mixer input
en                          0 V off, vdd on
==========================  =========================================================

Lg and Ls are one value each at every corner. Cblk may be raised to 8.2 pF for the settling row (see the application notes), but Lg was tuned with 3.3 pF.

Package requirement
-------------------

Chip vss carries the tank's return current, so the bondwires on vss and rfgnd set S12 and K.

===================  =================================================================  ===============================================================================
bondwires            signed off                                                         recorded margin
===================  =================================================================  ===============================================================================
six vss wires, each  1 nH with a coupling of 0.2 between neighbours, and 2 nH in the     at 3 nH with a coupling of 0.3, K is 1.28 and S12 -33.5 dB at ff_m20C_1v98
                     rows ``s12_package`` and ``k_package``
two rfgnd wires      1 nH each                                                          with the vss wires at 2 nH, K is 1.36 or more at 1.5 nH and 1.11 or more at 2 nH
rfsrc wire           the 1.2 nH of Ls, Q 15
vdd wire             1 nH
===================  =================================================================  ===============================================================================

Performance
-----------

The figures come from ``signoff run signoff/lovage_lna.toml`` as ``.ci/run`` runs it (signoff 1.6c, 2026-12-24, on the commit that carries this table). The view column says what was simulated. "Extracted core" means lna_core from its capacitance extraction (``build/layout/lna_core.gds``) with lna_bias from its schematic, on the board of ``benches/board.spice``. signoff labels these rows "met on the schematic", because lna_bias is not drawn. "Model" is the two-port model of ``lovage/model.py`` with its parameters from block runs of the extracted core at the same corner. Every row is met at every corner.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - view
     - tt_027C_1v80
     - ss_085C_1v62
     - ss_m20C_1v62
     - ff_m20C_1v98
     - ff_m20C_1v62
   * - NF over the band (dB)
     - at most 3.5
     - extracted core, .noise
     - 1.61
     - 2.12
     - 1.38
     - 1.24
     - 1.39
   * - S21 over the band (dB)
     - at least 10
     - extracted core
     - 13.8
     - 12.8
     - 13.9
     - 14.3
     - 13.2
   * - S11 over the band (dB)
     - at most -8
     - extracted core
     - -15.1
     - -14.6
     - -14.3
     - -15.0
     - -15.7
   * - S12 over the band (dB)
     - at most -30
     - extracted core
     - -39.2
     - -41.6
     - -40.5
     - -37.3
     - -38.3
   * - IIP3 at 2.44 GHz (dBm)
     - at least -12
     - model, fit to transistor runs
     - -2.3
     - -2.8
     - -2.7
     - -1.6
     - -3.2
   * - model NF error over the band (dB)
     - at most 0.5
     - model against extracted core
     - 0.048
     - 0.060
     - 0.044
     - 0.036
     - 0.041
   * - Rollett K, 0.1 to 10 GHz
     - above 1
     - extracted core
     - 2.21
     - 2.43
     - 2.05
     - 2.06
     - 2.43
   * - abs(Delta), 0.1 to 10 GHz
     - below 1
     - extracted core
     - 0.993
     - 0.993
     - 0.992
     - 0.992
     - 0.994
   * - S22 over the band (dB)
     - at most -10
     - extracted core
     - -17.3
     - -12.4
     - -18.9
     - -17.1
     - -14.4
   * - S12, vss wires at 2 nH (dB)
     - at most -30
     - extracted core
     - -36.9
     - -39.3
     - -37.9
     - -35.0
     - -36.2
   * - K, vss wires at 2 nH
     - above 1
     - extracted core
     - 1.46
     - 1.53
     - 1.39
     - 1.41
     - 1.55
   * - tone gain, -30 dBm at 2.44 GHz (dB)
     - at least 10
     - extracted core, transient
     - 13.9
     - 13.0
     - 13.9
     - 14.4
     - 13.4
   * - settling 1 us after en (%)
     - at most 2
     - extracted core, transient
     - 0.0000
     - 0.0004
     - 0.0000
     - 0.0000
     - 0.0003
   * - core current 10 us after en (mA)
     - at least 1
     - extracted core, transient
     - 3.64
     - 3.35
     - 3.84
     - 4.09
     - 2.75
   * - settling 1 us after power-up (%)
     - at most 2
     - extracted core, transient
     - 0.033
     - 0.146
     - 0.037
     - 0.037
     - 0.177
   * - core current 10 us after power-up (mA)
     - at least 1
     - extracted core, transient
     - 3.64
     - 3.35
     - 3.84
     - 4.09
     - 2.75
   * - supply current with en low (nA)
     - at most 1000
     - extracted core, transient
     - 1.39
     - 2.45
     - 0.28
     - 1.15
     - 0.66
   * - smallest margin over Vdsat (mV)
     - at least 100
     - extracted core, operating point
     - 230
     - 216
     - 197
     - 244
     - 219
   * - supply power (mW)
     - at most 12, typical only
     - extracted core, transient
     - 7.26
     -
     -
     -
     -

The rows S22, the 2 nH rows, the off current and the margin over Vdsat are the project's own. The others are the specification's.

Stretch rows
~~~~~~~~~~~~

Both stretch rows are met. NF at the typical corner is 1.61 dB against 2.5 dB, and S11 is -14.3 dB or better at every corner against -10 dB.

Mismatch
~~~~~~~~

Ten fixed-seed mismatch samples run at tt_027C_1v80. The tone gain lies between 13.67 and 14.00 dB (row: at least 10 dB in every sample) and S11 between -15.25 and -15.10 dB (at most -8 dB in every sample). The drawn core alone (``signoff/lna_core.toml``) holds the mirror ratio I(M1)/(34 Iref) between 1.02 and 1.06 at three corners on its extraction.

Model
-----

The model joins noisy two-ports in scikit-rf: Cblk, Lg and the rfin pad, the gate resistance and the gate's shunt to ground (Rfeed, wiring), the input device with Ls, the rfsrc pad and its own source capacitance as a degeneration, the cascode in common gate, the tank (Ld with its loss and Rpar) and the divider with the rfout pad. The board's values and the upper level's are read from ``benches/board.spice`` and ``cells/lna.spice``, Rpar from a copy of its kit resistor at the corner, and every passive sits at the corner's temperature. The ``model`` bench simulates the extracted core, biased by lna_bias, as a five-port (gate, src, mid, tank, out) at 2.44 GHz and takes the device values from its short-circuit Y-parameters. The drain-noise factor gamma comes from the short-circuit noise current of the mid and tank ports in ``.noise``. vddl and chip vss are AC ground in the model, and the bondwires on vss and rfgnd are left out, which is why its S11 reads 1.5 to 2.5 dB better than the transistors'.

=========================  =============  =============  =============  =============  =============
value, model bench         tt_027C_1v80   ss_085C_1v62   ss_m20C_1v62   ff_m20C_1v98   ff_m20C_1v62
=========================  =============  =============  =============  =============  =============
gm of M1 (mS)              46.7           39.0           50.7           56.8           42.8
Cgs (fF)                   256            254            265            257            253
Cgd (fF)                   96.8           94.6           95.0           99.3           99.4
gds (mS)                   3.41           2.56           3.60           4.68           3.67
gamma of M1                1.67           1.78           1.68           1.56           1.52
Rfeed (kOhm)               11.8           13.4           9.57           10.2           13.5
model NF, worst (dB)       1.56           2.06           1.34           1.20           1.35
model S21, worst (dB)      13.8           12.7           13.8           14.4           13.3
model S11, worst (dB)      -17.1          -17.3          -16.4          -15.9          -17.6
=========================  =============  =============  =============  =============  =============

IIP3 comes from a single 2.44 GHz tone at -30, -25, -20 and -15 dBm available on the whole amplifier, each level from its own operating point, with the fundamental taken over the last 10 whole cycles of a 7 ns record. A cubic c1 E + c3 E^3 is fitted to the fundamental against the emf. The fundamental of a1 x + a3 x^3 carries (3/4) a3, so the intercept amplitude is the square root of c1 over c3. The fit sees compression at every corner. Outside CI, two-tone runs on the transistors read 0.2 to 0.7 dB below the model at the five corners and at ss_085C_1v98_low, the highest overdrive (``make two_tone``, doc/sweeps.rst).

Plots
-----

``make datasheet`` draws these from the rawfiles and model records of the last ``signoff run signoff/lovage_lna.toml`` (``build/signoff/lovage_lna``). Each names its run and view.

.. image:: plots/nf.png
.. image:: plots/s21.png
.. image:: plots/s11.png
.. image:: plots/s12.png
.. image:: plots/s22.png
.. image:: plots/stability.png
.. image:: plots/enable.png
.. image:: plots/iip3.png
.. image:: layout.png

The layout plot is drawn by ``make plot`` from ``build/layout/lna_core.gds``.

Design choices
--------------

Input device width
   The input device is sized by power-constrained noise optimization, with Qs = 1/(omega Cgs Rs) taken between 2 and 3. A larger Qs would need a larger gate coil with more loss. The hand equation W = 3/(2 omega L Cox Rs Qs) gives about 620 um at Qs of 2.5, but it leaves out the overlap capacitances and the Miller term of Cgd. With those counted, M1 is 272 um (136 fingers of 2 um at L = 0.15 um) and the whole gate, pad included, is near 0.57 pF, for an effective Qs of 2.3. The 2 um fingers keep the gate resistance at 3.05 ohm with the kit's one-end gate contacts.

Input match
   The textbook real part gm Ls/Cgs would be 50 ohm with Ls near 0.27 nH at the model's tt values. The rfin pad, the Miller part of Cgd and the gate's wiring shunt the gate outside that branch, so Ls and Lg come from the full gate admittance and Ls is 1.2 nH. Lg is one stock 0402 value (8.2 nH) at every corner.

Coils
   Lg is off chip, a 0402 inductor modelled with Q 30, because its loss adds straight to the noise figure and an on-chip coil is modelled here with Q 8. Ls is the rfsrc bondwire with Q 15. The drain coil Ld is on chip (6 nH, Q 8), since its loss sits after the gain of M1.

Divider
   C1 (0.70 pF) and C2 (0.55 pF beside the 0.15 pF pad) match the tank to the 50 ohm mixer input with a tap ratio n = (1 + C2/C1)^2 near 4. Rpar (700 ohm) across Ld lowers the loaded Q to about 1.5, so the match holds over the MIM corners and the band (S22 at most -12.4 dB), and R2 (22 ohm) in series with C2 gives the output port loss near 5 GHz for K above 1 with 2 nH vss wires. S21 is kept near 14 dB rather than at its maximum, to keep the tank swing low for IIP3.

Bias
   A constant-gm beta multiplier sets gm through Rset, so the real part of the input match follows 1/Rset and not the process, and S11 stays within 1.4 dB over the corners. Its mirror feeds a replica stack (Mb under Mbc, 4 fingers each against 136, N = 34), which sets the gate of M1 through Rfeed (11.7 kOhm) and the cascode gate 0.36 V above vbias through Rc. M1 then runs at the Vds of Mb, and the core current is 34 times Iref at every supply. The start-up pulls the mirror gates only while the bias sits at zero current and draws 0.17 uA or less afterwards at the five corners (0.21 uA at the ss_085C_1v98_low crossing).

Enable
   en low opens the mirror's sources, pulls the mirror gates to the rails and turns the start-up off. The supply current is then 2.5 nA or less. After en rises the gate settles through Rfeed against Cblk and the gate capacitance, and the core current is within 0.0004% of its final value 1 us later.

Band
   The amplifier covers the 2.4 GHz band only. nfet_01v8 has too little gain in the higher WLAN bands for this topology, and nothing above 2.48 GHz was simulated except stability up to 10 GHz.

Application notes
-----------------

Cblk sets the gate's settling time after en rises. The enable bench meets the settling row at every corner with Cblk up to 8.2 pF (1.15% at ff_m20C_1v62), and 10 pF fails at ss_085C_1v62 and ff_m20C_1v62 (``make sweeps``, doc/sweeps.rst). Lg was tuned with 3.3 pF, and a larger Cblk needs Lg retuned for S11, which was not run.

The vss and rfgnd bondwires must meet the package requirement above. The amplifier draws 4.0 mA from 1.8 V at tt (core 3.64 mA and bias).

Later work could add a bypass gain step for strong signals.

Limits of this sheet
--------------------

lna_bias is simulated from its schematic and is not drawn. The coils, pads, gate resistance and substrate path are lumped estimates from ``cells/lna.spice`` and ``benches/board.spice``, and the extraction is capacitance only. The two-tone records, the crossings and the Cblk sweep run outside CI and are recorded in doc/sweeps.rst.
