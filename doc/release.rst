Release record
==============

Each configuration was signed off with ``signoff run --release`` (signoff 1.6c) on 2026-12-25, on commit 22c20dc with a clean tree, on this machine's eight cores, with two scratch simulations of the model bench beside it for its first minutes. ``signoff/pending`` then held four rows of the project's own and no row of a configuration.

.. list-table::
   :header-rows: 1

   * - configuration
     - verdict
     - what it ran
     - wall time
   * - signoff/lna_core.toml
     - SIGNOFF PASS
     - lock, DRC (KLayout and Magic), LVS, the project's RC extraction, the rows mirror_ratio, cascode_gate_impedance and divider_damping at three corners, and the faults replica_gate_bars and well_tap_on_ring (caught by LVS) and replica_islands (fails mirror_ratio, 1.376 to 1.515)
     - 30 s
   * - signoff/lna_bias.toml
     - SIGNOFF PASS
     - lock, DRC, LVS, the project's extraction, the rows iref and iref_lp at three corners, and the fault startup_swapped (caught by LVS)
     - 22 s
   * - signoff/lna_bypass.toml
     - SIGNOFF PASS
     - lock, DRC, LVS, the project's extraction, the row path_resistance at three corners, and the faults bypass_shunt_open and bypass_shunt_phase (caught by LVS)
     - 16 s
   * - signoff/lovage_lna.toml
     - SIGNOFF PASS
     - lock, 60 rows at the five corners with the mismatch samples and the 2 nH package rows in every mode, both stretch rows met, every block from the project's extraction, and the faults drain_coil_resistance (fails s21, 4.57 dB at ss_085C_1v62), replica_islands (fails lp_power, 5.08 mW) and lp_bias_tied_low (fails lp_power, 6.77 mW)
     - 12 min

The lovage_lna run took 4,734 s of user CPU. The tables of the README and the datasheet were written from the runs' values.csv and post logs.

What the drawn views moved
--------------------------

The table gives each figure before and after this release, worst over the band, on the same benches. Before is the CI run of the landed tree on this machine on 2026-12-24, with the replica drawn as islands, the capacitance extraction of every block with no diffusion lengths, Rg of 3.05 ohm, the bias block of 543 devices and Ld of 5.6 nH. After is the release run above, with the drawn lengths, the core's wire resistance, R2 drawn for its contact heads and Ld of 5.3 nH. With Ld at 5.6 nH, the RC view left bypass S21 at -6.06 dB (limit -6 dB) and low-power S21 at 10.09 dB at ss_085C_1v62 (``doc/notes/damping_resistor_heads.rst``, ``doc/sweeps.rst``).

=========================================  =================  =================  =================  =================  =================
figure                                     tt_027C_1v80       ss_085C_1v62       ss_m20C_1v62       ff_m20C_1v98       ff_m20C_1v62     
=========================================  =================  =================  =================  =================  =================
NF (dB)                                    1.68 / 1.74        2.24 / 2.31        1.45 / 1.50        1.28 / 1.33        1.44 / 1.50      
S21 (dB)                                   13.28 / 12.85      12.18 / 11.90      13.48 / 13.01      13.94 / 13.41      12.82 / 12.41    
S22 (dB)                                   -15.5 / -19.5      -12.2 / -15.1      -15.1 / -14.7      -13.6 / -12.5      -14.0 / -18.0    
S12 (dB)                                   -37.9 / -37.3      -39.1 / -38.3      -38.1 / -37.7      -36.8 / -36.3      -37.6 / -36.8    
K, every ground wire at 2 nH               1.33 / 1.35        1.37 / 1.35        1.27 / 1.31        1.30 / 1.36        1.39 / 1.41      
low power: NF (dB)                         2.17 / 2.24        3.00 / 3.08        1.87 / 1.93        1.58 / 1.64        1.91 / 1.98      
low power: S21 (dB)                        12.40 / 12.00      10.57 / 10.38      12.89 / 12.29      13.63 / 12.85      11.41 / 11.06    
low power: S22 (dB)                        -16.3 / -19.1      -10.8 / -14.1      -20.1 / -13.9      -14.3 / -11.0      -13.0 / -17.8    
low power: S12 (dB)                        -36.8 / -36.3      -37.5 / -36.9      -37.2 / -37.0      -36.2 / -35.8      -36.4 / -35.7    
low power: K, every ground wire at 2 nH    1.37 / 1.42        1.43 / 1.44        1.30 / 1.37        1.33 / 1.40        1.45 / 1.49      
bypass S21 (dB)                            -4.96 / -5.07      -5.80 / -5.83      -4.99 / -5.13      -4.31 / -4.50      -4.70 / -4.79    
bypass S11 (dB)                            -10.9 / -11.2      -9.8 / -10.0       -11.4 / -11.8      -13.1 / -13.8      -9.6 / -9.8      
=========================================  =================  =================  =================  =================  =================

