Recorded sweeps
===============

These runs sit outside CI, and each make target below repeats one of them. The first section ran on the drawn macro. The next two sections and the compression points ran on 2026-12-25 on the release tree before the macro, and none of them was repeated on the macro. That tree's blocks were simulated from the project's extraction with every finger's drawn diffusion lengths and the core's wire resistance. Every other section predates that release. They were run with ``signoff sim`` on 2026-12-24 with the bypass path in place. The mismatch record (``make seeds``) ran with lna_core, lna_bias and lna_bypass all from their capacitance extraction, as did the rfgnd wire sweep and the level sweep, each on the commits that its section names. Every other run here was made before lna_bias and lna_bypass were drawn, on trees up to commit b78c616, where lna_core is simulated from its capacitance extraction and lna_bias and lna_bypass from their schematics; those runs were not repeated on the drawn blocks. The output match sweep needs the divider as a parameter and so runs the core's schematic, and the bypass sweep reads lna_bypass as a plain include, with its switch widths as parameters.

Ground wires on the macro
-------------------------

The stability and bypass_stability benches ran on the macro's extraction with both rfgnd wires and the six vss wires at 2 and 3 nH, in every mode at the five corners (``signoff sim signoff/lovage_lna.toml stability --at lgnd=2n,3n --at lvss=2n,3n --at lp_pin=0,1`` and ``bypass_stability --at lgnd=2n,3n --at lvss=2n,3n --at bypass_pin=1``, 2026-12-25, with the 262 um coil). The table gives the lowest K from 0.1 to 10 GHz with every ground wire at the inductance given.

============  ==============  ==============  ==============  ==============  ==============  ==============
corner        high gain 2 nH  high gain 3 nH  low power 2 nH  low power 3 nH  bypass 2 nH     bypass 3 nH
============  ==============  ==============  ==============  ==============  ==============  ==============
tt_027C_1v80  1.52            1.35            1.52            1.37            1.41            1.45
ss_085C_1v62  1.48            1.33            1.48            1.35            1.55            1.60
ss_m20C_1v62  1.46            1.31            1.45            1.32            1.42            1.47
ff_m20C_1v98  1.56            1.37            1.58            1.39            1.30            1.32
ff_m20C_1v62  1.62            1.41            1.62            1.43            1.31            1.34
============  ==============  ==============  ==============  ==============  ==============  ==============

On the blocks' views before the macro, with the wiring between the blocks estimated, K at 3 nH fell to 0.89 in high gain and 0.66 in low power at ff_m20C_1v98. On the macro it is 1.31 or more in every mode. Which drawn change removed the rfgnd loop (the rfgnd domain under the isolation layer, the drawn rfin shield and pads, or the coil's model in place of the ideal Ld) was not isolated. The rest of ``make sweeps`` (the supply, vss coupling, Rsub from 30 ohm to open and Cblk loops) was not run on the macro.

Drain coil on the RC view
-------------------------

