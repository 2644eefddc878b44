Release record
==============

The macro
---------

Each configuration was run with ``signoff run --release`` (signoff 1.6c) on 2026-12-25 on this machine's eight cores, on commit 932249e (lna_core on c54dcb2, which makes its replica fault rebuild the blocks' netlists alone), after ``make layout netlists``. ``make views`` ran on two cores beside the lovage_lna run.

.. list-table::
   :header-rows: 1

   * - configuration
     - verdict
     - what it ran
     - wall time
   * - signoff/lna_core.toml
     - SIGNOFF PASS
     - lock, DRC (KLayout and Magic), LVS, the project's RC extraction, the rows mirror_ratio (1.003, 0.991, 1.021), cascode_gate_impedance and divider_damping at three corners, and the faults replica_gate_bars and well_tap_on_ring (LVS) and replica_islands (mirror_ratio)
     - 90 s
   * - signoff/lna_bias.toml
     - SIGNOFF PASS
     - lock, DRC, LVS, the project's extraction, the rows iref and iref_lp at three corners, and the fault startup_swapped (LVS)
     - 48 s
   * - signoff/lna_bypass.toml
     - SIGNOFF PASS
     - lock, DRC, LVS, the project's extraction, the row path_resistance at three corners, and the faults bypass_shunt_open and bypass_shunt_phase (LVS)
     - 31 s
   * - signoff/lna.toml
     - SIGNOFF PASS
     - lock, DRC (KLayout and Magic), LVS, the project's extraction with the core's RC netlist in place of its part, the LEF, the row gate_tank_coupling (0.0042 fF at three corners) and the fault lp_bias_inverted (LVS); area 241,868 um2
     - 73 s
   * - signoff/lna_assembly.toml
     - SIGNOFF FAIL
     - lock, DRC (KLayout and Magic), extraction and LEF passed, and the row assembly_area (241,868 um2, at most 300,000). LVS failed on the coil's short between tank and vddl, and gate_tank_coupling gave no value, since the unmatched extraction has no net tank. Both stand in ``signoff/pending`` under 'tool:', and ``--release`` admits no open item, so the run says FAIL. ``tests/test_assembly.py`` stands in.
     - 44 s
   * - signoff/lovage_lna.toml
     - SIGNOFF PASS
     - lock, 60 rows at the five corners with the mismatch samples and the 2 nH package rows in every mode on the macro's extraction, both stretch rows met, and the fault drain_coil_resistance (fails s21)
     - 14 min 21 s, 4,572 s of user CPU

The macro's run gave the same figures as a run of the same tree the hour before, to 0.25% in the worst row (lp_bypass_settle). ``signoff/pending`` held two rows of the project's own and the assembly's two 'tool:' rows.

What the macro moved
~~~~~~~~~~~~~~~~~~~~

The table gives each row's worst figure over the five corners, before (the CI run of commit 0dbddc2, the blocks simulated alone with the wiring between them, the coil, the pads and Rsub as estimates) and after (the release run above, on the macro's extraction with the 262 um coil). It was read from each run's spec/values.csv with the row's limit from the configuration.