The core's wire resistance costs about 1 dB of S21 at tt against its capacitance view. A scratch split of the RC view, each net's wire resistors scaled by 0.001 in turn, put 0.53 dB of it in R2's contact heads as first drawn, 0.27 dB in the src wiring, 0.13 dB in the gate feed and 0.08 dB in the tank; R2 is now drawn wide and Ld chosen again, which win back most of it.

CPU time
--------

``make cpu`` runs every bench once at tt_027C_1v80 with no mismatch sample, one run for each mode or package parameter that its rows set. The table gives user CPU seconds over all of a bench's runs, before (the CI run of the landed tree, on this machine while three other jobs shared it) and after (alone on the machine, after the release above), and after for each run.

=============  ======  =====  ====  =============
bench          before  after  runs  after, a run
=============  ======  =====  ====  =============
noise          17.1    21.9   2     10.9
sparam         31.5    32.2   4     8.1
stability      40.1    45.8   6     7.6
enable         79.1    93.0   2     46.5
power_up       177.1   85.0   2     42.5
tone           211.7   93.3   2     46.6
headroom       20.6    21.1   2     10.6
model          167.3   193.6  2     96.8
bypass_sparam  30.6    32.2   2     16.1
bypass_tone    172.0   135.4  1     135.4
mode           74.9    99.8   2     49.9
lp_mode        44.6    51.5   1     51.5
=============  ======  =====  ====  =============

Every run but two stays within the budget of 60 s. The model bench (96.8 s a run) and bypass_tone (135.4 s) do not, and stand in ``signoff/pending``. Each of their level steps restarts from a fresh operating point with ``reset``, which expands the kit's models again, about 5 s, before a 7 ns transient of about 11 s, and ``alter`` without a reset was seen to start the next step from the last one's state. The bias block's redraw from 543 to 181 devices, the save lists and the shorter tone record are the three steps taken so far. The enable, mode and lp_mode benches now carry the core's RC view, and cost more than before.

CI
--

Before this release, ``.ci/run`` on a fresh clone of the landed tree with an empty HOME took 57 min 38 s of wall time and 7,685 s (128 min) of user CPU on this machine's eight cores, while three other jobs ran beside it; 125 tests passed and the four configurations ended in SIGNOFF PASS.

After this release, ``.ci/run`` on a fresh clone of commit 0dbddc2 with an empty HOME took 31 min 24 s of wall time and 6,311 s (105 min) of user CPU on the same eight cores, while a level sweep on two cores and two helpers' layout runs shared the machine; 157 tests passed and the four configurations ended in SIGNOFF PASS. User CPU is within the budget of 120 minutes. The wall time is 1 min 24 s over the 30 minutes that eight cores would give alone, which this run, on a shared machine, neither shows nor rules out. ``make cpu`` in that run read 61.7 s a run for mode and 72.1 s for lp_mode, against 49.9 s and 51.5 s alone, so those two are near the budget of 60 s under load, beside the model bench (105.3 s) and bypass_tone (144.4 s) in ``signoff/pending``.
