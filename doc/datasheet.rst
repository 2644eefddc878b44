lovage-lna datasheet
====================

lovage-lna is a low-noise amplifier for the 2.40 to 2.48 GHz band (Bluetooth and 802.11b) on SKY130, for the receiver of a wearable health monitor. It runs from 1.8 V and drives the 50 ohm input of the following mixer. An nfet_01v8 input device with inductive source degeneration drives an nfet_01v8 cascode, whose drain tank is matched to 50 ohm by a MIM capacitor divider. A constant-gm beta multiplier with start-up biases the core through a replica stack, and an enable pin powers the whole amplifier down. A bypass pin selects a gain step for strong signals: the core and its bias turn off, and a switch path carries the signal from the gate to the tank. An lp pin selects a low-power mode for Bluetooth Low Energy, at under half the supply power of high gain. It is delivered as one macro, 478 by 506 um with its drain coil, RF pads and decoupling, with a LEF abstract, a CDL netlist and Touchstone views.

In high gain, across the band and the five sign-off corners, NF is 2.14 dB or less, S21 is 12.3 to 13.8 dB and S11 is -13.6 dB or better, the input 1 dB compression point is -12.6 dBm or higher, and the amplifier takes 7.08 mW from 1.8 V at the typical corner. In low power it takes 3.41 mW there, and NF is 2.84 dB or less, S21 10.9 to 13.5 dB and S11 -13.5 dB or better. In bypass, S21 is -5.2 to -3.9 dB, S11 is -13.4 dB or better, the gain falls by at most 0.017 dB at -10 dBm of input, the input 1 dB compression point is +3.2 dBm or higher, and the supply current is 34.5 nA or less at the five sign-off corners. K stays above 1.4 with every ground bondwire at twice the board's inductance, and above 1.3 at three times it.

Pins
----

The assembly lna_assembly, the cell that you place, is 478 by 506 um. Its pins are listed with their edge and metal; positions are in um from its lower left corner, as ``build/layout/lna_assembly.lef`` gives them.

========  =========  ======  =====  =================================  =========================================================================
pin       direction  edge    metal  position                           function
========  =========  ======  =====  =================================  =========================================================================
rfin      input      bottom  met5   pad at x 170.8 to 236.8            RF input, to the gate of the input device
rfsrc     inout      bottom  met5   pad at x 330.8 to 396.8            source of the input device, returned to package ground through Ls
rfout     output     bottom  met5   pad at x 410.8 to 476.8            divider tap, into the 50 ohm mixer input
rfgnd     ground     bottom  met5   pads at x 90.8 to 156.8, 250.8 to  two input ground pads either side of rfin, for the rfin shield, the core's
                                    316.8                              substrate and the bypass block
en        input      left    met3   y 81.4 to 82.0                     1.8 V CMOS enable, high turns the amplifier on
bypass    input      left    met3   y 80.0 to 80.6                     1.8 V CMOS gain step, high selects the bypass path
lp        input      left    met3   y 105.25 to 105.85                 1.8 V CMOS low-power select, high selects low power while en is high and bypass low
vdd       supply     left    met3   y 494 to 498                       1.62 to 1.98 V, from the SoC's supply pad
vss       ground     left    met5   y 84 to 90, spine to y 491         chip ground, through six bondwires
========  =========  ======  =====  =================================  =========================================================================

The pads are 66 um of met5 with a 60 um passivation opening at an 80 um pitch. en, bypass, lp, vdd and vss are pins on the macro's edge, which the SoC joins to its logic and its supply pads.

Macro
-----

The macro holds the three drawn blocks, Rpar, Rdamp, 25 pF of vddl decoupling, the RF pads with the rfin pad's metal1 shield on rfgnd, the wiring and the drain coil. The core and the bypass block stand in one row above the pads, with the gate route below the core's vss band and the tank route above it, so the extracted gate-to-tank capacitance is 0.0042 fF. The bias block, the decoupling and Rdamp fill the left column, and the coil the top right. The core, the bypass block and the rfin shield lie in the rfgnd domain under the substrate-isolation layer, apart from the vss substrate of the rest (doc/notes/macro_floorplan.rst).

.. image:: layout_lna_assembly.png
   :width: 60%

The drain coil is an octagon of met5 over met4 in parallel, drawn from the geometry in ``cells/ld_coil.spice`` and simulated by the model in the same file (doc/notes/drain_coil.rst).

===================================  ====================================================
quantity                             value
===================================  ====================================================
turns, trace width, spacing          4, 14 um, 2 um
outer and inner size                 262 um and 138 um across the flats
underpass                            met3, 12 um wide
inductance at 2.44 GHz, with routes  4.94 nH (4.54 nH for the coil alone)
Q at 2.44 GHz                        9.68
parallel resistance at 2.44 GHz      740 ohm
self-resonance                       11.4 GHz
===================================  ====================================================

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
en, bypass, lp              0 V low, vdd high
==========================  =========================================================

Lg, Ls and Cblk are one value each at every corner and in every mode. With Cblk raised to 8.2 pF the settling row still holds in high gain, but it fails in low power at ss_085C_1v62 and ff_m20C_1v62, so a board that uses low power keeps 3.3 pF (see the application notes). Lg was tuned with 3.3 pF.

Package requirement
-------------------

