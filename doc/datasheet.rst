lovage-lna datasheet
====================

lovage-lna is a low-noise amplifier for the 2.40 to 2.48 GHz band (Bluetooth and 802.11b) on SKY130, for the receiver of a wearable health monitor. It runs from 1.8 V and drives the 50 ohm input of the following mixer. An nfet_01v8 input device with inductive source degeneration drives an nfet_01v8 cascode, whose drain tank is matched to 50 ohm by a MIM capacitor divider. A constant-gm beta multiplier with start-up biases the core through a replica stack, and an enable pin powers the whole amplifier down. A bypass pin selects a gain step for strong signals: the core and its bias turn off, and a switch path carries the signal from the gate to the tank.

In high gain, across the band and the five sign-off corners, NF is 2.24 dB or less, S21 is 12.2 to 14.0 dB and S11 is -14.9 dB or better, the input 1 dB compression point is -12.0 dBm or higher, and the amplifier takes 7.26 mW from 1.8 V at the typical corner. In bypass, S21 is -5.5 to -4.1 dB, S11 is -9.3 dB or better, the gain falls by at most 0.017 dB at -10 dBm of input, the input 1 dB compression point is +3.7 dBm or higher, and the supply current is under 10 nA. K stays above 1 with every ground bondwire at twice the board's inductance.

Pins
----

========  =========  ==============================================================================
pin       direction  function
========  =========  ==============================================================================
rfin      input      RF input, to the gate of the input device through the on-chip gate resistance
rfsrc     inout      source of the input device, returned to package ground through Ls
rfout     output     divider tap, into the 50 ohm mixer input
rfgnd     ground     two input ground pads either side of rfin, for the rfin shield, the core's substrate and the bypass block
en        input      1.8 V CMOS enable, high turns the amplifier on
bypass    input      1.8 V CMOS gain step, high selects the bypass path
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
en, bypass                  0 V low, vdd high
==========================  =========================================================

Lg, Ls and Cblk are one value each at every corner and in both modes. Cblk may be raised to 8.2 pF for the settling row (see the application notes), but Lg was tuned with 3.3 pF.

Package requirement
-------------------

Chip vss carries the tank's return current, so the bondwires on vss and rfgnd set S12 and K. The cascode M2 sits in an isolated p-well on vss, so its drain junctions do not feed the tank onto rfgnd, and every ground wire can take twice the board's inductance. At 2 nH on each vss and rfgnd wire K is 1.29 or more, and at 3 nH on each rfgnd wire 1.11 or more (doc/notes/rfgnd_wire_margin.rst).

.. list-table::
   :header-rows: 1

   * - bondwires
     - signed off
     - recorded margin
   * - six vss wires, each
     - 1 nH with a coupling of 0.2 between neighbours, and 2 nH in the rows ``s12_package``, ``k_package`` and ``k_ground_package``
     - at 3 nH with a coupling of 0.3, K is 1.30 and S12 -33.7 dB at ff_m20C_1v98, recorded before the blocks were drawn
   * - two rfgnd wires, each
     - 1 nH, and 2 nH in the row ``k_ground_package`` with the vss wires at 2 nH as well
     - K is 1.29 or more with every ground wire at 2 nH, and 1.11 or more at 3 nH at ss_m20C_1v62 and ff_m20C_1v98 (``make sweeps``)
   * - rfsrc wire
     - the 1.2 nH of Ls, Q 15
     -
   * - vdd wire
     - 1 nH
     -

Performance
-----------

