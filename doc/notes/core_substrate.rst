Core substrate on the input ground
==================================

The first extracted core tied its substrate ring to vss, like the schematic. With every vss bondwire at 2 nH, S12 read -28.8 dB at ff_m20C_1v98 on the extracted core, against -30.1 dB on the schematic, and the ``s12_package`` row failed at four corners. A matched output draws more current from the output port, and that current returns to the package through chip vss. Scratch runs on the schematic, with single returns moved to an ideal ground, found where the bounce enters. M1's body gave 3 dB of S12 and Ccas, which bypasses the cascode gate to vss, gave 2.5 dB. The two together gave 8.6 dB, while C2, the rfsrc pad and the bias block gave under 0.3 dB each. On the extracted core the gate-to-mid (29 fF) and mid-to-tank (71 fF) wiring added about 1.3 dB.

Three other mends were tried and dropped. Ccas to rfgnd or to rfsrc pulled K below 1 (rfgnd's wires then sit in the cascode gate's return). M1 in an isolated p-well on deep n-well with its body on its source put the well junctions (about 0.36 pF) on rfsrc, and K fell to -0.19 at tt on the extracted core. The vddl decoupling on a ground of its own with two wires detuned the tank return and K fell to -0.2 with 2 nH wires.

The drawn core now ties its substrate ring, and the bodies of every transistor in it, to a port of its own, sub, which the upper level joins to rfgnd. vss reaches the core only through metal, to Mb's source and the bottom plates of Cb, Ccas and C2. The substrate still joins the core's ring to the vss taps of the rest of the chip, and lna.spice carries that path as Rsub, an estimate of 200 ohm. On the extracted core with 2 nH vss wires S12 is then -35.0 dB at worst and K 1.39 at worst. ``make sweeps`` records S12 and K with Rsub from 30 to 1000 ohm in doc/sweeps.rst.

The figures in this note come from ``signoff sim`` runs at single corners on 2026-12-24, in scratch copies of the tree where a return was moved.