Chip vss carries the tank's return current, so the bondwires on vss and rfgnd set S12 and K. The cascode M2 sits in an isolated p-well on vss, so its drain junctions do not feed the tank onto rfgnd, and every ground wire can take twice the board's inductance. At 2 nH on each vss and rfgnd wire K is 1.46 or more in high gain and 1.45 or more in low power. At 3 nH on every ground wire, scratch runs on the macro read 1.31 or more in all three modes at the five corners (doc/sweeps.rst), where the blocks' views before the macro fell to 0.66 in low power at ff_m20C_1v98 (doc/notes/rfgnd_wire_margin.rst).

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
     - K is 1.46 or more with every ground wire at 2 nH in both active modes. At 3 nH on every ground wire, scratch runs on the macro read 1.31 or more in all three modes at the five corners, recorded in doc/sweeps.rst but not a row, so the package is signed off at 2 nH
   * - rfsrc wire
     - the 1.2 nH of Ls, Q 15
     -
   * - vdd wire
     - 1 nH
     -

Performance
-----------

The figures come from ``signoff run signoff/lovage_lna.toml --release`` (signoff 1.6c, 2026-12-25), run on the commit that doc/release.rst names. The view column says what was simulated. "Extracted" means the drawn macro from the project's own extraction of ``build/layout/lna.gds`` (``make netlists``), in which every finger carries its drawn diffusion lengths and the core's part is its RC netlist, with the drain coil's model, Rg and Rsub of ``cells/lna_top.spice`` above it, on the board of ``benches/board.spice``. No block is simulated from its schematic. "Model" is the two-port model of ``lovage/model.py`` with its parameters from block runs of the extracted core at the same corner, the coil's impedance from its model and the macro's pad and route capacitance from its extraction. Every row is met at every corner. The rows below are in high gain, with bypass and lp low.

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
     - 1.62
     - 2.14
     - 1.40
     - 1.25
     - 1.39
   * - S21 over the band (dB)
     - at least 10
     - extracted
     - 13.2
     - 12.3
     - 13.4
     - 13.8
     - 12.8
   * - S11 over the band (dB)
     - at most -8
     - extracted
     - -14.4
     - -14.5
     - -14.0
     - -13.6
     - -15.1
   * - S12 over the band (dB)
     - at most -30
     - extracted
     - -34.7
     - -35.5
     - -34.9
     - -34.0
     - -34.4
   * - IIP3 at 2.44 GHz (dBm)
     - at least -12
     - model, fit to transistor runs
     - -2.2
     - -2.7
     - -2.5
     - -1.6
     - -3.1
   * - model NF error over the band (dB)
     - at most 0.5
     - model against extracted
     - 0.102
     - 0.115
     - 0.101
     - 0.091
     - 0.082
   * - Rollett K, 0.1 to 10 GHz
     - above 1
     - extracted
     - 2.51
     - 2.32
     - 2.32
     - 2.70
     - 2.85
   * - abs(Delta), 0.1 to 10 GHz
     - below 1
     - extracted
     - 0.993
     - 0.993
     - 0.991
     - 0.992
     - 0.993
   * - S22 over the band (dB)
     - at most -10
     - extracted
     - -19.7
     - -14.2
     - -17.7
     - -14.6
     - -16.9
   * - S12, vss wires at 2 nH (dB)
     - at most -30
     - extracted
     - -32.4
     - -33.3
     - -32.5
     - -31.6
     - -32.2
   * - K, vss wires at 2 nH
     - above 1
     - extracted
     - 1.61
     - 1.55
     - 1.54
     - 1.66
     - 1.73
   * - K, vss and rfgnd wires at 2 nH
     - at least 1
     - extracted
     - 1.52
     - 1.48
     - 1.46
     - 1.56
     - 1.62
   * - tone gain, -30 dBm at 2.44 GHz (dB)
     - at least 10
     - extracted, transient
     - 13.3
     - 12.5
     - 13.4
     - 13.8
     - 13.0
   * - settling 1 us after en (%)
     - at most 2
     - extracted, transient
     - 0.0002
     - 0.0010
     - 0.0001
     - 0.0001
     - 0.0008
   * - core current 10 us after en (mA)
     - at least 1
     - extracted, transient
     - 3.57
     - 3.24
     - 3.67
     - 4.07
     - 2.75
   * - settling 1 us after power-up (%)
     - at most 2
     - extracted, transient
     - 0.035
     - 0.037
     - 0.042
     - 0.037
     - 0.039
   * - core current 10 us after power-up (mA)
     - at least 1
     - extracted, transient
     - 3.57
     - 3.24
     - 3.67
     - 4.07
     - 2.75
   * - supply current with en low (nA)
     - at most 1000
     - extracted, transient
     - 16.03
     - 34.37
     - 0.51
     - 16.24
     - 6.49
   * - smallest margin over Vdsat (mV)
     - at least 100
     - extracted, operating point
     - 236
     - 216
     - 206
     - 260
     - 231
   * - supply power (mW)
     - at most 12, typical only
     - extracted, transient
     - 7.08
     -
     -
     -
     -

The rows S22, the 2 nH rows (``k_ground_package`` with the rfgnd wires at 2 nH too), the off current and the margin over Vdsat are the project's own. The others are the specification's.

Stretch rows
~~~~~~~~~~~~

Both stretch rows are met in high gain, where they are judged. NF at the typical corner is 1.62 dB against 2.5 dB, and S11 is -13.6 dB or better at every corner against -10 dB. In low power NF at the typical corner is 2.06 dB and S11 is -13.5 dB or better, which also meet them.

Mismatch
~~~~~~~~

Ten fixed-seed mismatch samples run at tt_027C_1v80, drawing every device of the extracted macro. The tone gain lies between 13.03 and 13.65 dB (row: at least 10 dB in every sample) and S11 between -14.63 and -14.06 dB (at most -8 dB in every sample). The mismatch rows run in high gain only. A record of thirty samples outside CI (``make seeds``, doc/sweeps.rst) gives the spread of Iref, the core current, the tone gain, S11 and bypass S21. Each drawn block alone holds its own row at three corners on its extraction: the mirror ratio I(M1)/(34 Iref) of lna_core between 1.02 and 1.06, Iref of lna_bias between 102.8 and 129.3 uA (95 to 135 uA) with lp low and between 47.7 and 58.9 uA (44 to 63 uA) with lp high, and the on-resistance of lna_bypass's path between 28.7 and 64.1 ohm (at most 75 ohm).

