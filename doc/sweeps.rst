Recorded sweeps
===============

These runs sit outside CI. You can repeat the first two with ``make sweeps`` and the last with ``make crossings``, each of which runs ``signoff sim`` on the schematic. The first two tables were copied from their output of 2026-12-23 and the crossings table from that of 2026-12-24, each on the schematic with estimated wire loads.

Mirror ratio against supply
---------------------------

The enable bench prints the core current and Iref (the drain current of the bias block's output PMOS) 10 us after en rises. The ratio I(M1)/(N Iref) with N = 34 stays between 0.97 and 1.01 at every corner and supply, because M1 runs at the Vds of the replica device Mb. Iref moves by about 3% each way between 1.62 and 1.98 V at tt.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd (V)
     - Iref (uA)
     - core (mA)
     - I(M1)/(34 Iref)
   * - tt_027C_1v80
     - 1.62
     - 105.4
     - 3.471
     - 0.969
   * - tt_027C_1v80
     - 1.80
     - 108.1
     - 3.576
     - 0.973
   * - tt_027C_1v80
     - 1.98
     - 110.4
     - 3.664
     - 0.977
   * - ss_085C_1v62
     - 1.62
     - 99.8
     - 3.326
     - 0.980
   * - ss_085C_1v62
     - 1.80
     - 102.5
     - 3.420
     - 0.982
   * - ss_085C_1v62
     - 1.98
     - 104.5
     - 3.494
     - 0.984
   * - ss_m20C_1v62
     - 1.62
     - 115.6
     - 3.810
     - 0.969
   * - ss_m20C_1v62
     - 1.80
     - 118.9
     - 3.928
     - 0.971
   * - ss_m20C_1v62
     - 1.98
     - 121.7
     - 4.029
     - 0.974
   * - ff_m20C_1v98
     - 1.62
     - 114.2
     - 3.776
     - 0.972
   * - ff_m20C_1v98
     - 1.80
     - 117.2
     - 3.903
     - 0.980
   * - ff_m20C_1v98
     - 1.98
     - 119.7
     - 4.014
     - 0.986
   * - ff_m20C_1v62
     - 1.62
     - 80.6
     - 2.708
     - 0.989
   * - ff_m20C_1v62
     - 1.80
     - 82.6
     - 2.800
     - 0.996
   * - ff_m20C_1v62
     - 1.98
     - 84.6
     - 2.885
     - 1.003

Chip ground bondwires
---------------------

The board returns chip vss to package ground through six bondwires in parallel. Each has the inductance ``lvss``, and neighbouring wires couple by ``kvss`` (wires further apart by ``kvss`` over their distance). Every sign-off run uses 1 nH and 0.2, which gives the group an effective inductance of about 0.26 nH. The sweep runs the sparam and stability benches at ff_m20C_1v98, where S12 and K are the worst. K reaches 1 and S12 reaches -30 dB where the group's effective inductance nears 0.31 nH, so the package must keep the vss group, coupling included, at or below the 0.26 nH that was signed off.

Rollett K, lowest from 0.1 to 10 GHz:

.. list-table::
   :header-rows: 1

   * - lvss (nH)
     - kvss 0
     - kvss 0.1
     - kvss 0.2
     - kvss 0.3
   * - 0.6
     - 2.98
     - 2.64
     - 2.39
     - 1.97
   * - 0.8
     - 2.59
     - 2.16
     - 1.68
     - 1.37
   * - 1
     - 2.24
     - 1.63
     - 1.27
     - 1.02
   * - 1.2
     - 1.78
     - 1.29
     - 1.00
     - 0.80
   * - 1.4
     - 1.47
     - 1.06
     - 0.81
     - 0.64

S12, highest over the band (dB):

.. list-table::
   :header-rows: 1

   * - lvss (nH)
     - kvss 0
     - kvss 0.1
     - kvss 0.2
     - kvss 0.3
   * - 0.6
     - -34.8
     - -33.8
     - -33.0
     - -32.3
   * - 0.8
     - -33.7
     - -32.6
     - -31.8
     - -31.1
   * - 1
     - -32.8
     - -31.7
     - -30.8
     - -30.2
   * - 1.2
     - -32.0
     - -30.9
     - -30.1
     - -29.4
   * - 1.4
     - -31.3
     - -30.3
     - -29.5
     - -28.8

Corner crossings
----------------

Every bench also runs once at seven crossings that the specification's ranges allow beyond the five sign-off corners. Three are ff at 85 C and 1.62 V with passives low and with passives high, and ss at 85 C and 1.98 V with passives low, which gives the highest overdrive and current. The other four are fs and sf at 85 C and 1.62 V, each with passives low and with passives high. They are needed because the bias block's output mirror is PMOS while the signal path is NMOS, so a corner that moves the two device types apart can hurt the mirror alone. ``runs/crossings.toml`` adds the seven corners to the sign-off configuration.

The table below is the output of ``make crossings`` at commit ab6fd65, run on the schematic. The amplifier works at all seven crossings, and every figure that the benches print meets its row there (the model rows are not built yet). Settling after enable and after power-up stays under 0.06%.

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
     - 1.67
     - 1.81
     - 1.75
     - 1.73
     - 1.86
     - 1.75
     - 1.90
   * - S21 min (dB)
     - 15.0
     - 13.0
     - 15.0
     - 14.9
     - 12.9
     - 14.9
     - 12.8
   * - S11 max (dB)
     - -22.6
     - -20.6
     - -26.4
     - -27.4
     - -23.7
     - -23.1
     - -19.8
   * - S12 max (dB)
     - -30.8
     - -33.7
     - -31.8
     - -31.6
     - -34.5
     - -31.1
     - -34.0
   * - K min
     - 1.74
     - 2.08
     - 1.75
     - 1.73
     - 1.96
     - 1.83
     - 2.12
   * - tone gain (dB)
     - 15.2
     - 13.3
     - 15.2
     - 15.1
     - 13.2
     - 15.1
     - 13.1
   * - core current (mA)
     - 4.73
     - 3.45
     - 5.19
     - 5.05
     - 3.69
     - 4.45
     - 3.19
   * - Iref (uA)
     - 146.5
     - 105.1
     - 156.9
     - 151.3
     - 108.4
     - 140.0
     - 99.0
   * - supply power (mW)
     - 8.38
     - 6.10
     - 11.20
     - 8.92
     - 6.50
     - 7.90
     - 5.65
   * - supply current with en low (nA)
     - 53.7
     - 53.7
     - 4.2
     - 27.0
     - 27.0
     - 6.9
     - 6.9
   * - smallest saturation margin (mV)
     - 216
     - 264
     - 246
     - 138
     - 210
     - 231
     - 224
   * - start-up current (uA)
     - 0.014
     - 0.022
     - 0.206
     - 0.009
     - 0.014
     - 0.007
     - 0.010

The saturation margin first read 75 mV at ff_085C_1v62_low, where Iref reaches 144 uA, and a shorter Rc in the replica and in the bias block mended it. The first run of the fs and sf crossings, on the 240/2 um mirror, read 39 mV of margin on the output mirror at fs_085C_1v62_low, with Iref at 145 uA, a core current of 4.86 mA and 0.53 uA of supply current with en low. The wider mirror with switched sources mended both, as ``doc/notes/mirror_mixed_corner.rst`` describes.