The figures come from ``signoff run signoff/lovage_lna.toml --release`` (signoff 1.6c, 2026-12-24), run on the commit named in the README's release table. The view column says what was simulated. "Extracted" means lna_core, lna_bias and lna_bypass all from their capacitance extraction (``build/layout/lna_core.gds``, ``lna_bias.gds`` and ``lna_bypass.gds``), with the wiring between the blocks, which is not drawn, as the wire-load estimates of ``cells/lna.spice``, on the board of ``benches/board.spice``. No block is simulated from its schematic. "Model" is the two-port model of ``lovage/model.py`` with its parameters from block runs of the extracted core at the same corner. Every row is met at every corner. The rows below are in high gain, with bypass low.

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
     - extracted, .noise
     - 1.69
     - 2.24
     - 1.45
     - 1.29
     - 1.45
   * - S21 over the band (dB)
     - at least 10
     - extracted
     - 13.3
     - 12.2
     - 13.6
     - 14.0
     - 12.8
   * - S11 over the band (dB)
     - at most -8
     - extracted
     - -15.6
     - -14.9
     - -15.6
     - -15.4
     - -14.9
   * - S12 over the band (dB)
     - at most -30
     - extracted
     - -37.7
     - -38.9
     - -37.9
     - -36.7
     - -37.5
   * - IIP3 at 2.44 GHz (dBm)
     - at least -12
     - model, fit to transistor runs
     - -2.1
     - -2.6
     - -2.4
     - -1.5
     - -3.1
   * - model NF error over the band (dB)
     - at most 0.5
     - model against extracted
     - 0.058
     - 0.074
     - 0.052
     - 0.042
     - 0.050
   * - Rollett K, 0.1 to 10 GHz
     - above 1
     - extracted
     - 1.81
     - 1.90
     - 1.67
     - 1.75
     - 1.99
   * - abs(Delta), 0.1 to 10 GHz
     - below 1
     - extracted
     - 0.993
     - 0.993
     - 0.992
     - 0.992
     - 0.994
   * - S22 over the band (dB)
     - at most -10
     - extracted
     - -15.3
     - -11.8
     - -16.1
     - -16.6
     - -13.5
   * - S12, vss wires at 2 nH (dB)
     - at most -30
     - extracted
     - -35.4
     - -36.7
     - -35.5
     - -34.3
     - -35.3
   * - K, vss wires at 2 nH
     - above 1
     - extracted
     - 1.39
     - 1.44
     - 1.33
     - 1.36
     - 1.47
   * - K, vss and rfgnd wires at 2 nH
     - at least 1
     - extracted
     - 1.35
     - 1.39
     - 1.29
     - 1.32
     - 1.42
   * - tone gain, -30 dBm at 2.44 GHz (dB)
     - at least 10
     - extracted, transient
     - 13.5
     - 12.4
     - 13.7
     - 14.1
     - 13.0
   * - settling 1 us after en (%)
     - at most 2
     - extracted, transient
     - 0.0004
     - 0.0019
     - 0.0001
     - 0.0001
     - 0.0017
   * - core current 10 us after en (mA)
     - at least 1
     - extracted, transient
     - 3.65
     - 3.32
     - 3.81
     - 4.14
     - 2.78
   * - settling 1 us after power-up (%)
     - at most 2
     - extracted, transient
     - 0.032
     - 0.052
     - 0.096
     - 0.036
     - 0.138
   * - core current 10 us after power-up (mA)
     - at least 1
     - extracted, transient
     - 3.65
     - 3.32
     - 3.81
     - 4.14
     - 2.78
   * - supply current with en low (nA)
     - at most 1000
     - extracted, transient
     - 3.22
     - 5.29
     - 1.16
     - 3.22
     - 1.87
   * - smallest margin over Vdsat (mV)
     - at least 100
     - extracted, operating point
     - 230
     - 214
     - 194
     - 249
     - 223
   * - supply power (mW)
     - at most 12, typical only
     - extracted, transient
     - 7.26
     -
     -
     -
     -

The rows S22, the 2 nH rows (``k_ground_package`` with the rfgnd wires at 2 nH too), the off current and the margin over Vdsat are the project's own. The others are the specification's.

Stretch rows
~~~~~~~~~~~~

Both stretch rows are met. NF at the typical corner is 1.69 dB against 2.5 dB, and S11 is -14.9 dB or better at every corner against -10 dB.

Mismatch
~~~~~~~~

Ten fixed-seed mismatch samples run at tt_027C_1v80, drawing every device of the three extracted blocks. The tone gain lies between 13.03 and 13.77 dB (row: at least 10 dB in every sample) and S11 between -15.74 and -15.19 dB (at most -8 dB in every sample). A record of thirty samples outside CI (``make seeds``, doc/sweeps.rst) gives the spread of Iref, the core current, the tone gain, S11 and bypass S21. Each drawn block alone holds its own row at three corners on its extraction: the mirror ratio I(M1)/(34 Iref) of lna_core between 1.02 and 1.06, Iref of lna_bias between 102.8 and 127.0 uA (95 to 135 uA), and the on-resistance of lna_bypass's path between 28.7 and 64.1 ohm (at most 75 ohm).

Supply
~~~~~~