Supply
~~~~~~

The constant-gm bias raises the core current where mobility falls and the resistors drift low. The highest supply power and current over the five corners are 8.89 mW and 4.07 mA at ff_m20C_1v98 in high gain, and 4.27 mW and 1.98 mA there in low power (enable bench, on the macro). Over the seven corner crossings, run outside CI with ``signoff sim runs/crossings.toml enable`` on the blocks' views before the macro, they were 10.95 mW and 5.53 mA at ss, 85 C and 1.98 V with passives low (ss_085C_1v98_low), on the circuit before the low-power mode, and 5.09 mW with 2.57 mA there in low power. The crossings were not run on the macro. The specification bounds supply power at the typical corner only, where it is 7.08 mW in high gain and 3.41 mW in low power.

Modes
-----

======  ======  ======  =========  ==============================================================
en      bypass  lp      mode       what runs
======  ======  ======  =========  ==============================================================
low     any     any     off        nothing, the supply draws leakage only
high    high    any     bypass     the switch path from the gate to the tank
high    low     low     high gain  the bias, the core and the tank, with Rpar
high    low     high    low power  the same at 46% of the current, with Rpar stepped and C1 smaller
======  ======  ======  =========  ==============================================================

In bypass the decode in lna_bypass disables the bias, so vbias and the cascode gate fall to vss and both core devices turn off. The gate-side switch closes onto the gate node at 0 V, and the tank-side switch reaches the tank through a 3.2 pF MIM block. The signal then passes from rfin through the same Cblk, Lg and gate resistance as in high gain, through the two series switches into the tank, and out through the divider. A pfet_01v8 in series with Rpar opens in bypass, so the tank presents the resistance that Cblk and Lg match and less of the signal is lost in Rpar. In high gain the series switches are off and the shunt switch returns the path's middle node to rfgnd, so the tank's feedthrough to the gate goes to ground.

In low power the decode in lna_bypass raises lp_core, which lengthens Rset in lna_bias, so Iref and the bias block's own branches fall to 46% and the core follows at 34 times Iref. Each cascode drop, Rc in the core and its copy in the bias block's unit branch, gains a second resistor that a pfet_01v8 shorts in high gain, so the cascode gate stays about 0.36 V above vbias in both modes and every device keeps its margin over Vdsat (doc/notes/cascode_lift_switch.rst). Rpar then returns through a second, higher-resistance path, about 2.7 kOhm in all, which raises the tank from about 350 to about 550 ohm, and an nfet_01v8 on the out side takes a 7 x 7 um MIM out of C1, so C1 falls from 0.70 to about 0.56 pF. The smaller C1 steps the tap up for the raised tank and lifts the tank's resonance back into the band, which the Rpar step alone could not do at ss_085C_1v62 (doc/notes/low_power_output_match.rst). lp has no effect with en low or bypass high.

The figures below come from the same sign-off run, the release run that doc/release.rst names, and each is the figure of one of its rows, as the row tables of this sheet give it. S-parameters and NF are the worst over the band. IIP3 in high gain and in low power is the model's, and in bypass it comes from a cubic fitted to the level steps of the ``bypass_tone`` bench, the same fit that the model uses. The bypass compression is the tone gain at -10 dBm of available input below its value at -30 dBm, from that bench. The supply power rows apply at the typical corner only, and the table gives the power there alone. The high-gain compression at -10 dBm, NF and S22 in bypass, and the supply current in high gain and low power are bench figures that no row judges, and the project's record of the release run does not hold them, so the table does not give them.

.. list-table::
   :header-rows: 1

   * - mode and figure
     - tt_027C_1v80
     - ss_085C_1v62
     - ss_m20C_1v62
     - ff_m20C_1v98
     - ff_m20C_1v62
   * - high gain: S21 (dB)
     - 13.2
     - 12.3
     - 13.4
     - 13.8
     - 12.8
   * - high gain: NF (dB)
     - 1.62
     - 2.14
     - 1.40
     - 1.25
     - 1.39
   * - high gain: S11 (dB)
     - -14.4
     - -14.5
     - -14.0
     - -13.6
     - -15.1
   * - high gain: S22 (dB)
     - -19.7
     - -14.2
     - -17.7
     - -14.6
     - -16.9
   * - high gain: IIP3, model (dBm)
     - -2.2
     - -2.7
     - -2.5
     - -1.6
     - -3.1
   * - high gain: supply power (mW)
     - 7.08
     -
     -
     -
     -
   * - low power: S21 (dB)
     - 12.6
     - 10.9
     - 12.9
     - 13.5
     - 11.6
   * - low power: NF (dB)
     - 2.06
     - 2.84
     - 1.77
     - 1.51
     - 1.81
   * - low power: S11 (dB)
     - -14.1
     - -13.7
     - -14.6
     - -14.1
     - -13.5
   * - low power: S22 (dB)
     - -18.3
     - -12.4
     - -15.2
     - -12.1
     - -14.7
   * - low power: IIP3, model (dBm)
     - -4.5
     - -3.9
     - -4.5
     - -4.6
     - -4.9
   * - low power: supply power (mW)
     - 3.41
     -
     -
     -
     -
   * - bypass: S21 (dB)
     - -4.42
     - -5.15
     - -4.44
     - -3.91
     - -4.14
   * - bypass: S11 (dB)
     - -16.6
     - -14.4
     - -18.8
     - -19.2
     - -13.4
   * - bypass: IIP3 (dBm)
     - 14.8
     - 14.3
     - 15.5
     - 15.4
     - 16.5
   * - bypass: compression at -10 dBm (dB)
     - 0.011
     - 0.017
     - 0.012
     - 0.004
     - 0.009
   * - bypass: supply current (nA)
     - 16.1
     - 34.5
     - 0.5
     - 16.2
     - 6.5
   * - off: supply current, bypass low (nA)
     - 16.0
     - 34.4
     - 0.5
     - 16.2
     - 6.5
   * - off: supply current, bypass high (nA)
     - 17.7
     - 38.5
     - 0.5
     - 18.4
     - 7.2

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
     - -4.42
     - -5.15
     - -4.44
     - -3.91
     - -4.14
   * - bypass S11 over the band (dB)
     - at most -8
     - bypass, extracted
     - -16.6
     - -14.4
     - -18.8
     - -19.2
     - -13.4
   * - bypass compression at -10 dBm (dB)
     - at most 0.5
     - bypass, extracted, transient
     - 0.011
     - 0.017
     - 0.012
     - 0.004
     - 0.009
   * - bypass IIP3 at 2.44 GHz (dBm)
     - at least +5
     - bypass, extracted, transient
     - 14.8
     - 14.3
     - 15.5
     - 15.4
     - 16.5
   * - bypass K, 0.1 to 10 GHz
     - at least 1
     - bypass, extracted
     - 1.40
     - 1.53
     - 1.40
     - 1.29
     - 1.31
   * - supply current in bypass (nA)
     - at most 10000
     - extracted, transient
     - 16.1
     - 34.5
     - 0.5
     - 16.2
     - 6.5
   * - settling 1 us after bypass falls (%)
     - at most 2
     - extracted, transient
     - 0.0054
     - 0.0145
     - 0.0009
     - 0.0013
     - 0.0170
   * - supply current, en low, bypass high (nA)
     - at most 1000
     - extracted, transient
     - 17.74
     - 38.54
     - 0.51
     - 18.40
     - 7.18