========================  =========================  ==========  ==========  ==================================
row                       limit                      before      after       where, after
========================  =========================  ==========  ==========  ==================================
nf                        at most 3.5 dB             2.308       2.14        ss_085C_1v62
s21                       at least 10 dB             11.9        12.29       ss_085C_1v62
s11                       at most -8 dB              -13.07      -13.64      ff_m20C_1v98
s12                       at most -30 dB             -36.34      -33.97      ff_m20C_1v98
iip3                      at least -12 dBm           -3.562      -3.112      ff_m20C_1v62
settle                    at most 2 %                0.001519    0.0009934   ss_085C_1v62
power                     at most 12 mW              7.077       7.08        tt_027C_1v80
nf_typical                at most 2.5 dB             1.74        1.619       tt_027C_1v80
s11_stretch               at most -10 dB             -13.07      -13.64      ff_m20C_1v98
k                         at least 1                 1.706       2.315       ss_085C_1v62
delta                     at most 1                  0.9933      0.9933      ff_m20C_1v62
enable_current            at least 1 mA              2.736       2.753       ff_m20C_1v62
startup                   at most 2 %                0.0419      0.04223     ss_m20C_1v62
startup_current           at least 1 mA              2.736       2.753       ff_m20C_1v62
function                  at least 10 dB             12.1        12.49       ss_085C_1v62
function_mismatch         at least 10 dB             12.38       13.03       tt_027C_1v80 sample 8
s11_mismatch              at most -8 dB              -12.91      -14.06      tt_027C_1v80 sample 10
model_nf                  at most 0.5 dB             0.1532      0.1147      ss_085C_1v62
output_match              at most -10 dB             -12.49      -14.23      ss_085C_1v62
s12_package               at most -30 dB             -34.03      -31.58      ff_m20C_1v98 lvss=2n
bypass_s21                at least -6 dB             -5.826      -5.153      ss_085C_1v62
bypass_s11                at most -8 dB              -9.805      -13.36      ff_m20C_1v62
bypass_compression        at most 0.5 dB             0.019       0.01736     ss_085C_1v62
bypass_iip3               at least 5 dBm             14.54       14.27       ss_085C_1v62
bypass_current            at most 10 uA              0.03446     0.03447     ss_085C_1v62
mode_settle               at most 2 %                0.01749     0.017       ff_m20C_1v62
mode_off                  at most 1 uA               0.03854     0.03854     ss_085C_1v62
k_package                 at least 1                 1.372       1.538       ss_m20C_1v62 lvss=2n
k_ground_package          at least 1                 1.313       1.462       ss_m20C_1v62 lgnd=2n lvss=2n
bypass_k                  at least 1                 1.347       1.288       ff_m20C_1v98 bypass_pin=1
off_current               at most 1 uA               0.03437     0.03437     ss_085C_1v62
headroom                  at least 100 mV            206.4       206.4       ss_m20C_1v62
lp_nf                     at most 3.5 dB             3.081       2.837       ss_085C_1v62 lp_pin=1
lp_s21                    at least 10 dB             10.38       10.91       ss_085C_1v62 lp_pin=1
lp_s11                    at most -8 dB              -9.589      -13.51      ff_m20C_1v62 lp_pin=1
lp_s12                    at most -30 dB             -35.68      -32.98      ff_m20C_1v98 lp_pin=1
lp_output_match           at most -10 dB             -11.01      -12.06      ff_m20C_1v98 lp_pin=1
lp_s12_package            at most -30 dB             -33.81      -30.81      ff_m20C_1v98 lp_pin=1 lvss=2n
lp_k                      at least 1                 1.776       2.153       ss_085C_1v62 lp_pin=1
lp_delta                  at most 1                  0.9905      0.9904      ff_m20C_1v62 lp_pin=1
lp_k_package              at least 1                 1.44        1.528       ss_m20C_1v62 lp_pin=1 lvss=2n
lp_k_ground_package       at least 1                 1.368       1.455       ss_m20C_1v62 lgnd=2n lp_pin=1 lvss=2n
lp_function               at least 10 dB             10.67       11.23       ss_085C_1v62 lp_pin=1
lp_headroom               at least 100 mV            207.6       207.6       ss_m20C_1v62 lp_pin=1
lp_power                  at most 3.6 mW             3.41        3.411       tt_027C_1v80 lp_pin=1
lp_settle                 at most 2 %                0.232       0.2208      ss_085C_1v62 lp_pin=1
lp_enable_current         at least 1 mA              1.338       1.341       ff_m20C_1v62 lp_pin=1
lp_off_current            at most 1 uA               0.03437     0.03438     ss_085C_1v62 lp_pin=1
lp_startup                at most 2 %                0.04205     0.04207     ff_m20C_1v98 lp_pin=1
lp_startup_current        at least 1 mA              1.338       1.341       ff_m20C_1v62 lp_pin=1
lp_bypass_settle          at most 2 %                0.2564      0.2539      ss_085C_1v62 lp_pin=1
lp_bypass_current         at most 10 uA              0.03447     0.03447     ss_085C_1v62 lp_pin=1
lp_mode_off               at most 1 uA               0.03854     0.03854     ss_085C_1v62 lp_pin=1
lp_bypass_s21             at least -6 dB             -5.813      -5.134      ss_085C_1v62 lp_pin=1
lp_bypass_s11             at most -8 dB              -9.813      -13.39      ff_m20C_1v62 lp_pin=1
lp_mode_settle            at most 2 %                0.02441     0.02389     ss_085C_1v62
lp_iip3                   at least -12 dBm           -5.471      -4.928      ff_m20C_1v62 lp_pin=1
lp_iip3_placement         at least 10 dB             10.68       10.79       ff_m20C_1v98 lp_pin=1
lp_iip3_residual          at most 0.01 dB            0.002797    0.001816    ff_m20C_1v98 lp_pin=1
lp_iip3_cubic             at least 4                 28.72       43.15       ff_m20C_1v98 lp_pin=1
lp_iip3_sweep             at most 0.1 dB             0.07356     0.07062     ss_085C_1v62 lp_pin=1
lp_model_nf               at most 0.5 dB             0.1802      0.1004      ss_m20C_1v62 lp_pin=1
========================  =========================  ==========  ==========  ==================================

