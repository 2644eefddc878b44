Recorded sweeps
===============

These runs sit outside CI. You can repeat the first two with ``make sweeps`` and the last with ``make crossings``, each of which runs ``signoff sim`` on the schematic. The tables were copied from their output of 2026-12-23, on the schematic with estimated wire loads.

Mirror ratio against supply
---------------------------

The enable bench prints the core current and Iref (the drain current of the bias block's output PMOS) 10 us after en rises. The ratio I(M1)/(N Iref) with N = 34 stays between 0.97 and 1.01 at every corner and supply, because M1 runs at the Vds of the replica device Mb. Iref itself moves with the supply by about -10% and +4% around 1.8 V at tt. That spread comes from the beta multiplier, not from the mirror, and it moves the core current and supply power with it.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd (V)
     - Iref (uA)
     - core (mA)
     - I(M1)/(34 Iref)
   * - tt_027C_1v80
     - 1.62
     - 91.8
     - 3.045
     - 0.976
   * - tt_027C_1v80
     - 1.80
     - 102.3
     - 3.395
     - 0.976
   * - tt_027C_1v80
     - 1.98
     - 106.5
     - 3.547
     - 0.979
   * - ss_085C_1v62
     - 1.62
     - 83.1
     - 2.791
     - 0.988
   * - ss_085C_1v62
     - 1.80
     - 94.8
     - 3.172
     - 0.985
   * - ss_085C_1v62
     - 1.98
     - 100.5
     - 3.367
     - 0.985
   * - ss_m20C_1v62
     - 1.62
     - 102.5
     - 3.394
     - 0.974
   * - ss_m20C_1v62
     - 1.80
     - 113.4
     - 3.749
     - 0.972
   * - ss_m20C_1v62
     - 1.98
     - 117.6
     - 3.892
     - 0.973
   * - ff_m20C_1v98
     - 1.62
     - 102.3
     - 3.410
     - 0.980
   * - ff_m20C_1v98
     - 1.80
     - 110.1
     - 3.691
     - 0.986
   * - ff_m20C_1v98
     - 1.98
     - 113.1
     - 3.816
     - 0.992
   * - ff_m20C_1v62
     - 1.62
     - 75.1
     - 2.539
     - 0.994
   * - ff_m20C_1v62
     - 1.80
     - 78.4
     - 2.668
     - 1.001
   * - ff_m20C_1v62
     - 1.98
     - 80.0
     - 2.742
     - 1.008

Chip ground bondwires
---------------------

The board returns chip vss to package ground through four bondwires in parallel, each set by the board parameter ``lvss`` (1 nH in every sign-off run). The sweep runs the sparam and stability benches at ff_m20C_1v98, where S12 and K are the worst. S12 misses -30 dB from 1.3 nH per wire, and K falls below 1 there too, so each of the four vss bondwires must be at most 1.2 nH.

.. list-table::
   :header-rows: 1

   * - lvss (nH)
     - S21 min (dB)
     - S11 max (dB)
     - S12 max (dB)
     - K min
   * - 0.3
     - 15.87
     - -23.7
     - -35.3
     - 3.28
   * - 0.6
     - 15.70
     - -27.1
     - -32.9
     - 2.38
   * - 0.9
     - 15.55
     - -26.8
     - -31.3
     - 1.59
   * - 1
     - 15.51
     - -26.0
     - -30.9
     - 1.39
   * - 1.1
     - 15.46
     - -25.2
     - -30.5
     - 1.23
   * - 1.2
     - 15.42
     - -24.6
     - -30.2
     - 1.10
   * - 1.3
     - 15.39
     - -24.0
     - -29.8
     - 0.99
   * - 1.5
     - 15.31
     - -23.0
     - -29.3
     - 0.81

Corner crossings
----------------

Every bench also ran once at three crossings that the specification's ranges allow beyond the five sign-off corners: ff at 85 C and 1.62 V with passives low and with passives high, and ss at 85 C and 1.98 V with passives low, which gives the highest overdrive and current. ``make crossings`` repeats the run through ``runs/crossings.toml``, which adds the three corners to the sign-off configuration. The amplifier works at all three, and every figure that the benches print meets its row there (the model rows are not built yet). Settling after enable and after power-up stays under 0.15%.

.. list-table::
   :header-rows: 1

   * - figure
     - ff_085C_1v62_low
     - ff_085C_1v62_high
     - ss_085C_1v98_low
   * - NF max (dB)
     - 1.74
     - 1.85
     - 1.73
   * - S21 min (dB)
     - 14.2
     - 12.4
     - 15.1
   * - S11 max (dB)
     - -19.6
     - -18.0
     - -24.9
   * - S12 max (dB)
     - -30.5
     - -33.4
     - -32.2
   * - K min
     - 1.90
     - 2.16
     - 1.75
   * - tone gain (dB)
     - 14.5
     - 12.6
     - 15.4
   * - core current (mA)
     - 3.69
     - 2.90
     - 4.57
   * - supply power (mW)
     - 6.54
     - 5.12
     - 9.89
   * - supply current with en low (nA)
     - 103.5
     - 103.5
     - 5.4
   * - start-up current (uA)
     - 0.033
     - 0.044
     - 0.257