Bypass S22 is -9.7 to -12.2 dB, because the divider was sized for the tank with the core on. The cubic fit in bypass leaves a residual of 0.0027 dB or less, against a cubic term of 0.055 to 0.088 dB at the strongest step (-5 dBm), so the fit sees the bypass path's own compression and not the transient's numerical floor. Adding the low-power return and the C1 switch cost bypass S21 0.2 to 0.3 dB, after the repair of doc/notes/low_power_return_load.rst, and bypass reads the same with lp high, within 0.015 dB (rows ``lp_bypass_s21`` and ``lp_bypass_s11``).

The low-power rows, the project's own, hold at every corner. Each is the high-gain row of the same name without the prefix, run with lp high through the board's deck parameter ``lp_pin``, under the same limit, except ``lp_power``. The mismatch rows and the two stretch rows run in high gain only.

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
     - low power, extracted, .noise
     - 2.06
     - 2.84
     - 1.77
     - 1.51
     - 1.81
   * - S21 over the band (dB)
     - at least 10
     - low power, extracted
     - 12.6
     - 10.9
     - 12.9
     - 13.5
     - 11.6
   * - S11 over the band (dB)
     - at most -8
     - low power, extracted
     - -14.1
     - -13.7
     - -14.6
     - -14.1
     - -13.5
   * - S12 over the band (dB)
     - at most -30
     - low power, extracted
     - -33.3
     - -33.8
     - -33.7
     - -33.0
     - -33.0
   * - S22 over the band (dB)
     - at most -10
     - low power, extracted
     - -18.3
     - -12.4
     - -15.2
     - -12.1
     - -14.7
   * - S12, vss wires at 2 nH (dB)
     - at most -30
     - low power, extracted
     - -31.3
     - -32.1
     - -31.6
     - -30.8
     - -31.2
   * - Rollett K, 0.1 to 10 GHz
     - above 1
     - low power, extracted
     - 2.37
     - 2.15
     - 2.18
     - 2.65
     - 2.64
   * - abs(Delta), 0.1 to 10 GHz
     - below 1
     - low power, extracted
     - 0.990
     - 0.990
     - 0.988
     - 0.989
     - 0.990
   * - K, vss wires at 2 nH
     - above 1
     - low power, extracted
     - 1.60
     - 1.55
     - 1.53
     - 1.67
     - 1.72
   * - K, vss and rfgnd wires at 2 nH
     - at least 1
     - low power, extracted
     - 1.52
     - 1.48
     - 1.45
     - 1.58
     - 1.62
   * - tone gain, -30 dBm at 2.44 GHz (dB)
     - at least 10
     - low power, extracted, transient
     - 12.7
     - 11.2
     - 13.0
     - 13.6
     - 11.9
   * - IIP3 at 2.44 GHz (dBm)
     - at least -12
     - model at the mode's bias
     - -4.5
     - -3.9
     - -4.5
     - -4.6
     - -4.9
   * - IIP3 fit, worst residual (dB)
     - at most 0.01
     - model
     - 0.0004
     - 0.0004
     - 0.0011
     - 0.0018
     - 0.0015
   * - IIP3 fit, cubic share over residual
     - at least 4
     - model
     - 172.4
     - 202.2
     - 68.6
     - 43.2
     - 49.3
   * - IIP3 sweep, gain change (dB)
     - at most 0.1
     - model
     - 0.060
     - 0.071
     - 0.067
     - 0.056
     - 0.047
   * - IIP3 sweep, top step under the compression (dB)
     - at least 10
     - model
     - 11.0
     - 11.0
     - 10.9
     - 10.8
     - 11.2
   * - model NF error over the band (dB)
     - at most 0.5
     - model against extracted
     - 0.100
     - 0.100
     - 0.100
     - 0.092
     - 0.077
   * - smallest margin over Vdsat (mV)
     - at least 100
     - low power, extracted, operating point
     - 251
     - 240
     - 208
     - 265
     - 239
   * - supply power (mW)
     - at most 3.6, typical only
     - low power, extracted, transient
     - 3.41
     -
     -
     -
     -
   * - settling 1 us after en (%)
     - at most 2
     - low power, extracted, transient
     - 0.017
     - 0.221
     - 0.003
     - 0.001
     - 0.177
   * - core current 10 us after en (mA)
     - at least 1
     - low power, extracted, transient
     - 1.74
     - 1.58
     - 1.75
     - 1.98
     - 1.34
   * - settling 1 us after power-up (%)
     - at most 2
     - low power, extracted, transient
     - 0.037
     - 0.039
     - 0.040
     - 0.042
     - 0.042
   * - core current 10 us after power-up (mA)
     - at least 1
     - low power, extracted, transient
     - 1.74
     - 1.58
     - 1.75
     - 1.98
     - 1.34
   * - supply current with en low (nA)
     - at most 1000
     - lp high, extracted, transient
     - 16.03
     - 34.37
     - 0.51
     - 16.24
     - 6.49
   * - settling 1 us after an lp edge (%)
     - at most 2
     - extracted, transient
     - 0.0030
     - 0.0239
     - 0.0002
     - 0.0002
     - 0.0176
   * - settling 1 us after bypass falls into low power (%)
     - at most 2
     - extracted, transient
     - 0.028
     - 0.254
     - 0.005
     - 0.003
     - 0.208
   * - supply current in bypass, lp high (nA)
     - at most 10000
     - extracted, transient
     - 16.1
     - 34.5
     - 0.5
     - 16.2
     - 6.5
   * - supply current, en low, bypass and lp high (nA)
     - at most 1000
     - extracted, transient
     - 17.74
     - 38.54
     - 0.51
     - 18.40
     - 7.18
   * - bypass S21, lp high (dB)
     - at least -6
     - bypass, extracted
     - -4.40
     - -5.13
     - -4.42
     - -3.89
     - -4.13
   * - bypass S11, lp high (dB)
     - at most -8
     - bypass, extracted
     - -16.6
     - -14.4
     - -18.8
     - -19.2
     - -13.4