The constant-gm bias raises the core current where mobility falls and the resistors drift low. The highest supply power and current over the five corners are 9.09 mW and 4.59 mA at ff_m20C_1v98. Over the seven corner crossings, run outside CI with ``signoff sim runs/crossings.toml enable`` on the extracted blocks, they are 10.95 mW and 5.53 mA at ss, 85 C and 1.98 V with passives low (ss_085C_1v98_low), with a core current of 4.98 mA. The specification bounds supply power at the typical corner only, where it is 7.26 mW.

Modes
-----

======  ======  =========  =================================================
en      bypass  mode       what runs
======  ======  =========  =================================================
low     any     off        nothing, the supply draws leakage only
high    low     high gain  the bias, the core and the tank, with Rpar
high    high    bypass     the switch path from the gate to the tank
======  ======  =========  =================================================

In bypass the decode in lna_bypass disables the bias, so vbias and the cascode gate fall to vss and both core devices turn off. The gate-side switch closes onto the gate node at 0 V, and the tank-side switch reaches the tank through a 3.2 pF MIM block. The signal then passes from rfin through the same Cblk, Lg and gate resistance as in high gain, through the two series switches into the tank, and out through the divider. A pfet_01v8 in series with Rpar opens in bypass, so the tank presents the resistance that Cblk and Lg match and less of the signal is lost in Rpar. In high gain the series switches are off and the shunt switch returns the path's middle node to rfgnd, so the tank's feedthrough to the gate goes to ground.

The figures below come from the same sign-off run. S-parameters and NF are the worst over the band. IIP3 in high gain is the model's, and in bypass it comes from a cubic fitted to the level steps of the ``bypass_tone`` bench, the same fit that the model uses. The compression is the tone gain at -10 dBm of available input below its value at -30 dBm, from that bench in both modes. NF in bypass is printed for information and has no limit.

.. list-table::
   :header-rows: 1

   * - mode and figure
     - tt_027C_1v80
     - ss_085C_1v62
     - ss_m20C_1v62
     - ff_m20C_1v98
     - ff_m20C_1v62
   * - high gain: S21 (dB)
     - 13.3
     - 12.2
     - 13.6
     - 14.0
     - 12.8
   * - high gain: NF (dB)
     - 1.69
     - 2.24
     - 1.45
     - 1.29
     - 1.45
   * - high gain: S11 (dB)
     - -15.6
     - -14.9
     - -15.6
     - -15.4
     - -14.9
   * - high gain: S22 (dB)
     - -15.3
     - -11.8
     - -16.1
     - -16.6
     - -13.5
   * - high gain: IIP3, model (dBm)
     - -2.1
     - -2.6
     - -2.4
     - -1.5
     - -3.1
   * - high gain: compression at -10 dBm (dB)
     - 1.28
     - 1.38
     - 1.60
     - 1.19
     - 1.26
   * - high gain: supply current (mA)
     - 4.04
     - 3.67
     - 4.23
     - 4.59
     - 3.07
   * - bypass: S21 (dB)
     - -4.70
     - -5.53
     - -4.71
     - -4.06
     - -4.48
   * - bypass: NF (dB)
     - 4.04
     - 5.40
     - 3.51
     - 2.95
     - 3.41
   * - bypass: S11 (dB)
     - -10.6
     - -9.7
     - -11.1
     - -12.5
     - -9.3
   * - bypass: S22 (dB)
     - -8.5
     - -8.4
     - -7.9
     - -8.6
     - -8.9
   * - bypass: IIP3 (dBm)
     - 15.8
     - 15.3
     - 16.2
     - 16.3
     - 17.4
   * - bypass: compression at -10 dBm (dB)
     - 0.012
     - 0.017
     - 0.013
     - 0.007
     - 0.009
   * - bypass: supply current (nA)
     - 4.1
     - 7.2
     - 1.1
     - 4.2
     - 2.2
   * - off: supply current, bypass high (nA)
     - 3.03
     - 5.37
     - 1.16
     - 3.42
     - 1.84

