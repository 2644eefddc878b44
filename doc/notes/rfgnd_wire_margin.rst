Input ground bondwire margin
============================

Failure
-------

With each of the two rfgnd bondwires at 2 nH, twice the board's value, K fell under 1 at four of the five corners once lna_core, lna_bias and lna_bypass were all simulated from their extraction: 0.338 at ss_m20C_1v62 with the minimum at 3.02 GHz, 0.545 at ff_m20C_1v98 and 0.714 at tt, with the vss wires at 2 nH too (``signoff sim signoff/lovage_lna.toml stability --at lvss=2n --at lgnd=2n`` on commit d4f7dfd). The README then limited each rfgnd wire to 1.5 nH from runs made before the blocks were drawn, but on the drawn blocks K at 1.5 nH was already 0.94 at ss_m20C_1v62 (0.90 with 2 nH vss wires). In-band S21 rose by 1.2 dB at 2 nH, so the loop was regenerative near the band as well.

Loop
----

The tank drives rfgnd through every junction that sits on the core's ring or the bypass block's ring, and the rfgnd wires turn that current into a voltage that reaches the input. Each path was cut in turn in scratch copies of the ss_m20C_1v62 run above, by moving one element to the board's ground. K values are at 2 nH on every ground wire, extracted blocks.

=======================================================  ===========================
cut                                                      K
=======================================================  ===========================
none                                                     0.338 at 3.02 GHz
**into rfgnd**
M2 and Mbc bodies (the M2 row's drain junctions)         1.348, at the 10 GHz edge
bypass block's ring (switch junctions, block plate)      1.244 at 3.31 GHz
T switch, dc block and their wiring removed              0.858 at 3.24 GHz
**back into the input**
rfin pad shield (150 fF from rfin)                       1.522, at the 10 GHz edge
M1 bodies                                                0.987 at 3.55 GHz
gate and src wiring to the substrate                     0.474 at 3.09 GHz
=======================================================  ===========================

M2's drain junctions (39 um2 and 311 um of edge on the tank) carry the largest share in, and the rfin pad's shield is the main way back: the rfgnd bounce reaches rfin through the pad capacitance and then the gate. The core and tank alone, with the T switch removed, gave only 0.858, so no change to the bypass path could have restored the margin.

Fix
---

The M2 row (M2, the two Mbc halves and their dummies) now sits in an isolated p-well on vss, inside a deep n-well tied to ibias (``layout/lna_core.tcl``). The drain junctions then return to vss, which already carries the tank's return through the supply decoupling, and no longer to rfgnd. Both devices keep the body voltage that they had, since vss and rfgnd are both at 0 V, so the bias, the replica ratio and the headroom are unchanged. ibias is the highest node inside the block while the bias runs, and Ccas holds it still. With the amplifier off or in bypass the bias block's xoff_out holds ibias at vss, so the deep n-well's junction is then at zero bias, never forward-biased. The extraction gives the deep n-well 101 fF to the substrate and 520 fF to vss, both on ibias beside Ccas's 9.8 pF.

Two repairs were compared first on scratch copies of the landed extraction. Four rfgnd wires, two either side of rfin with their mutual coupling, gave K of 1.38 or more at 2 nH at every corner and 0.48 at 3 nH. The isolated well (emulated by moving the bodies, with the kit's well junction diodes added) gave 1.32 at 2 nH and 1.06 at 3 nH. The well was chosen because it removes the loop rather than moving its cliff, and it needs no extra pads.

Results
-------

Drawn and extracted, with every ground wire at 2 nH (``signoff sim signoff/lovage_lna.toml stability --at lvss=2n --at lgnd=2n``): K is 1.350 at tt_027C_1v80, 1.392 at ss_085C_1v62, 1.293 at ss_m20C_1v62, 1.323 at ff_m20C_1v98 and 1.423 at ff_m20C_1v62, each at the 10 GHz end of the range. With the T switch, the dc block and their wiring removed from a scratch copy, K at ss_m20C_1v62 is 1.286, so the core and tank hold more than the 1.1 asked of them alone. Putting the path back costs nothing at 2 nH and takes K at 3 nH from 1.276 to 1.138, so the path keeps its shunt and bodies on rfgnd, and no return of its own, isolated switch well or damping was drawn for it.

The costs, before (commit d4f7dfd) and after, from ``signoff sim signoff/lovage_lna.toml sparam`` and ``noise`` on the extracted blocks:

=====================================  ========================  ========================
figure                                 before                    after
=====================================  ========================  ========================
S12 with 2 nH vss wires, worst corner  -37.5 dB at ff_m20C_1v98  -34.3 dB at ff_m20C_1v98
NF at ss_085C_1v62                     2.232 dB                  2.236 dB
S21, worst corner                      12.63 dB                  12.20 dB
S11, worst corner                      -12.98 dB                 -14.90 dB
S22, worst corner                      -10.71 dB                 -11.82 dB
=====================================  ========================  ========================

S21 falls by 0.4 to 0.6 dB because the rfgnd loop no longer adds regenerative gain at 1 nH, and S11 and S22 gain margin for the same reason. S12 with 2 nH vss wires loses 3 dB, since the drain junctions now return through vss (finding B4), and stays 4.3 dB inside its row. The row ``k_ground_package`` holds K at lvss = 2n and lgnd = 2n at every corner, and the fault ``well_tap_on_ring`` ties the well back to the ring to show that the row sees it. ``make sweeps`` records K against each rfgnd wire from 1 to 3 nH (doc/sweeps.rst).