With the core's wire resistance and every finger's drawn diffusion lengths in the simulated view (``make netlists``), the drain coil was chosen again at ss_085C_1v62, the corner with the least margin on low-power and bypass S21, in scratch copies of the tree with Ld set in ``cells/lna.spice`` and Rld scaled with it for a Q of 8 (``signoff sim`` of sparam and bypass_sparam, 2026-12-25, on the release's blocks with Ld as given).

========  ==================  ==================  ==================
Ld (nH)   S21 / S22 (dB)      low power S21 /     bypass S21 /
                              S22 (dB)            S11 (dB)
========  ==================  ==================  ==================
5.30      11.91 / -15.1       10.40 / -14.1       -5.82 / -10.0
5.45      11.83 / -13.2       10.26 / -12.1       -5.94 / -9.5
5.60      11.72 / -11.8       10.09 / -10.5       -6.06 / -9.1
5.75      11.61 / -10.7       9.90 / -9.3         not run
========  ==================  ==================  ==================

5.3 nH was taken. At the five corners it gives worst high-gain S22 of -12.5 dB and low-power S22 of -11.0 dB, both at ff_m20C_1v98, where 5.45 nH gives -13.6 and -13.2 dB, and bypass S11 of -9.8 dB at ff_m20C_1v62 against -9.2 dB. Widening the bypass block's series switches from 32 to 38 um instead moved bypass S21 at ss_085C_1v62 by 0.01 dB and took low-power S21 there to 9.999 dB, so that change was not kept.

Low-power start-up and IIP3 fit
-------------------------------

The power_up bench in low power on the release tree (commit 22c20dc) at the seven crossings and at four cold corners outside the project's five (``signoff sim runs/crossings.toml power_up --at lp_pin=1``, and a scratch configuration with the cold corners), against the row ``lp_startup`` of 2%:

==================  ==========================  =========
corner              settling 1 us after (%)     core (mA)
==================  ==========================  =========
ff_085C_1v62_low    0.032                       2.30
ff_085C_1v62_high   0.033                       1.73
ss_085C_1v98_low    0.033                       2.29
fs_085C_1v62_low    0.034                       2.27
fs_085C_1v62_high   0.034                       1.70
sf_085C_1v62_low    0.032                       2.15
sf_085C_1v62_high   0.033                       1.60
ss_m20C_1v62_high   0.079                       1.29
ss_m20C_1v98_low    0.043                       1.92
ss_m20C_1v98_high   0.046                       1.42
ff_m20C_1v98_high   0.045                       1.47
==================  ==========================  =========

Without the 2 pF hold on the bias block's cascode gate, ss_m20C_1v62_high read 2.74% (doc/notes/low_power_start_up_cold.rst).

The model bench in low power at two hot corners outside the project's five (a scratch configuration), with the sweep placed from the mode's compression point (rows ``lp_iip3_cubic``, at least 4, and ``lp_iip3_placement``, at least 10 dB):

==================  ==========  =================  ====================
corner              IIP3 (dBm)  cubic / residual   top step under the
                                                   compression (dB)
==================  ==========  =================  ====================
ff_085C_1v98_low    -3.15       17.2               10.4
ss_085C_1v98_high   -4.61       44.6               10.8
==================  ==========  =================  ====================

Both ran on the release tree (commit 22c20dc).

Bypass path
-----------

``make bypass_sweep`` makes the bypass block's switch widths and the drain coil parameters in a scratch copy of the tree, and runs both modes at three corners. The first table gives high-gain NF at ss_085C_1v62 and tt_027C_1v80 on the tree before the path (commit 1b82867, Ld 6 nH, Rpar of 700 ohm to vddl) and with the path as built.

==============================  ================  ================
tree                            NF, ss_085C_1v62  NF, tt_027C_1v80
==============================  ================  ================
before the path                 2.119 dB          1.607 dB
with the path, Lg 8.2 nH        2.172 dB          1.647 dB
==============================  ================  ================

The path costs 0.053 dB at ss_085C_1v62, against a budget of 0.1 dB.

The series switches set the trade between the bypass match and the loss in their on-resistance. Each cell gives bypass S21 and S11 (dB) and high-gain NF (dB), with the Rpar switch at 20 um and Ld at 5.6 nH.

=========  ========================  ========================  ========================
series     tt_027C_1v80              ss_085C_1v62              ff_m20C_1v98
(um)       S21 / S11 / NF            S21 / S11 / NF            S21 / S11 / NF
=========  ========================  ========================  ========================
16         -4.79 / -18.0 / 1.627     -5.79 / -16.3 / 2.143     -4.24 / -23.5 / 1.255
24         -4.43 / -14.6 / 1.637     -5.27 / -12.9 / 2.158     -3.80 / -18.1 / 1.261
32         -4.32 / -12.5 / 1.647     -5.11 / -10.9 / 2.172     -3.75 / -15.7 / 1.268
40         -4.33 / -11.0 / 1.658     -5.10 / -9.4 / 2.188      -3.76 / -13.9 / 1.275
60         -4.58 / -8.5 / 1.686      -5.37 / -7.2 / 2.229      -3.96 / -10.9 / 1.293
=========  ========================  ========================  ========================

The design takes 32 um. Above it the gate capacitance costs more match than the lower on-resistance gains, and at 24 um bypass S21 at ss_085C_1v62 is 0.16 dB lower.

The Rpar return switch opens Rpar in bypass. The resistor stays at 542 ohm in this sweep, so the high-gain columns show the branch changing with the switch's on-resistance, and 400 um stands in for no switch at all. Each cell gives bypass S21 and S11, then high-gain S21 and S22 (dB).

=========  ===============================  ===============================
switch     tt_027C_1v80                     ss_085C_1v62
(um)       bypass S21 / S11, S21 / S22      bypass S21 / S11, S21 / S22
=========  ===============================  ===============================
5          -4.27 / -12.7, 14.7 / -17.1      -5.04 / -11.0, 13.6 / -11.5
10         -4.29 / -12.7, 14.2 / -21.1      -5.06 / -11.0, 13.2 / -13.1
20         -4.32 / -12.5, 13.8 / -24.6      -5.11 / -10.9, 12.9 / -14.6
40         -4.40 / -12.2, 13.5 / -24.9      -5.22 / -10.7, 12.7 / -15.6
400        -5.70 / -10.8, 13.2 / -22.0      -6.31 / -10.3, 12.4 / -16.6
=========  ===============================  ===============================

Without the switch, bypass S21 at ss_085C_1v62 misses the -6 dB row. A wider switch loads the tank through its off capacitance in bypass, and a narrower one adds more of its own on-resistance, which varies over the corners, to Rpar. 20 um keeps that part between 163 and 206 ohm.

The drain coil and Lg were chosen again with the path in place. Each row gives high-gain NF, S11 and S22, then bypass S21 and S11 (dB).

============  =====  =====  ==========  ==========  ==========  ==========  ==========
corner        Ld     Lg     NF          S11         S22         bypass S21  bypass S11
============  =====  =====  ==========  ==========  ==========  ==========  ==========
tt_027C_1v80  5.6n   7.5n   1.602       -11.4       -24.9       -4.12       -16.7
tt_027C_1v80  5.6n   8.2n   1.647       -14.7       -24.6       -4.32       -12.5
tt_027C_1v80  5.6n   8.7n   1.710       -15.4       -24.6       -4.53       -10.3
tt_027C_1v80  6n     8.2n   1.648       -14.8       -15.3       -4.54       -10.8
ss_085C_1v62  5.6n   7.5n   2.126       -11.2       -14.6       -4.86       -14.2
ss_085C_1v62  5.6n   8.2n   2.172       -14.1       -14.6       -5.11       -10.9
ss_085C_1v62  5.6n   8.7n   2.246       -14.2       -14.6       -5.35       -9.0
ss_085C_1v62  6n     8.2n   2.175       -14.2       -11.2       -5.39       -9.8
ff_m20C_1v98  5.6n   7.5n   1.225       -11.2       -13.8       -3.63       -23.3
ff_m20C_1v98  5.6n   8.2n   1.268       -14.6       -13.9       -3.75       -15.7
ff_m20C_1v98  5.6n   8.7n   1.321       -16.2       -13.8       -3.91       -12.5
ff_m20C_1v98  6n     8.2n   1.267       -14.9       -18.0       -3.90       -13.1
============  =====  =====  ==========  ==========  ==========  ==========  ==========

Ld of 5.6 nH brings high-gain S22 at ss_085C_1v62 back from -11.2 to -14.6 dB, and helps bypass too (doc/notes/bypass_tank_detuning.rst). Lg of 7.5 nH lowers high-gain NF by 0.05 dB and improves the bypass match, but leaves high-gain S11 near -11.2 dB, within 1.2 dB of the stretch row and the spread of a stock 0402 part, so Lg stays 8.2 nH. The script prints every combination, and the table leaves out Ld of 6 nH with Lg of 7.5 and 8.7 nH.

Mirror ratio against supply
---------------------------

``make sweeps`` runs the enable bench at each corner and supply. It prints the core current and Iref 10 us after en rises. Iref is read through nets, as the drop from the ibias net to vbias across the core's Rc over a copy of Rc in the bench. The ratio I(M1)/(N Iref) with N = 34 stays between 0.94 and 0.99, because M1 runs at the Vds of the replica device Mb. Iref moves by -3.4% and +3.2% between 1.62 and 1.98 V at tt.

============  ========  ==========  =========  ===============
corner        vdd (V)   Iref (uA)   core (mA)  I(M1)/(34 Iref)
============  ========  ==========  =========  ===============
tt_027C_1v80  1.62      108.1       3.510      0.955
tt_027C_1v80  1.80      111.9       3.646      0.958
tt_027C_1v80  1.98      115.5       3.775      0.961
ss_085C_1v62  1.62      103.2       3.353      0.956
ss_085C_1v62  1.80      106.7       3.475      0.958
ss_085C_1v62  1.98      109.9       3.588      0.960
ss_m20C_1v62  1.62      120.6       3.851      0.939
ss_m20C_1v62  1.80      125.4       4.013      0.941
ss_m20C_1v62  1.98      130.0       4.167      0.943
ff_m20C_1v98  1.62      116.8       3.790      0.954
ff_m20C_1v98  1.80      121.1       3.947      0.958
ff_m20C_1v98  1.98      125.3       4.099      0.962
ff_m20C_1v62  1.62      82.9        2.751      0.976
ff_m20C_1v62  1.80      86.2        2.873      0.980
ff_m20C_1v62  1.98      89.3        2.991      0.985
============  ========  ==========  =========  ===============

Chip ground bondwires
---------------------

The board returns chip vss to package ground through six bondwires in parallel. Each has the inductance ``lvss``, and neighbouring wires couple by ``kvss`` (wires further apart by ``kvss`` over their distance). Every sign-off run uses 1 nH and 0.2, and the rows ``s12_package`` and ``k_package`` repeat S12 and K with 2 nH. ``make sweeps`` runs the sparam and stability benches at ff_m20C_1v98, where S12 is the worst, over a grid of both. K and S12 hold with margin up to 3 nH and a coupling of 0.3.

=========  =========  ===========  ===========  ================  =============  =============
lvss (nH)  K, kvss 0  K, kvss 0.2  K, kvss 0.3  S12 (dB), kvss 0  S12 (dB), 0.2  S12 (dB), 0.3
=========  =========  ===========  ===========  ================  =============  =============
1          4.12       2.08         1.81         -39.0             -37.9          -37.5
1.4        2.34       1.63         1.52         -37.8             -36.6          -36.2
2          1.72       1.43         1.37         -36.5             -35.3          -34.9
2.5        1.55       1.36         1.32         -35.7             -34.5          -34.2
3          1.46       1.33         1.30         -35.0             -34.0          -33.7
=========  =========  ===========  ===========  ================  =============  =============

The same target runs the stability bench at every corner with each of the two rfgnd wires from 1 to 3 nH, with the vss wires at 1 and 2 nH. The table gives K at ss_m20C_1v62 and ff_m20C_1v98, with all three blocks extracted, before the M2 row was moved into its isolated well (commit d4f7dfd) and after it (commit c6fed5d). Before, K fell under 1 between 1 and 1.5 nH at ss_m20C_1v62, and under 0.1 at 3 nH. After, K is 1.11 or more at 3 nH on every wire, and at 2.5 nH or less it is set by the 10 GHz end of the range rather than by the input ground (doc/notes/rfgnd_wire_margin.rst). Only this loop of ``make sweeps`` was run for the record, as ``signoff sim signoff/lovage_lna.toml stability --corner ss_m20C_1v62,ff_m20C_1v98 --at lgnd=1n,1.5n,2n,2.5n,3n --at lvss=1n,2n`` on each tree; its other corners and the target's other loops were not rerun on the drawn blocks.

============  =========  ================  ================  ===============  ===============
corner        lgnd (nH)  before, vss 1 nH  before, vss 2 nH  after, vss 1 nH  after, vss 2 nH
============  =========  ================  ================  ===============  ===============
ss_m20C_1v62  1          1.98              1.40              1.67             1.33
ss_m20C_1v62  1.5        0.94              0.90              1.68             1.30
ss_m20C_1v62  2          0.36              0.34              1.69             1.29
ss_m20C_1v62  2.5        0.08              0.07              1.69             1.29
ss_m20C_1v62  3          -0.07             -0.07             1.26             1.14
ff_m20C_1v98  1          2.00              1.41              1.75             1.36
ff_m20C_1v98  1.5        1.23              1.18              1.77             1.33
ff_m20C_1v98  2          0.57              0.54              1.78             1.32
ff_m20C_1v98  2.5        0.25              0.24              1.65             1.32
ff_m20C_1v98  3          0.08              0.07              1.23             1.11
============  =========  ================  ================  ===============  ===============

Substrate estimate
------------------

The core's substrate ring is tied to rfgnd, and lna.spice joins rfgnd to vss through Rsub, an estimate of the substrate between the core and the vss taps of the rest of the chip. ``make sweeps`` runs the sparam and stability benches at every corner with Rsub from 30 to 1000 ohm. The worst over the five corners is given, with the vss wires at 1 nH and at 2 nH.

===========  ===============  ===============  =======  =========
Rsub (ohm)   S12, 1 nH (dB)   S12, 2 nH (dB)   K, 1 nH  K, 2 nH
===========  ===============  ===============  =======  =========
30           -34.4            -31.9            2.39     1.59
100          -37.4            -34.9            2.23     1.47
200          -37.9            -35.3            2.06     1.41
1000         -38.1            -35.4            1.88     1.35
===========  ===============  ===============  =======  =========

Output match
------------

``make output_sweep`` copies the tree to a scratch folder, lifts C1, C2, R2 and the whole Rpar branch into the upper level as parameters, and runs the core's schematic with the board and drain coil of today (Lg 8.2 nH, set for the extracted core, and Ld 5.6 nH, set with the bypass path on the tank). S11 reads -8.6 to -9.0 dB at every point here, against -14 dB or better on the extracted core, for which Lg was set. Each point pairs a tank loading with the divider that the lumped model of doc/notes/output_match.rst matches to it, and the first point is the divider of the first cut. The two-tone IIP3 is taken at -30 dBm a tone.

========================  =========  =========  =========  =========  =========  ========  =========  ==============  ==============
C1, C2 (um), Rpar         corner     S21 (dB)   S22 (dB)   S12 (dB)   S12, 2 nH  K         K, 2 nH    NF (dB)         IIP3 (dBm)
========================  =========  =========  =========  =========  =========  ========  =========  ==============  ==============
25, 19, none              ff -20 C   16.1       -7.1       -42.3      -39.6      3.67      1.82       1.11            -3.5 (ff, 1.62)
25, 19, none              ss 85 C    13.1       -7.2       -51.1      -48.2      4.46      2.06       1.88            -2.6
19.5, 23.5, none          ff -20 C   16.5       -7.4       -40.0      -36.9      3.30      1.81       1.10            -4.1 (ff, 1.62)
19.5, 23.5, none          ss 85 C    14.4       -14.8      -48.4      -44.3      4.08      2.04       1.86            -3.0
19.2, 17, 1000 ohm        ff -20 C   15.2       -9.8       -41.0      -37.8      3.80      1.82       1.13            -3.8 (ff, 1.62)
19.2, 17, 1000 ohm        ss 85 C    13.9       -16.8      -48.8      -44.4      4.56      2.05       1.88            -2.8
19, 13.3, 700 ohm         ff -20 C   14.8       -10.8      -41.4      -38.2      3.61      1.88       1.14            -3.8 (ff, 1.62)
19, 13.3, 700 ohm         ss 85 C    13.7       -16.6      -48.9      -44.4      5.22      2.10       1.90            -2.8
18.4, 3, 500 ohm          ff -20 C   14.2       -11.6      -42.0      -38.7      2.06      1.99       1.15            -3.6 (ff, 1.62)
18.4, 3, 500 ohm          ss 85 C    13.2       -16.0      -49.3      -44.6      2.40      2.34       1.91            -2.9
========================  =========  =========  =========  =========  =========  ========  =========  ==============  ==============

In this table "ff -20 C" is ff_m20C_1v98 for every column but IIP3, which is taken at ff_m20C_1v62, and "ss 85 C" is ss_085C_1v62. IIP3 moves by at most 0.6 dB across the points, so the tank swing does not set it at these gains. The points were chosen for the 6 nH coil of the first sweep, and with 5.6 nH and the bypass path on the tank the unloaded match (19.5, 23.5) reads S22 of only -7.4 dB at ff_m20C_1v98 and the loaded points -9.8 to -11.6 dB there. The design takes Rpar of about 700 ohm, and its divider was resized on the extracted core (C1 18.5 um, C2 16.5 um), where S22 is -13.9 dB at worst with the bypass path in place.

Compression points
------------------

``make level_sweep`` runs ``benches/level_sweep.spice`` through ``signoff sim runs/level_sweep.toml level_sweep`` at the five corners on the three extracted blocks. A 2.44 GHz tone steps from -30 dBm of available input to -4 dBm in high gain and in low power and to +12 dBm in bypass, each level from its own operating point, and the post step takes the fundamental over the last eight cycles of a 6.5 ns record. The input 1 dB compression point is where the transducer gain first falls 1 dB under its value at -30 dBm, interpolated linearly between the two levels around it. The run of 2026-12-25 on the release tree (commit 0dbddc2), with the drawn lengths and the core's RC view, took about 27 minutes on two cores while CI shared the machine.

============  ==============  ==========  ==============  ==========  ===========  ==========
corner        high gain (dB)  P1dB (dBm)  low power (dB)  P1dB (dBm)  bypass (dB)  P1dB (dBm)
============  ==============  ==========  ==============  ==========  ===========  ==========
tt_027C_1v80  12.96           -11.9       12.10           -9.9        -4.88        +4.0
ss_085C_1v62  12.10           -12.3       10.67           -9.0        -5.56        +3.2
ss_m20C_1v62  13.05           -12.6       12.35           -11.8       -4.97        +3.9
ff_m20C_1v98  13.42           -11.5       12.98           -11.1       -4.39        +4.4
ff_m20C_1v62  12.58           -12.4       11.27           -8.4        -4.58        +4.9
============  ==============  ==========  ==============  ==========  ===========  ==========

The gains are those at -30 dBm. High gain compresses by 1 dB between -12.6 and -11.5 dBm, so at the -10 dBm that an 802.11b receiver must take, the bypass mode is the one to use. Low power compresses between -11.8 and -8.4 dBm. The model's low-power IIP3 sweep places its top step from the cubic of two probe steps (row ``lp_iip3_placement``). In bypass the path's channel sits at the gate's 0 V, and the junctions of the switches, whose bodies are on rfgnd, start to conduct once the negative swing at the gate node nears 0.7 V, which sets the point between +3.2 and +4.9 dBm. The run of 2026-12-24 on commit ee7b36c, before the drawn lengths and the RC view, read -12.1 to -11.0 dBm in high gain, -11.5 to -7.8 dBm in low power and +3.4 to +5.1 dBm in bypass. Before the low-power mode (commit c6fed5d) the points were -12.0 to -10.9 dBm in high gain and +3.7 to +5.5 dBm in bypass. ``doc/plots/gain_steps.png`` draws the three modes from this run.

Two-tone intermodulation
------------------------

``make two_tone`` runs two tones at 2.40 and 2.44 GHz, each at -30, -25 and -20 dBm available, and takes IM3 at 2.36 and 2.48 GHz over 25 ns, which holds whole cycles of all four. At each level, IIP3 is the tone power plus half the distance from the fundamental to the worse IM3 product. The slope-1 line of the fundamentals and the slope-3 line of IM3 are fitted through the three levels, and their crossing gives the IIP3 from lines. The IM3 slope is a free straight-line fit of IM3 output power against input power. The same target runs the model bench at each corner, and its IIP3 (the cubic fit to the single-tone sweep) stands in the last column.

=================  =======================  =====================  =========  ==============  ==============
corner             IM3 at -30/-25/-20 dBm   IIP3 at each level     IM3 slope  IIP3, lines     IIP3, model
                   (dBc)                    (dBm)                             (dBm)           (dBm)
=================  =======================  =====================  =========  ==============  ==============
tt_027C_1v80       -55.1 / -44.9 / -34.6    -2.5 / -2.5 / -2.7     3.01       -2.6            -2.3
ss_085C_1v62       -53.5 / -43.6 / -33.7    -3.2 / -3.2 / -3.2     2.94       -3.2            -2.9
ss_m20C_1v62       -55.3 / -44.7 / -33.4    -2.4 / -2.7 / -3.3     3.15       -2.8            -2.6
ff_m20C_1v98       -56.7 / -46.6 / -35.9    -1.6 / -1.7 / -2.0     3.05       -1.8            -1.6
ff_m20C_1v62       -51.6 / -42.1 / -33.6    -4.2 / -4.0 / -3.2     2.76       -3.8            -3.2
ss_085C_1v98_low   -59.1 / -48.5 / -37.5    -0.5 / -0.7 / -1.2     3.13       -0.8            -0.7
=================  =======================  =====================  =========  ==============  ==============

Every run is on the transistors, with the extracted core and the bypass path open. The model reads 0.1 to 0.6 dB above the two-tone lines, and is highest against them at ff_m20C_1v62, the lowest overdrive, where the IM3 slope is also furthest from 3 (2.76). All six corners clear the IIP3 row of -12 dBm by more than 8 dB on both methods. These six runs predate the drawn bias and bypass blocks and were not repeated.

In low power the same two tones ran at ff_m20C_1v62, the lowest overdrive, on the circuit of commit ee7b36c with all three blocks extracted (``signoff sim runs/two_tone.toml two_tone --corner ff_m20C_1v62 --at lp_pin=1 --at tone_volts=20m,35.57m,63.25m``, 5 min 22 s). ``runs/two_tone_record.py`` now holds this run, but the whole record was not run again.

=================  =======================  =====================  =========  ==============  ==============
corner and mode    IM3 at -30/-25/-20 dBm   IIP3 at each level     IM3 slope  IIP3, lines     IIP3, model
                   (dBc)                    (dBm)                             (dBm)           (dBm)
=================  =======================  =====================  =========  ==============  ==============
ff_m20C_1v62, lp   -48.2 / -41.9 / -46.8    -5.9 / -4.0 / +3.4     1.13       -2.2            -5.5
=================  =======================  =====================  =========  ==============  ==============

IM3 falls again from -25 to -20 dBm a tone: M1 at about 5 uA/um sits off its g3 null, and the cubic term that grows at the higher levels cancels the weak-signal one there, so the three-level lines (slope 1.13) do not describe the weak-signal intercept. Through the two lower levels alone the lines give -5.0 dBm with a slope of 2.24, and the per-level values -5.9 and -4.0 dBm bracket the model's -5.5 dBm, which comes from steps of -43 to -28 dBm, under this region. The low-power row (-12 dBm) is cleared by 6 dB or more on every reading but the cancelling level's.

Settling against Cblk
---------------------

The gate settles through Rfeed against Cblk after en rises, so a larger dc block slows the enable. ``make sweeps`` runs the enable bench with Cblk from 3.3 to 22 pF at the five corners, in high gain only, since the board's ``lp_pin`` stays at its default of 0. The table gives the settling error 1 us after the edge (the row ``settle`` allows 2%).

==========  ============  ============  ============  ============  ============
Cblk (pF)   tt_027C_1v80  ss_085C_1v62  ss_m20C_1v62  ff_m20C_1v98  ff_m20C_1v62
==========  ============  ============  ============  ============  ============
3.3         0.0003        0.0013        0.0001        0.0001        0.0013
4.7         0.0017        0.013         0.0002        0.0002        0.016
5.6         0.0093        0.059         0.0009        0.0009        0.072
6.8         0.058         0.27          0.0081        0.0083        0.33
8.2         0.27          0.93          0.053         0.054         1.2
10          1.1           2.9           0.28          0.29          3.6
22          33            47            20            20            56
==========  ============  ============  ============  ============  ============

In high gain the largest stock value that meets the row at every corner is 8.2 pF, and 10 pF fails at ss_085C_1v62 and ff_m20C_1v62. Lg was tuned with 3.3 pF, so a larger Cblk needs Lg retuned for S11, and that retuning was not run.

Corner crossings
----------------

Every bench also ran once at seven crossings that the specification's ranges allow beyond the five sign-off corners (``make crossings``, ``runs/crossings.toml``): ff at 85 C and 1.62 V with passives low and high, ss at 85 C and 1.98 V with passives low, which gives the highest overdrive and current, and the mixed-process fs and sf at 85 C and 1.62 V with passives low and high. The amplifier works in both modes at all seven, and every figure meets its row there, the model's included. The fs crossings first missed the headroom row in the bias mirror, on the schematic (doc/notes/mirror_mixed_corner.rst). The bypass block's decode and switches leak at ff and 85 C, which lifts the off current there from 50 nA before the path to 143 nA, a seventh of its row. The highest supply power is 11.04 mW, with 5.58 mA, at ss_085C_1v98_low. The core current at the fs crossings is within 0.01 mA of its value before the path, so the gate-side switch's leakage through Rfeed does not move the gate measurably.

.. list-table::
   :header-rows: 1

   * - figure
     - ff_085C_1v62_low
     - ff_085C_1v62_high
     - ss_085C_1v98_low
     - fs_085C_1v62_low
     - fs_085C_1v62_high
     - sf_085C_1v62_low
     - sf_085C_1v62_high
   * - NF max (dB)
     - 1.80
     - 1.96
     - 1.92
     - 1.89
     - 2.07
     - 1.88
     - 2.07
   * - S21 min (dB)
     - 14.0
     - 13.1
     - 14.1
     - 14.0
     - 13.0
     - 13.9
     - 13.0
   * - S11 max (dB)
     - -15.8
     - -15.5
     - -13.9
     - -14.4
     - -14.4
     - -15.3
     - -14.9
   * - S12 max (dB)
     - -36.9
     - -38.1
     - -41.2
     - -40.7
     - -42.1
     - -37.7
     - -38.8
   * - S22 max (dB)
     - -15.2
     - -18.0
     - -17.1
     - -19.5
     - -14.1
     - -14.6
     - -18.4
   * - S12, 2 nH vss (dB)
     - -34.7
     - -36.0
     - -38.3
     - -37.8
     - -39.5
     - -35.4
     - -36.6
   * - K min
     - 2.12
     - 2.47
     - 2.07
     - 2.08
     - 2.41
     - 2.14
     - 2.49
   * - K, 2 nH vss
     - 1.44
     - 1.58
     - 1.41
     - 1.41
     - 1.54
     - 1.45
     - 1.59
   * - tone gain (dB)
     - 14.0
     - 13.3
     - 14.1
     - 14.1
     - 13.2
     - 13.9
     - 13.2
   * - core (mA)
     - 4.73
     - 3.47
     - 5.02
     - 4.82
     - 3.52
     - 4.51
     - 3.25
   * - Iref (uA)
     - 146.6
     - 105.2
     - 156.9
     - 151.0
     - 108.3
     - 140.1
     - 99.1
   * - power (mW)
     - 8.50
     - 6.20
     - 11.04
     - 8.67
     - 6.31
     - 8.10
     - 5.82
   * - supply (mA)
     - 5.25
     - 3.83
     - 5.58
     - 5.35
     - 3.89
     - 5.00
     - 3.59
   * - off (nA)
     - 143.4
     - 143.4
     - 6.8
     - 69.6
     - 69.6
     - 8.3
     - 8.2
   * - settle after en (%)
     - 0.0001
     - 0.0013
     - 0.0001
     - 0.0001
     - 0.0012
     - 0.0001
     - 0.0013
   * - settle after power-up (%)
     - 0.036
     - 0.032
     - 0.029
     - 0.054
     - 0.038
     - 0.031
     - 0.040
   * - start-up current (uA)
     - 0.014
     - 0.021
     - 0.207
     - 0.009
     - 0.014
     - 0.007
     - 0.010
   * - margin (mV)
     - 216
     - 264
     - 244
     - 130
     - 202
     - 231
     - 224
   * - model IIP3 (dBm)
     - -0.5
     - -1.6
     - -0.7
     - -1.2
     - -2.3
     - -1.2
     - -2.3
   * - model NF error (dB)
     - 0.057
     - 0.060
     - 0.059
     - 0.066
     - 0.070
     - 0.057
     - 0.059
   * - bypass S21 min (dB)
     - -4.28
     - -4.65
     - -4.48
     - -4.74
     - -5.18
     - -4.19
     - -4.52
   * - bypass S11 max (dB)
     - -16.3
     - -12.1
     - -13.7
     - -12.5
     - -10.1
     - -18.2
     - -12.9
   * - bypass compression at -10 dBm (dB)
     - 0.013
     - 0.014
     - 0.012
     - 0.015
     - 0.016
     - 0.012
     - 0.014
   * - bypass IIP3 (dBm)
     - 13.0
     - 14.1
     - 14.1
     - 13.8
     - 14.9
     - 12.9
     - 13.9
   * - high-gain compression at -10 dBm (dB)
     - 1.19
     - 1.05
     - 1.17
     - 1.39
     - 1.26
     - 1.38
     - 1.33
   * - supply in bypass (nA)
     - 236.3
     - 236.3
     - 10.1
     - 113.1
     - 113.1
     - 11.8
     - 11.7
   * - off, bypass high (nA)
     - 188.9
     - 188.9
     - 8.4
     - 91.0
     - 91.0
     - 9.3
     - 9.3
   * - settle after bypass falls (%)
     - 0.0008
     - 0.0132
     - 0.0007
     - 0.0007
     - 0.0118
     - 0.0008
     - 0.0130

In low power, on the circuit of commit ee7b36c, only the enable and headroom benches ran at the seven crossings (``signoff sim runs/crossings.toml enable headroom --at lp_pin=1 -j 2``, 3 min 6 s on two cores); ``make crossings`` now runs every bench with every parameter that its rows set, lp_pin among them, but the whole target was not run on this circuit. The highest supply power in low power is 5.09 mW, with 2.57 mA and a core current of 2.35 mA, at ss_085C_1v98_low, and the smallest margin over Vdsat is 234 mV, at ff_085C_1v62_high, so the held cascode lift leaves the crossings' NMOS pairs well clear of the 100 mV row. The settling 1 us after en is 0.28% or better, the core current 1.63 mA or more, and the off current 0.28 uA or less, at ff_085C_1v62_low. ``signoff sim`` exits 1 on that run because it judges ``lp_power`` at the crossings too, where the row, bounded at the typical corner only, does not apply.

======================  ================  =================  ================  ================  =================  ================  =================
figure, low power       ff_085C_1v62_low  ff_085C_1v62_high  ss_085C_1v98_low  fs_085C_1v62_low  fs_085C_1v62_high  sf_085C_1v62_low  sf_085C_1v62_high
======================  ================  =================  ================  ================  =================  ================  =================
supply power (mW)       4.18              3.12               5.09              4.13              3.06               3.90              2.88
core current (mA)       2.36              1.76               2.35              2.33              1.73               2.20              1.63
Iref (uA)               69.6              51.2               70.1              69.6              51.1               65.3              47.7
margin over Vdsat (mV)  236               234                260               256               277                253               251
======================  ================  =================  ================  ================  =================  ================  =================

Mismatch at the typical corner
------------------------------

The thirty-sample record below was made in high gain on commit cb33a63. ``runs/seeds_record.py`` now also runs the enable, tone and sparam benches with lp high, but neither mode's thirty-sample record was run on the circuit with the low-power mode, for lack of time; the ten-sample mismatch rows of the sign-off run stay in high gain.

``make seeds`` (``runs/seeds_record.py``) runs thirty fixed-seed mismatch samples at tt_027C_1v80 with ``signoff sim --samples 30`` and its default seed, on lna_core, lna_bias and lna_bypass all from their capacitance extraction, so every device of the three drawn blocks is drawn again in each sample. It ran on 2026-12-24 on commit cb33a63 in 28 min 42 s on two cores. Each figure is read from the post step of every sample; the nominal column is the run without mismatch. The draw follows the extracted netlist's device order, so a change to any drawn block gives other samples: a run on the tree before the bias block's start-up fix read Iref from 94.0 to 121.8 uA with the same nominal value.

=========================  ==============  ========  =========  ========  ========  ==============
figure                     bench           nominal   least      mean      most      sigma
=========================  ==============  ========  =========  ========  ========  ==============
Iref (uA)                  enable          111.9     96.99      113.0     131.6     7.72
core current (mA)          enable          3.646     3.203      3.646     4.130     0.242
tone gain (dB)             tone            13.92     13.47      13.89     14.22     0.213
high-gain S21, band (dB)   sparam          13.77     13.31      13.74     14.07     0.216
high-gain S11, band (dB)   sparam          -13.56    -13.63     -13.55    -13.47    0.039
bypass S21, band (dB)      bypass_sparam   -4.778    -4.864     -4.772    -4.710    0.032
bypass S11, band (dB)      bypass_sparam   -10.08    -10.15     -10.08    -10.00    0.030
=========================  ==============  ========  =========  ========  ========  ==============

The band figures are the worst over 2.40 to 2.48 GHz, as in the rows. Iref spreads by 6.8% (one sigma) and the core current by 6.6%, but the two correlate only by 0.65 over the samples: the ratio I(M1)/(34 Iref) itself ranges from 0.87 to 1.08 (sigma 5.6%), since the replica Mb has 4 fingers against M1's 136. The tone gain and S21 follow the core current (correlation 0.98), by about 0.86 dB per mA, or 0.31 dB for 10% of it. S11 moves by 0.16 dB in all and follows Iref (correlation -0.72) more than the core current. In bypass the bias is off, so only the switches' mismatch moves bypass S21 and S11, by under 0.16 dB. Every sample meets every row that these figures stand for: the tone gain and S11 clear the mismatch rows (at least 10 dB, at most -8 dB) by 3.47 and 5.47 dB, and the lowest core current, 3.20 mA, is well over the 1 mA row. The correlations and the slope were worked from the same post logs.