The bypass rows, the project's own, hold at every corner:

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
   * - bypass S21 over the band (dB)
     - at least -6
     - bypass, extracted
     - -4.70
     - -5.53
     - -4.71
     - -4.06
     - -4.48
   * - bypass S11 over the band (dB)
     - at most -8
     - bypass, extracted
     - -10.6
     - -9.7
     - -11.1
     - -12.5
     - -9.3
   * - bypass compression at -10 dBm (dB)
     - at most 0.5
     - bypass, extracted, transient
     - 0.012
     - 0.017
     - 0.013
     - 0.007
     - 0.009
   * - bypass IIP3 at 2.44 GHz (dBm)
     - at least +5
     - bypass, extracted, transient
     - 15.8
     - 15.3
     - 16.2
     - 16.3
     - 17.4
   * - bypass K, 0.1 to 10 GHz
     - at least 1
     - bypass, extracted
     - 1.37
     - 1.53
     - 1.37
     - 1.25
     - 1.30
   * - supply current in bypass (nA)
     - at most 10000
     - extracted, transient
     - 4.1
     - 7.2
     - 1.1
     - 4.2
     - 2.2
   * - settling 1 us after bypass falls (%)
     - at most 2
     - extracted, transient
     - 0.0056
     - 0.0151
     - 0.0010
     - 0.0013
     - 0.0178
   * - supply current, en low, bypass high (nA)
     - at most 1000
     - extracted, transient
     - 3.03
     - 5.37
     - 1.16
     - 3.42
     - 1.84

Bypass S22 is -7.9 to -8.9 dB, because the divider was sized for the tank with the core on. The cubic fit in bypass leaves a residual of 0.0030 dB or less, against a cubic term of 0.05 to 0.08 dB at the strongest step (-5 dBm), so the fit sees the bypass path's own compression and not the transient's numerical floor.

Compression points
~~~~~~~~~~~~~~~~~~

The input 1 dB compression point is the available input power at which the tone gain at 2.44 GHz first falls 1 dB under its value at -30 dBm. It comes from ``make level_sweep``, a record outside CI on the three extracted blocks: level steps from -30 dBm to -4 dBm in high gain and to +12 dBm in bypass, each from its own operating point, interpolated between the two steps around the point (doc/sweeps.rst). The gain plot in Plots draws every step and marks each point.

=====================  ============  ============  ============  ============  ============
figure                 tt_027C_1v80  ss_085C_1v62  ss_m20C_1v62  ff_m20C_1v98  ff_m20C_1v62
=====================  ============  ============  ============  ============  ============
high gain, P1dB (dBm)  -11.3         -11.7         -12.0         -10.9         -11.5
bypass, P1dB (dBm)     +4.5          +3.7          +4.3          +5.0          +5.5
=====================  ============  ============  ============  ============  ============

High gain compresses by 1 dB below the -10 dBm that an 802.11b receiver must take, so strong signals need the bypass mode. In bypass the path's channel sits at the gate's 0 V, and the switch junctions, whose bodies are on rfgnd, begin to conduct once the negative swing at the gate node nears 0.7 V, which sets the bypass point.

Mode changes
~~~~~~~~~~~~

The ``mode`` bench ramps the supply with en low and bypass high, raises en, and steps bypass low, high and low again. Leaving bypass is an enable of the bias: the core current is within 2% of its final value 0.34 to 0.52 us after bypass falls, and within 0.018% or better at 1 us (row: 2%). Entering bypass, the core current falls under 1% of its high-gain value 19 to 81 ns after bypass rises. The switch gates follow through 20 kOhm against about 60 fF, a time constant near 1.2 ns, so the path itself settles well within that time. en itself behaves as before: with bypass low, the core current settles as in the performance table.

======================================  ============  ============  ============  ============  ============
figure                                  tt_027C_1v80  ss_085C_1v62  ss_m20C_1v62  ff_m20C_1v98  ff_m20C_1v62
======================================  ============  ============  ============  ============  ============
leave bypass, within 2% (us)            0.42          0.52          0.38          0.34          0.52        
enter bypass, core under 1% (ns)        49            81            19            25            76          
======================================  ============  ============  ============  ============  ============

Model
-----

