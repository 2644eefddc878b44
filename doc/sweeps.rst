Recorded sweeps
===============

These runs sit outside CI, and each make target below repeats one of them. They were run with ``signoff sim`` on 2026-12-24, on the tree that carries this file. lna_core is simulated from its capacitance extraction and lna_bias from its schematic, except in the output match sweep, which needs the divider as a parameter and so runs the core's schematic.

Mirror ratio against supply
---------------------------

``make sweeps`` runs the enable bench at each corner and supply. It prints the core current and Iref (the drain current of the bias block's output PMOS) 10 us after en rises. The ratio I(M1)/(N Iref) with N = 34 stays between 0.94 and 0.99, because M1 runs at the Vds of the replica device Mb. Iref moves by -3.4% and +3.2% between 1.62 and 1.98 V at tt.

============  ========  ==========  =========  ===============
corner        vdd (V)   Iref (uA)   core (mA)  I(M1)/(34 Iref)
============  ========  ==========  =========  ===============
tt_027C_1v80  1.62      108.1       3.503      0.953
tt_027C_1v80  1.80      111.9       3.641      0.957
tt_027C_1v80  1.98      115.6       3.771      0.960
ss_085C_1v62  1.62      103.2       3.348      0.954
ss_085C_1v62  1.80      106.7       3.472      0.957
ss_085C_1v62  1.98      109.9       3.585      0.959
ss_m20C_1v62  1.62      120.6       3.837      0.936
ss_m20C_1v62  1.80      125.4       4.002      0.938
ss_m20C_1v62  1.98      130.0       4.158      0.941
ff_m20C_1v98  1.62      116.8       3.781      0.952
ff_m20C_1v98  1.80      121.1       3.940      0.957
ff_m20C_1v98  1.98      125.3       4.092      0.961
ff_m20C_1v62  1.62      82.9        2.749      0.975
ff_m20C_1v62  1.80      86.2        2.871      0.980
ff_m20C_1v62  1.98      89.3        2.990      0.985
============  ========  ==========  =========  ===============

Chip ground bondwires
---------------------

The board returns chip vss to package ground through six bondwires in parallel. Each has the inductance ``lvss``, and neighbouring wires couple by ``kvss`` (wires further apart by ``kvss`` over their distance). Every sign-off run uses 1 nH and 0.2, and the rows ``s12_package`` and ``k_package`` repeat S12 and K with 2 nH. ``make sweeps`` runs the sparam and stability benches at ff_m20C_1v98, where S12 is the worst, over a grid of both. K and S12 hold with margin up to 3 nH and a coupling of 0.3.

=========  ==========  ==========  ==========  ===============  ===============  ===============
lvss (nH)  K, kvss 0   K, kvss 0.2 K, kvss 0.3 S12 (dB), kvss 0 S12 (dB), 0.2    S12 (dB), 0.3
=========  ==========  ==========  ==========  ===============  ===============  ===============
1          4.18        2.06        1.80        -38.3            -37.3            -36.9
1.4        2.34        1.61        1.50        -37.3            -36.1            -35.8
2          1.71        1.41        1.36        -36.1            -35.0            -34.6
2.5        1.53        1.35        1.31        -35.4            -34.3            -34.0
3          1.44        1.31        1.28        -34.8            -33.8            -33.5
=========  ==========  ==========  ==========  ===============  ===============  ===============

The same target runs the stability bench with each of the two rfgnd wires at 1, 1.5 and 2 nH. With the vss wires at 1 nH, K is at least 2.06 at 1.5 nH and 1.20 at 2 nH (ss_m20C_1v62), and with the vss wires at 2 nH as well it is at least 1.36 and 1.11.

Substrate estimate
------------------

The core's substrate ring is tied to rfgnd, and lna.spice joins rfgnd to vss through Rsub, an estimate of the substrate between the core and the vss taps of the rest of the chip. ``make sweeps`` runs the sparam and stability benches at every corner with Rsub from 30 to 1000 ohm. The worst over the five corners is given, with the vss wires at 1 nH and at 2 nH.

===========  ===============  ===============  =======  =========
Rsub (ohm)   S12, 1 nH (dB)   S12, 2 nH (dB)   K, 1 nH  K, 2 nH
===========  ===============  ===============  =======  =========
30           -34.7            -32.4            2.37     1.57
100          -37.0            -34.7            2.22     1.45
200          -37.3            -35.0            2.05     1.39
1000         -37.4            -35.0            1.85     1.33
===========  ===============  ===============  =======  =========

Output match
------------

``make output_sweep`` copies the tree to a scratch folder, lifts C1, C2, R2 and Rpar into the upper level as parameters, and runs the core's schematic with the board of today (Lg 8.2 nH, set for the extracted core). Each point pairs a tank loading with the divider that the lumped model of doc/notes/output_match.rst matches to it, and the first point is the divider of the first cut. The two-tone IIP3 is taken at -30 dBm a tone.

========================  =========  =========  =========  =========  ========  ========  =========  ==============  ==============
C1, C2 (um), Rpar         corner     S21 (dB)   S22 (dB)   S12 (dB)   S12, 2 nH K         K, 2 nH    NF (dB)         IIP3 (dBm)
========================  =========  =========  =========  =========  ========  ========  =========  ==============  ==============
25, 19, none              ff -20 C   16.0       -6.4       -41.5      -39.3     3.88      1.85       1.10            -3.2 (ff, 1.62)
25, 19, none              ss 85 C    12.9       -6.8       -51.1      -47.4     4.76      2.10       1.88            -2.5
19.5, 23.5, none          ff -20 C   17.0       -9.6       -38.9      -36.3     3.47      1.83       1.09            -3.8 (ff, 1.62)
19.5, 23.5, none          ss 85 C    14.1       -17.8      -47.2      -43.5     4.33      2.08       1.86            -2.7
19.2, 17, 1000 ohm        ff -20 C   15.5       -12.6      -40.0      -37.3     4.03      1.85       1.12            -3.6 (ff, 1.62)
19.2, 17, 1000 ohm        ss 85 C    13.9       -16.0      -46.9      -43.2     4.87      2.08       1.87            -2.5
19, 13.3, 700 ohm         ff -20 C   15.1       -13.8      -40.4      -37.6     4.64      1.91       1.13            -3.6 (ff, 1.62)
19, 13.3, 700 ohm         ss 85 C    13.7       -15.1      -46.9      -43.1     6.05      2.14       1.88            -2.5
18.4, 3, 500 ohm          ff -20 C   14.5       -14.5      -40.8      -38.0     1.88      1.89       1.14            -3.4 (ff, 1.62)
18.4, 3, 500 ohm          ss 85 C    13.2       -14.5      -46.8      -43.0     2.21      2.25       1.90            -2.7
========================  =========  =========  =========  =========  ========  ========  =========  ==============  ==============

In this table "ff -20 C" is ff_m20C_1v98 for every column but IIP3, which is taken at ff_m20C_1v62, and "ss 85 C" is ss_085C_1v62. IIP3 moves by at most 0.6 dB across the points, so the tank swing does not set it at these gains. The unloaded match (19.5, 23.5) reaches S22 of only -9.6 dB at ff_m20C_1v98, while every loaded point stays under -12 dB. The design takes Rpar of 700 ohm, and its divider was then resized on the extracted core (C1 18.5 um, C2 16.5 um).

Two-tone intermodulation
------------------------

``make two_tone`` runs two tones at 2.40 and 2.44 GHz, each at -30, -25 and -20 dBm available, and takes IM3 at 2.36 and 2.48 GHz over 25 ns, which holds whole cycles of all four. At each level, IIP3 is the tone power plus half the distance from the fundamental to the worse IM3 product. The slope-1 line of the fundamentals and the slope-3 line of IM3 are fitted through the three levels, and their crossing gives the IIP3 from lines. The IM3 slope is a free straight-line fit of IM3 output power against input power. The same target runs the model bench at each corner, and its IIP3 (the cubic fit to the single-tone sweep) stands in the last column.

=================  =======================  =====================  =========  ==============  ==============
corner             IM3 at -30/-25/-20 dBm   IIP3 at each level     IM3 slope  IIP3, lines     IIP3, model
                   (dBc)                    (dBm)                             (dBm)           (dBm)
=================  =======================  =====================  =========  ==============  ==============
tt_027C_1v80       -54.5 / -44.8 / -34.6    -2.8 / -2.6 / -2.7     2.95       -2.7            -2.3
ss_085C_1v62       -53.4 / -43.6 / -33.8    -3.3 / -3.2 / -3.1     2.91       -3.2            -2.8
ss_m20C_1v62       -54.7 / -44.5 / -33.4    -2.6 / -2.8 / -3.3     3.09       -2.9            -2.7
ff_m20C_1v98       -55.6 / -46.1 / -35.7    -2.2 / -1.9 / -2.1     2.96       -2.1            -1.6
ff_m20C_1v62       -51.4 / -41.7 / -33.5    -4.3 / -4.1 / -3.2     2.74       -3.9            -3.2
ss_085C_1v98_low   -58.2 / -48.3 / -37.5    -0.9 / -0.9 / -1.2     3.05       -1.0            -0.8
=================  =======================  =====================  =========  ==============  ==============

Every run is on the transistors, with the extracted core. The model reads 0.2 to 0.7 dB above the two-tone lines, and is highest against them at ff_m20C_1v62, the lowest overdrive, where the IM3 slope is also furthest from 3 (2.74). All six corners clear the IIP3 row of -12 dBm by more than 8 dB on both methods.

Settling against Cblk
---------------------

The gate settles through Rfeed against Cblk after en rises, so a larger dc block slows the enable. ``make sweeps`` runs the enable bench with Cblk from 3.3 to 22 pF at the five corners. The table gives the settling error 1 us after the edge (the row ``settle`` allows 2%).

==========  ============  ============  ============  ============  ============
Cblk (pF)   tt_027C_1v80  ss_085C_1v62  ss_m20C_1v62  ff_m20C_1v98  ff_m20C_1v62
==========  ============  ============  ============  ============  ============
3.3         0.0000        0.0004        0.0000        0.0000        0.0003
4.7         0.0011        0.012         0.0001        0.0001        0.014
5.6         0.0084        0.056         0.0007        0.0007        0.069
6.8         0.056         0.26          0.0077        0.0080        0.32
8.2         0.26          0.92          0.052         0.053         1.15
10          1.04          2.86          0.28                        3.57
22          33.1          47.3          20.2                        55.6
==========  ============  ============  ============  ============  ============

ff_m20C_1v98 was not run at 10 and 22 pF. The largest stock value that meets the row at every corner is 8.2 pF, and 10 pF fails at ss_085C_1v62 and ff_m20C_1v62. Lg was tuned with 3.3 pF, so a larger Cblk needs Lg retuned for S11, and that retuning was not run.

Corner crossings
----------------

Every bench also ran once at seven crossings that the specification's ranges allow beyond the five sign-off corners (``make crossings``, ``runs/crossings.toml``): ff at 85 C and 1.62 V with passives low and high, ss at 85 C and 1.98 V with passives low, which gives the highest overdrive and current, and the mixed-process fs and sf at 85 C and 1.62 V with passives low and high. The amplifier works at all seven, and every figure meets its row there, the model's included. The fs crossings first missed the headroom row in the bias mirror, on the schematic (doc/notes/mirror_mixed_corner.rst).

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
     - 1.76
     - 1.92
     - 1.87
     - 1.85
     - 2.02
     - 1.85
     - 2.03
   * - S21 min (dB)
     - 14.0
     - 13.1
     - 14.0
     - 13.9
     - 12.9
     - 13.8
     - 12.9
   * - S11 max (dB)
     - -16.5
     - -16.4
     - -14.1
     - -14.8
     - -15.0
     - -15.8
     - -15.7
   * - S12 max (dB)
     - -36.4
     - -37.6
     - -40.2
     - -39.6
     - -41.1
     - -37.3
     - -38.3
   * - S22 max (dB)
     - -18.0
     - -14.2
     - -20.6
     - -17.0
     - -11.8
     - -17.9
     - -14.9
   * - S12, 2 nH vss (dB)
     - -34.4
     - -35.7
     - -37.6
     - -37.1
     - -38.7
     - -35.1
     - -36.3
   * - K min
     - 2.11
     - 2.46
     - 2.05
     - 2.06
     - 2.39
     - 2.12
     - 2.49
   * - K, 2 nH vss
     - 1.42
     - 1.56
     - 1.38
     - 1.39
     - 1.51
     - 1.43
     - 1.57
   * - tone gain (dB)
     - 14.0
     - 13.3
     - 14.1
     - 14.0
     - 13.2
     - 13.9
     - 13.1
   * - core (mA)
     - 4.72
     - 3.46
     - 5.01
     - 4.81
     - 3.52
     - 4.49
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
   * - off (nA)
     - 50.5
     - 50.4
     - 3.4
     - 26.2
     - 26.2
     - 4.4
     - 4.3
   * - settle after en (%)
     - 0.0000
     - 0.0004
     - 0.0000
     - 0.0000
     - 0.0003
     - 0.0000
     - 0.0004
   * - settle after power-up (%)
     - 0.036
     - 0.032
     - 0.029
     - 0.055
     - 0.038
     - 0.032
     - 0.041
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
     - -0.6
     - -1.6
     - -0.8
     - -1.2
     - -2.3
     - -1.3
     - -2.3
   * - model NF error (dB)
     - 0.053
     - 0.055
     - 0.052
     - 0.059
     - 0.062
     - 0.053
     - 0.054