The supply power in low power is 3.41 mW at tt_027C_1v80, 48% of high gain's 7.08 mW. NF at ss_085C_1v62 is 2.84 dB, 0.70 dB above high gain's, and S21 there 10.9 dB, 1.4 dB under it. The model's IIP3 in low power comes from a single-tone sweep placed at each corner from the mode's compression point. Two probe steps at -38 and -28 dBm give a cubic whose 1 dB compression point lies 9.64 dB under its intercept, and the sweep's top step is placed 11 dB under that point, 10.8 to 11.2 dB under it at the five corners (row ``lp_iip3_placement``), so the cubic is fitted to the weak-signal curve and not across the onset of compression (doc/notes/low_power_sweep_placement.rst). The fit's cubic share is 43 times its worst residual or more (row ``lp_iip3_cubic``, at least 4) on the macro, and 17.2 at ff_085C_1v98_low, a hot corner outside the five, on the blocks' views before it.

Compression points
~~~~~~~~~~~~~~~~~~

The input 1 dB compression point is the available input power at which the tone gain at 2.44 GHz first falls 1 dB under its value at -30 dBm. It comes from ``make level_sweep``, a record outside CI run on 2026-12-25 on the release tree, with the drawn lengths and the core's RC view: level steps from -30 dBm to -4 dBm in high gain and in low power and to +12 dBm in bypass, each from its own operating point, interpolated between the two steps around the point (doc/sweeps.rst). The gain plot in Plots draws every step and marks each point.

=====================  ============  ============  ============  ============  ============
figure                 tt_027C_1v80  ss_085C_1v62  ss_m20C_1v62  ff_m20C_1v98  ff_m20C_1v62
=====================  ============  ============  ============  ============  ============
high gain, P1dB (dBm)  -11.9         -12.3         -12.6         -11.5         -12.4
low power, P1dB (dBm)  -9.9          -9.0          -11.8         -11.1         -8.4
bypass, P1dB (dBm)     +4.0          +3.2          +3.9          +4.4          +4.9
=====================  ============  ============  ============  ============  ============

High gain compresses by 1 dB below the -10 dBm that an 802.11b receiver must take, so strong signals need the bypass mode. Low power compresses later than high gain at every corner, because its gain is lower and its tank swings less, but at ff_m20C_1v98 it comes within 0.4 dB of high gain. In bypass the path's channel sits at the gate's 0 V, and the switch junctions, whose bodies are on rfgnd, begin to conduct once the negative swing at the gate node nears 0.7 V, which sets the bypass point.

Mode changes
~~~~~~~~~~~~

The ``mode`` bench ramps the supply with en low and bypass high, raises en, and steps bypass low, high and low again. Leaving bypass is an enable of the bias: the core current is within 2% of its final value 0.32 to 0.51 us after bypass falls, and within 0.018% or better at 1 us (row: 2%). Entering bypass, the core current falls under 1% of its high-gain value 23 to 85 ns after bypass rises. The switch gates follow through 20 kOhm against about 60 fF, a time constant near 1.2 ns, so the path itself settles well within that time. The same bench with lp held high leaves bypass into low power, where half the current charges Cb and Ccas, so it takes 0.43 to 0.75 us (row ``lp_bypass_settle``: 0.26% or better at 1 us).

The ``lp_mode`` bench raises en with lp low, steps lp high and low again with 10 us holds, raises bypass, and then steps lp high once more while bypass is high. Its post step refuses a record in which the core comes on at that last edge, and there the core current stays under 1.1 uA. After either lp edge with bypass low, the core current is within 2% of its value 10 us later after 0.31 to 0.47 us, and within 0.025% or better at 1 us (row ``lp_mode_settle``: 2%).