The model joins noisy two-ports in scikit-rf: Cblk, Lg and the rfin pad, the gate resistance and the gate's shunt to ground (Rfeed, wiring and the open bypass path), the input device with Ls, the rfsrc pad and its own source capacitance as a degeneration, the cascode in common gate, the tank (Ld with its loss and Rpar) and the divider with the rfout pad. The board's values and the upper level's are read from ``benches/board.spice`` and ``cells/lna.spice``, and every passive sits at the corner's temperature. Rpar is read at the corner as a copy of its kit resistor in series with the bypass block's return switch, with 10 mV across both. The ``model`` bench simulates the extracted core, biased by lna_bias, as a five-port (gate, src, mid, tank, out) at 2.44 GHz and takes the device values from its short-circuit Y-parameters. lna_bypass sits on the gate and tank in that run with bypass low, so the shunts of those two ports carry the open path's loading. The drain-noise factor gamma comes from the short-circuit noise current of the mid and tank ports in ``.noise``. vddl and chip vss are AC ground in the model, and the bondwires on vss and rfgnd are left out, which is why its S11 reads 1.2 to 2.3 dB better than the transistors'.

=========================  =============  =============  =============  =============  =============
value, model bench         tt_027C_1v80   ss_085C_1v62   ss_m20C_1v62   ff_m20C_1v98   ff_m20C_1v62
=========================  =============  =============  =============  =============  =============
gm of M1 (mS)              46.7           38.7           50.3           57.2           43.2
Cgs (fF)                   256            254            265            257            253
Cgd (fF)                   96.5           94.2           94.6           98.9           99.0
gds (mS)                   3.41           2.55           3.59           4.70           3.69
gamma of M1                1.67           1.78           1.68           1.56           1.52
gate shunt (kOhm)          10.5           11.5           8.68           9.33           12.0
Rpar with switch (ohm)     707            838            664            595            775
model NF, worst (dB)       1.63           2.16           1.40           1.25           1.40
model S21, worst (dB)      13.4           12.3           13.7           14.1           12.9
model S11, worst (dB)      -17.5          -17.2          -17.5          -16.7          -17.2
=========================  =============  =============  =============  =============  =============

IIP3 comes from a single 2.44 GHz tone at -30, -25, -20 and -15 dBm available on the whole amplifier, each level from its own operating point, with the fundamental taken over the last 10 whole cycles of a 7 ns record. A cubic c1 E + c3 E^3 is fitted to the fundamental against the emf. The fundamental of a1 x + a3 x^3 carries (3/4) a3, so the intercept amplitude is the square root of c1 over c3. The fit sees compression at every corner. Outside CI, two-tone runs on the transistors read 0.1 to 0.6 dB below the model at the five corners and at ss_085C_1v98_low, the highest overdrive (``make two_tone``, doc/sweeps.rst). Those runs and the model values that they were compared with were made before lna_bias and lna_bypass were drawn and before M2 moved into its isolated well. The model's IIP3 now reads -3.1 to -1.5 dBm, and the two-tone runs were not repeated.

Two-port views
--------------

``make views`` writes one Touchstone file with noise parameters for each mode at each of the five corners, ten in all, into ``build/views/`` as ``lovage_lna_MODE_CORNER.s2p`` (MODE is high_gain or bypass). They are generated, not committed. Each runs ``benches/views.spice`` through ``signoff sim runs/views.toml views`` on the extracted lna_core, lna_bias and lna_bypass, and scikit-rf writes the file.

What each view holds
   The S-parameters from 0.1 to 10 GHz on a 20 MHz grid (496 points, with 2.40, 2.44 and 2.48 GHz among them), in 50 ohm, and on the same points the noise parameters Fmin, the optimum source reflection (in 50 ohm) and Rn. The noise parameters are fitted to five ``.noise`` runs with the source resistor at 290 K, each from a source of another admittance; a view is refused where the fit misses any run by more than 0.05 dB, and the worst miss over the ten views of commit cb33a63 was 0.0063 dB (doc/notes/views_noise_parameters.rst); the misses of the later run were not read.

Reference planes
   Port 1 is the board's 50 ohm input connector and port 2 its 50 ohm output connector, where the mixer input sits. Everything between them is inside the view: Cblk (3.3 pF), Lg (8.2 nH, Q 30), Ls (1.2 nH, Q 15), the supply, vss and rfgnd bondwires of ``benches/board.spice``, the pads, and the chip. So the view is the amplifier as the board carries it, not the bare die, and it holds only for that board's parts and bondwires.

Bias
   vdd at the corner's supply, en high, and bypass low (high_gain) or high (bypass).

At 2.44 GHz the views read as below. ``tests/test_views.py`` reads the tt_027C_1v80 high-gain view back and compares its S21 and NF with the sparam and noise benches' at that corner; the other corners were not compared.