Every NF, S-parameter and tone-gain row keeps at least 0.5 dB of margin in every mode: the least are lp_s12_package (0.81 dB), lp_s21 (0.91 dB) and bypass_s21 (0.85 dB, -5.15 dB against the -5.5 dB asked of the macro). High-gain NF at ss_085C_1v62 is 2.14 dB against the 2.2 dB asked. K is 1.45 or more with every ground wire at 2 nH in both active modes and 1.29 or more in bypass (scratch runs, doc/sweeps.rst). S12 is 2.4 to 2.8 dB worse than before, since the drawn pads and routes couple more than the estimates did.

The output match failed on the first coil, 275 um outside with 5.40 nH including its routes: S22 read -9.84 dB in high gain and -8.27 dB in low power at ss_085C_1v62 (a scratch run of the whole configuration on the macro). The drawn tank wiring adds about 200 fF, so the coil was made smaller, 262 um outside and 4.94 nH, from an sparam sweep of its outer size on the macro (doc/notes/drain_coil.rst).

CI of the macro
~~~~~~~~~~~~~~~

``.ci/run`` on a fresh clone of commit 1e12f89 with an empty HOME took 31 min 55 s of wall time and 6,828 s (114 min) of user CPU on this machine's eight cores, with no other job of the project running; 182 tests passed, lna, lna_core, lna_bias, lna_bypass and lovage_lna ended in SIGNOFF PASS and lna_assembly in SIGNOFF OPEN on its two 'tool:' rows. User CPU is within the budget of 120 minutes, and the wall time is 1 min 55 s over the 30 minutes aimed at. ``make cpu`` in that run read, in user CPU seconds a run at tt_027C_1v80: noise 10.6, sparam 6.9, stability 7.3, enable 53.7, power_up 34.9, tone 41.9, headroom 9.1, model 107.0, bypass_sparam 17.9, bypass_tone 146.5, mode 49.5 and lp_mode 59.9. The model bench and bypass_tone stay over the budget of 60 s, in ``signoff/pending``.

Blocks before the macro
-----------------------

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
~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~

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
~~

Before this release, ``.ci/run`` on a fresh clone of the landed tree with an empty HOME took 57 min 38 s of wall time and 7,685 s (128 min) of user CPU on this machine's eight cores, while three other jobs ran beside it; 125 tests passed and the four configurations ended in SIGNOFF PASS.

After this release, ``.ci/run`` on a fresh clone of commit 0dbddc2 with an empty HOME took 31 min 24 s of wall time and 6,311 s (105 min) of user CPU on the same eight cores, while a level sweep on two cores and two helpers' layout runs shared the machine; 157 tests passed and the four configurations ended in SIGNOFF PASS. User CPU is within the budget of 120 minutes. The wall time is 1 min 24 s over the 30 minutes that eight cores would give alone, which this run, on a shared machine, neither shows nor rules out. ``make cpu`` in that run read 61.7 s a run for mode and 72.1 s for lp_mode, against 49.9 s and 51.5 s alone, so those two are near the budget of 60 s under load, beside the model bench (105.3 s) and bypass_tone (144.4 s) in ``signoff/pending``.