======================================  ============  ============  ============  ============  ============
figure                                  tt_027C_1v80  ss_085C_1v62  ss_m20C_1v62  ff_m20C_1v98  ff_m20C_1v62
======================================  ============  ============  ============  ============  ============
leave bypass, within 2% (us)            0.41          0.51          0.37          0.32          0.49
enter bypass, core under 1% (ns)        50            85            23            24            82
leave bypass into low power (us)        0.57          0.75          0.54          0.43          0.73
enter bypass from low power (ns)        97            121           94            76            139
lp edge, within 2%, worse edge (us)     0.39          0.47          0.32          0.31          0.45
======================================  ============  ============  ============  ============  ============

Model
-----

The model joins noisy two-ports in scikit-rf: Cblk, Lg and the rfin pad, the gate resistance and the gate's shunt to ground (Rfeed, wiring and the open bypass path), the input device with Ls, the rfsrc pad and its own source capacitance as a degeneration, the cascode in common gate, the tank (Ld with its loss and Rpar) and the divider with the rfout pad. The board's values and the upper level's are read from ``benches/board.spice`` and ``cells/lna.spice``, and every passive sits at the corner's temperature. Rpar is read at the corner as a copy of its kit resistor in series with the bypass block's return switch, with 10 mV across both. The ``model`` bench simulates the extracted core, biased by lna_bias in the mode that the deck parameter ``lp_pin`` sets, as a five-port (gate, src, mid, tank, out) at 2.44 GHz and takes the device values from its short-circuit Y-parameters. lna_bypass sits on the gate and tank in that run with bypass low, so the shunts of those two ports carry the open path's loading. The drain-noise factor gamma comes from the short-circuit noise current of the mid and tank ports in ``.noise``. vddl and chip vss are AC ground in the model, and the bondwires on vss and rfgnd are left out, which is why its S11 reads 1.2 to 2.3 dB better than the transistors' in high gain and 0.9 to 1.3 dB better in low power. In low power the five-port run sees the C1 switch open, so the model's divider carries the smaller C1, and Rpar is read through the low-power return.

=========================  =============  =============  =============  =============  =============
value, model bench         tt_027C_1v80   ss_085C_1v62   ss_m20C_1v62   ff_m20C_1v98   ff_m20C_1v62
=========================  =============  =============  =============  =============  =============
gm of M1 (mS)              43.1           36.1           45.8           52.2           40.3
Cgs (fF)                   243            244            251            242            241
Cgd (fF)                   97.1           94.7           95.2           99.8           99.7
gds (mS)                   3.12           2.36           3.20           4.23           3.40
gamma of M1                1.83           1.90           1.85           1.76           1.67
gate shunt (kOhm)          9.27           10.3           7.94           8.15           10.1
Rpar with switch (ohm)     704            834            657            592            771
model NF, worst (dB)       1.63           2.15           1.40           1.24           1.40
model S21, worst (dB)      13.1           12.2           13.2           13.6           12.7
model S11, worst (dB)      -14.7          -14.6          -14.8          -14.1          -14.5
low power: gm of M1 (mS)   25.9           21.6           27.6           31.6           23.4
low power: gamma of M1     1.64           1.74           1.67           1.55           1.46
low power: Rpar (ohm)      2592           3079           2394           2172           2831
low power: model NF (dB)   2.10           2.90           1.81           1.54           1.86
low power: model S21 (dB)  12.4           10.9           12.6           13.1           11.5
=========================  =============  =============  =============  =============  =============

IIP3 comes from a single 2.44 GHz tone at -30, -25, -20 and -15 dBm available on the whole amplifier in high gain, and at -38 and -28 dBm and two steps placed from the mode's compression point in low power, each level from its own operating point, with the fundamental taken over the last 10 whole cycles of a 7 ns record. A cubic c1 E + c3 E^3 is fitted to the fundamental against the emf. The fundamental of a1 x + a3 x^3 carries (3/4) a3, so the intercept amplitude is the square root of c1 over c3. The fit sees compression at every corner. Outside CI, two-tone runs on the transistors read 0.1 to 0.6 dB below the model at the five corners and at ss_085C_1v98_low, the highest overdrive (``make two_tone``, doc/sweeps.rst). Those runs and the model values that they were compared with were made before lna_bias and lna_bypass were drawn and before M2 moved into its isolated well. The model's IIP3 now reads -3.1 to -1.6 dBm in high gain and -4.9 to -3.9 dBm in low power, on the macro's extraction. The model's NF lies within 0.08 to 0.12 dB of the transistors' in high gain, against 0.04 to 0.08 dB on the capacitance view of the blocks, because the wire resistance of the core that the RC view adds is not one of its two-port's elements. In low power a two-tone run at ff_m20C_1v62 on the extracted blocks reads -5.9 and -4.0 dBm at -30 and -25 dBm a tone, beside the model's -5.5 dBm, while at -20 dBm the IM3 products pass through a cancellation of the cubic terms (doc/sweeps.rst).

Two-port views
--------------

``make views`` writes one Touchstone file with noise parameters for each mode at each of the five corners, fifteen in all, into ``build/views/`` as ``lovage_lna_MODE_CORNER.s2p`` (MODE is high_gain, bypass or low_power). They are generated, not committed. Each runs ``benches/views.spice`` through ``signoff sim runs/views.toml views`` on the project's extraction of the macro, with the core's RC netlist in place of its part, and scikit-rf writes the file. The same target writes the assembly's LEF and its CDL netlist beside them (README, section Views).