==============  ===============================  ===============================
corner          high gain S21 / NF (dB)          bypass S21 / NF (dB)
==============  ===============================  ===============================
tt_027C_1v80    13.48 / 1.65                     -4.49 / 3.94
ss_085C_1v62    12.46 / 2.18                     -5.27 / 5.25
ss_m20C_1v62    13.72 / 1.41                     -4.51 / 3.43
ff_m20C_1v98    14.10 / 1.26                     -3.91 / 2.89
ff_m20C_1v62    12.99 / 1.42                     -4.25 / 3.29
==============  ===============================  ===============================

These come from ``make views`` on 2026-12-24 on the circuit of commit 664ea9d, extracted blocks, and are read at 2.44 GHz, so they are not the band's worst figures of the performance tables.

Plots
-----

``make datasheet`` draws these from the rawfiles and model records of the last ``signoff run signoff/lovage_lna.toml`` (``build/signoff/lovage_lna``), and the gain plot from the last ``make level_sweep`` (``build/level_sweep``). Each names its run and view.

.. image:: plots/nf.png
.. image:: plots/s21.png
.. image:: plots/s11.png
.. image:: plots/s12.png
.. image:: plots/s22.png
.. image:: plots/stability.png
.. image:: plots/enable.png
.. image:: plots/iip3.png
.. image:: plots/bypass_sparam.png
.. image:: plots/gain_steps.png
.. image:: layout_lna_core.png
.. image:: layout_lna_bias.png
.. image:: layout_lna_bypass.png

The layout plots of lna_core, lna_bias and lna_bypass are drawn by ``make plot`` from ``build/layout/``.

Design choices
--------------

Input device width
   The input device is sized by power-constrained noise optimization, with Qs = 1/(omega Cgs Rs) taken between 2 and 3. A larger Qs would need a larger gate coil with more loss. The hand equation W = 3/(2 omega L Cox Rs Qs) gives about 620 um at Qs of 2.5, but it leaves out the overlap capacitances and the Miller term of Cgd. With those counted, M1 is 272 um (136 fingers of 2 um at L = 0.15 um) and the whole gate, pad included, is near 0.57 pF, for an effective Qs of 2.3. The 2 um fingers keep the gate resistance at 3.05 ohm with the kit's one-end gate contacts.

Input match
   The textbook real part gm Ls/Cgs would be 50 ohm with Ls near 0.27 nH at the model's tt values. The rfin pad, the Miller part of Cgd and the gate's wiring shunt the gate outside that branch, so Ls and Lg come from the full gate admittance and Ls is 1.2 nH. Lg is one stock 0402 value (8.2 nH) at every corner. It was chosen again with the bypass path on the gate. 7.5 nH lowers NF by 0.05 dB at ss_085C_1v62 but leaves S11 near -11.2 dB, within 1.2 dB of the stretch row and the spread of a stock 0402 part, and 8.7 nH costs 0.07 dB of NF (doc/sweeps.rst).

Coils
   Lg is off chip, a 0402 inductor modelled with Q 30, because its loss adds straight to the noise figure and an on-chip coil is modelled here with Q 8. Ls is the rfsrc bondwire with Q 15. The drain coil Ld is on chip (5.6 nH, Q 8), since its loss sits after the gain of M1. 5.6 nH centres the tank with the bypass path's off capacitance on it.

Divider
   C1 (0.70 pF) and C2 (0.55 pF beside the 0.15 pF pad) match the tank to the 50 ohm mixer input with a tap ratio n = (1 + C2/C1)^2 near 4. Rpar across Ld, a 542 ohm res_high_po in series with the bypass block's return switch (163 to 206 ohm), about 700 ohm in all, lowers the loaded Q to about 1.5, so the match holds over the MIM corners and the band (S22 at most -10.7 dB, at ss_085C_1v62, with the drawn blocks), and R2 (22 ohm) in series with C2 gives the output port loss near 5 GHz for K above 1 with 2 nH vss wires. S21 is kept near 14 dB rather than at its maximum, to keep the tank swing low for IIP3.

