Diffusion length of the bias replica
====================================

The replica stack (Mb under Mbc, N = 34) was drawn as two-finger islands, while M1 and M2 are one diffusion of 136 fingers. The kit's nfet_01v8 carries BSIM4 length-of-diffusion terms, which average 1/(sa + L/2) + 1/(sb + L/2) over a device's fingers. With the generator's end strips (sa = sb = 0.31 um, sd = 0.33 um at L = 0.15 um) that mean is 0.1800 per um for M1 and 3.75 per um for a two-finger island, so each replica finger carried far less current than a finger of M1. Neither Magic's extraction nor netgen keeps sa, sb and sd, so every extracted view missed it.

The schematic given the drawn lengths read the following mirror ratios I(M1)/(34 Iref) in the lna_core_mirror bench:

.. list-table::
   :header-rows: 1

   * - replica as drawn
     - tt_027C_1v80
     - ss_085C_1v62
     - ff_m20C_1v98
   * - two-finger islands
     - 1.487
     - 1.458
     - 1.516
   * - one diffusion with 22 dummies either side
     - 1.039
     - 1.060
     - 1.016

The row allows 0.95 to 1.10. With the islands the bench drew 5.56 mA of core current at tt instead of about 3.7 mA.

Each half of Mb and of Mbc is now one generated device of 46 fingers, its two working fingers in the middle and 22 dummies either side. The dummies count toward sa and sb, because the distance runs to the end of the diffusion, so each working finger has sa = sb = 10.87 um, and the mean over the two fingers is 0.1789 per um, 0.6% under M1's. Twenty dummies either side would give 0.1957 per um, 8.7% over. The dummies of Mb have their gates and strips on vss, the half's source, and those of Mbc on xb. The extraction shows 88 shorted dummies in each row and the four working fingers of each device.

The dummies no longer carry vss to the M2 row's well taps, so the taps reach the vss bus through met2 columns at the ends of the row. Ccas and Cb keep their places about M1's centre, and Ccas now overhangs the left half, so the core keeps its 17,435 um² although the rows are 35 um wider.

cells/lna_core.spice carries the drawn sa, sb and sd on M1, M2 and the four replica halves, which LVS merges as parallel devices. Neither Magic's extraction nor netgen keeps them, so the project's own extraction (``make netlists``, ``lovage.extract``) writes each extracted finger's sa, sb and sd from the GDS, and every configuration simulates that netlist. On it, with the core's wire resistance, the row ``mirror_ratio`` of signoff/lna_core.toml reads:

.. list-table::
   :header-rows: 1

   * - project's extraction, drawn lengths and wire resistance
     - tt_027C_1v80
     - ss_085C_1v62
     - ff_m20C_1v98
   * - two-finger islands, the core as landed before
     - 1.444
     - 1.380
     - 1.518
   * - one diffusion with 22 dummies either side
     - 1.003
     - 0.991
     - 1.021

The fault ``replica_islands`` draws the halves with no dummies, which DRC and LVS pass. On the view with the drawn lengths it reads 1.376 to 1.515 and fails ``mirror_ratio``.