What each view holds
   The S-parameters from 0.1 to 10 GHz on a 20 MHz grid (496 points, with 2.40, 2.44 and 2.48 GHz among them), in 50 ohm, and on the same points the noise parameters Fmin, the optimum source reflection (in 50 ohm) and Rn. The noise parameters are fitted to five ``.noise`` runs with the source resistor at 290 K, each from a source of another admittance; a view is refused where the fit misses any run by more than 0.05 dB, and the worst miss over the fifteen views of the run below was 0.0063 dB (doc/notes/views_noise_parameters.rst).

Reference planes
   Port 1 is the board's 50 ohm input connector and port 2 its 50 ohm output connector, where the mixer input sits. Everything between them is inside the view: Cblk (3.3 pF), Lg (8.2 nH, Q 30), Ls (1.2 nH, Q 15), the supply, vss and rfgnd bondwires of ``benches/board.spice``, the pads, and the chip. So the view is the amplifier as the board carries it, not the bare die, and it holds only for that board's parts and bondwires.

Bias
   vdd at the corner's supply, en high, and bypass low with lp low (high_gain), bypass high (bypass), or bypass low with lp high (low_power).

At 2.44 GHz the views read as below. ``tests/test_views.py`` reads the tt_027C_1v80 view of each mode back and compares its S21 and NF with the benches' at that corner (sparam and noise in high gain and, with ``lp_pin`` at 1, in low power, and bypass_sparam in bypass); the other corners were not compared.

==============  ========================  ========================  ========================
corner          high gain S21 / NF (dB)   low power S21 / NF (dB)   bypass S21 / NF (dB)
==============  ========================  ========================  ========================
tt_027C_1v80    13.36 / 1.61              12.71 / 2.04              -4.29 / 3.99
ss_085C_1v62    12.51 / 2.12              11.23 / 2.80              -4.95 / 5.20
ss_m20C_1v62    13.45 / 1.39              13.00 / 1.75              -4.35 / 3.51
ff_m20C_1v98    13.84 / 1.24              13.66 / 1.50              -3.87 / 2.99
ff_m20C_1v62    13.01 / 1.37              11.90 / 1.78              -3.98 / 3.28
==============  ========================  ========================  ========================

These come from ``make views`` on 2026-12-25 on the release's macro (13 min 57 s on two cores, the worst noise-fit miss 0.0063 dB), and are read at 2.44 GHz, so they are not the band's worst figures of the performance tables.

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
.. image:: plots/low_power.png
.. image:: plots/gain_steps.png
.. image:: layout_lna_core.png
.. image:: layout_lna_bias.png
.. image:: layout_lna_bypass.png

The layout plots of lna_core, lna_bias and lna_bypass are drawn by ``make plot`` from ``build/layout/``.

Design choices
--------------

Input device width
   The input device is sized by power-constrained noise optimization, with Qs = 1/(omega Cgs Rs) taken between 2 and 3. A larger Qs would need a larger gate coil with more loss. The hand equation W = 3/(2 omega L Cox Rs Qs) gives about 620 um at Qs of 2.5, but it leaves out the overlap capacitances and the Miller term of Cgd. With those counted, M1 is 272 um (136 fingers of 2 um at L = 0.15 um) and the whole gate, pad included, is near 0.57 pF, for an effective Qs of 2.3. The 2 um fingers keep the gate resistance near 3 ohm with the kit's one-end gate contacts. The core's RC extraction holds all of it, each finger's contact, poly head and half its channel poly, 4.0 ohm over the 136 fingers, about 0.9 ohm over the distributed value, so the upper level adds no estimate of its own.

Input match
   The textbook real part gm Ls/Cgs would be 50 ohm with Ls near 0.27 nH at the model's tt values. The rfin pad, the Miller part of Cgd and the gate's wiring shunt the gate outside that branch, so Ls and Lg come from the full gate admittance and Ls is 1.2 nH. Lg is one stock 0402 value (8.2 nH) at every corner. It was chosen again with the bypass path on the gate. 7.5 nH lowers NF by 0.05 dB at ss_085C_1v62 but leaves S11 near -11.2 dB, within 1.2 dB of the stretch row and the spread of a stock 0402 part, and 8.7 nH costs 0.07 dB of NF (doc/sweeps.rst).

Coils
   Lg is off chip, a 0402 inductor modelled with Q 30, because its loss adds straight to the noise figure and an on-chip coil is modelled here with Q 8. Ls is the rfsrc bondwire with Q 15. The drain coil Ld is on chip (5.3 nH, Q 8), since its loss sits after the gain of M1. 5.3 nH centres the tank on the core's RC view with the bypass path's off capacitance on it; the 5.6 nH chosen on the capacitance view left bypass S21 at -6.06 dB at ss_085C_1v62.

Divider
   C1 (0.70 pF, a 16.5 um and a 7 um MIM, the smaller one switched out in low power) and C2 (0.55 pF beside the 0.15 pF pad) match the tank to the 50 ohm mixer input with a tap ratio n = (1 + C2/C1)^2 near 4. Rpar across Ld, a 542 ohm res_high_po in series with the bypass block's return switch (163 to 206 ohm), about 700 ohm in all, lowers the loaded Q to about 1.5, so the match holds over the MIM corners and the band (S22 at most -12.5 dB, at ff_m20C_1v98, on the RC view), and R2 in series with C2 gives the output port loss near 5 GHz for K above 1 with 2 nH vss wires. R2 is a res_generic_po 22 um wide and 1.2 um long, whose contact heads give most of its 32 ohm (doc/notes/damping_resistor_heads.rst). S21 is kept near 14 dB rather than at its maximum, to keep the tank swing low for IIP3.