Bias
   A constant-gm beta multiplier sets gm through Rset, so the real part of the input match follows 1/Rset and not the process, and S11 stays within 0.9 dB over the corners. Its mirror feeds a replica stack (Mb under Mbc, 4 fingers each against 136, N = 34), which sets the gate of M1 through Rfeed (11.7 kOhm) and the cascode gate 0.36 V above vbias through Rc. M1 then runs at the Vds of Mb, and the core current is 34 times Iref at every supply. The start-up pulls the mirror gates only while the bias sits at zero current, and its sense branch draws 0.63 uA or less afterwards at the five corners (0.83 uA at the ss_085C_1v98_low crossing), from ``signoff sim`` of the power_up bench on the extracted blocks. Its pull-up is sized so that the bias starts within 1 us of a fast supply ramp with the drawn block's wiring on kick (doc/notes/bias_startup_drawn.rst).

Enable
   en low opens the mirror's sources, pulls the mirror gates to the rails and turns the start-up off. The supply current is then 5.3 nA or less. After en rises the gate settles through Rfeed against Cblk and the gate capacitance, and the core current is within 0.0018% of its final value 1 us later.

Bypass path
   The path is a T switch of nfet_01v8: 32 um series switches at each end and a 6 um shunt from the middle to rfgnd, with every gate fed through 20 kOhm of res_high_po so that it follows the signal. With the path open the pad already shows about 515 fF at ss_085C_1v62 (the pad, the off M1 and the wiring), which is what Cblk and Lg resonate, so the path must look resistive from the gate. Narrower switches match better but lose more in their on-resistance, and 32 um balances the two. Only the tank side has a dc block (3.2 pF), because a block on the gate side would be recharged through Rfeed at every return to high gain. Its bias resistor holds the block side at vdd in high gain, which reverse-biases the off switch's junction on the tank, and at 0 V in bypass. The shunt, the nfet bodies and the resistor bodies of the block return to rfgnd, since chip vss carries the tank's return current. Rpar opens in bypass, and without that bypass S21 falls to -6.3 dB at ss_085C_1v62. The off path costs 0.053 dB of high-gain NF at ss_085C_1v62. Both figures come from the bypass sweep on the blocks' schematics (doc/sweeps.rst).

Band
   The amplifier covers the 2.4 GHz band only. nfet_01v8 has too little gain in the higher WLAN bands for this topology, and nothing above 2.48 GHz was simulated except stability up to 10 GHz.

Application notes
-----------------

Cblk sets the gate's settling time after en rises. The enable bench meets the settling row at every corner with Cblk up to 8.2 pF (1.16% at ff_m20C_1v62), and 10 pF fails at ss_085C_1v62 and ff_m20C_1v62 (``make sweeps``, doc/sweeps.rst, recorded before lna_bias and lna_bypass were drawn). Lg was tuned with 3.3 pF, and a larger Cblk needs Lg retuned for S11, which was not run.

The vss and rfgnd bondwires must meet the package requirement above. The amplifier draws 4.0 mA from 1.8 V at tt (core 3.65 mA and bias).

Drive bypass from the receiver's gain control. In high gain the tone gain falls by 0.51 dB at -15 dBm of input at tt (the model bench's level sweep) and by 1.3 to 1.9 dB at -10 dBm over the corners, while bypass moves by under 0.02 dB up to -10 dBm and by under 0.1 dB at -5 dBm. The gain step is about 18 dB, and NF in bypass is 3.0 to 5.5 dB. Leave a few dB of hysteresis between the levels that select and release bypass. A change of mode takes effect within 0.52 us, and en low overrides bypass.

Limits of this sheet
--------------------

The three blocks are drawn and simulated from their extraction, but the wiring between them is not drawn and stands as estimated wire loads on the nets between the blocks. The coils, pads, gate resistance and substrate path are lumped estimates from ``cells/lna.spice`` and ``benches/board.spice``, and the extraction is capacitance only. The two-tone records, the crossings, the bypass sweep and the Cblk sweep run outside CI and are recorded in doc/sweeps.rst; apart from the mismatch record and the crossings of the enable and power_up benches, they were made before lna_bias and lna_bypass were drawn. Drawing them cost margin in both modes' output match and in bypass: high-gain S22 at ss_085C_1v62 moved from -14.6 to -10.7 dB (limit -10 dB), bypass S21 there from -5.11 to -5.64 dB (limit -6 dB), and bypass S11 at ff_m20C_1v62 from -11.0 to -9.0 dB (limit -8 dB). The drawn bypass block puts about 47 fF more on the tank than its schematic, mostly the dc block's switch-side plate to rfgnd, which lowers the tank's centre by about 3% (doc/notes/drawn_bypass_tank_load.rst); Ld and Lg were not chosen again on the drawn blocks.