Bias
   A constant-gm beta multiplier sets gm through Rset, so the real part of the input match follows 1/Rset and not the process, and S11 stays within 0.9 dB over the corners. Its mirror feeds a replica stack (Mb under Mbc, 4 fingers each against 136, N = 34, each half's two fingers inside a diffusion of 46 so that they see M1's diffusion stress), which sets the gate of M1 through Rfeed (11.7 kOhm) and the cascode gate 0.36 V above vbias through Rc. M1 then runs at the Vds of Mb, and the core current is 34 times Iref at every supply. In low power Rset doubles and Iref falls to 46%, while Rc and the bias block's matching drop each gain a switched second resistor, so the cascode gate keeps its 0.36 V lift. The start-up pulls the mirror gates only while the bias sits at zero current, and its sense branch draws 2.2 uA or less in high gain and 3.1 uA or less in low power once the bias runs, at ff_m20C_1v98, from the power_up bench of the release run. A 2 pF MIM on the bias block's cascode gate holds gate_n near 0.24 V during a 1 us supply ramp, so the bias starts before the ramp ends in low power at -20 C with high passives, where it otherwise read 2.74% at 1 us (doc/notes/low_power_start_up_cold.rst).

Enable
   en low opens the mirror's sources, pulls the mirror gates to the rails and turns the start-up off. At the five sign-off corners the supply current is then 38.5 nA or less, whatever lp says, against 8.1 nA before the bias block was redrawn with wider fingers; the cause of the rise was not looked into. At fast process, 85 C and 1.98 V, inside the operating range but not a sign-off corner, the supply current with en low fails the 1 uA off-current row, from subthreshold leakage in the bypass block. After en rises the gate settles through Rfeed against Cblk and the gate capacitance, and the core current is within 0.0015% of its final value 1 us later in high gain and 0.23% in low power.

Bypass path
   The path is a T switch of nfet_01v8: 32 um series switches at each end and a 6 um shunt from the middle to rfgnd, with every gate fed through 20 kOhm of res_high_po so that it follows the signal. With the path open the pad already shows about 515 fF at ss_085C_1v62 (the pad, the off M1 and the wiring), which is what Cblk and Lg resonate, so the path must look resistive from the gate. Narrower switches match better but lose more in their on-resistance, and 32 um balances the two. Only the tank side has a dc block (3.2 pF), because a block on the gate side would be recharged through Rfeed at every return to high gain. Its bias resistor holds the block side at vdd in high gain, which reverse-biases the off switch's junction on the tank, and at 0 V in bypass. The shunt, the nfet bodies and the resistor bodies of the block return to rfgnd, since chip vss carries the tank's return current. Rpar opens in bypass, and without that bypass S21 falls to -6.3 dB at ss_085C_1v62. The off path costs 0.053 dB of high-gain NF at ss_085C_1v62. Both figures come from the bypass sweep on the blocks' schematics (doc/sweeps.rst).

Band
   The amplifier covers the 2.4 GHz band only. nfet_01v8 has too little gain in the higher WLAN bands for this topology, and nothing above 2.48 GHz was simulated except stability up to 10 GHz.

Application notes
-----------------

Cblk sets the gate's settling time after en rises. In high gain the enable bench meets the settling row at every corner with Cblk up to 8.2 pF (1.16% at ff_m20C_1v62), and 10 pF fails at ss_085C_1v62 and ff_m20C_1v62 (``make sweeps``, doc/sweeps.rst, recorded before lna_bias and lna_bypass were drawn). In low power 8.2 pF fails the settling row at ss_085C_1v62 and ff_m20C_1v62, so a board that uses low power keeps 3.3 pF. Lg was tuned with 3.3 pF, and a larger Cblk needs Lg retuned for S11, which was not run.

The vss and rfgnd bondwires must meet the package requirement above. The amplifier draws 3.93 mA from 1.8 V at tt in high gain (core 3.54 mA and bias) and 1.89 mA in low power (core 1.73 mA).

Select low power with lp while the link budget allows 2.9 dB of NF at the hot, slow corner and 10.9 dB of gain, for example while listening for Bluetooth Low Energy. A change of lp settles within 0.47 us and can be made with en high.

Drive bypass from the receiver's gain control. In high gain the tone gain falls by 0.48 dB at -15 dBm of input at tt (the model bench's level sweep) and by more than 1 dB at -10 dBm, since its 1 dB compression point lies between -12.6 and -11.5 dBm over the corners (Compression points, a record on the release tree before the macro), while bypass moves by under 0.02 dB up to -10 dBm. The gain step is about 18 dB, and NF in bypass is 3.0 to 5.3 dB. Leave a few dB of hysteresis between the levels that select and release bypass. A change of mode takes effect within 0.51 us, or 0.75 us when bypass falls into low power, and en low overrides bypass and lp.

Limits of this sheet
--------------------

The whole macro is drawn and every row is simulated on its extraction in all three modes, with every finger's drawn diffusion lengths and the core's wire resistance. The rest of the macro, the pads and the wiring between the blocks are extracted with capacitance only, so the routes' resistance and inductance are not simulated, except the coil's routes, which its model counts at 1 nH per mm. The drain coil is simulated from its own model, whose metal values are the kit's typical ones at every corner and whose substrate branches are scaled from the kit's coil model, and no view holds the coil's coupling to its neighbours. Rsub, the substrate between the rfgnd and vss domains, is an estimate of 200 ohm. The board's parts and bondwires are the lumped estimates of ``benches/board.spice``. The RC view of the core holds the whole gate resistance of M1 as Magic places it, about 0.9 ohm over the distributed value of one-end contacts, and the res_high_po resistors' heads may count twice, once in the kit's model and once in the extraction; neither was corrected. Of the records outside CI in doc/sweeps.rst, the ground-wire runs at 3 nH ran on the macro. The compression points, the crossings and cold corners of the low-power start-up and the hot corners of the low-power IIP3 fit ran on the blocks' views of the release before the macro, and the two-tone runs, the Cblk sweep, the mismatch record and the other sweeps predate that release. None of them was run on the macro. The macro has no ESD protection at its pins.
