Input ground bondwire margin
============================

Before the bypass path, K stayed above 1.20 at ss_m20C_1v62 with each rfgnd bondwire at 2 nH, twice the package requirement's 1 nH, and above 1.11 with the vss wires at 2 nH as well. With the path, the same runs read 0.77 and 0.72, with the minimum near 3.2 GHz. At 1.5 nH K is still 1.53, and 1.38 with 2 nH vss wires. Every signed-off row runs with 1 nH rfgnd wires, where K is 2.06 or more.

In high gain the shunt holds the path's middle node on rfgnd, and the middle sees the tank through the off tank-side switch and the 3.2 pF block. That switch's off capacitance and its junctions to its body, also on rfgnd, couple the tank onto the input's ground, whose bondwires then close a feedback loop around the amplifier. The retuned tank and the Rpar switch take some margin too: with the T switch removed from the block, K at 2 nH reads 1.01.

Three returns were tried at ss_m20C_1v62 with 2 nH rfgnd wires. The shunt on vss gave 0.78, the tank-side switch's body on vss 0.94, and the whole block on vss 1.11. With the vss wires at 2 nH instead, the whole block on vss lowered S12 at ff_m20C_1v98 from -35.3 to -33.8 dB, and the tank-side body alone to -35.0 dB, which is finding B4 again. The design keeps the shunt and every switch body on rfgnd, as B4 asks, and the package requirement now limits each rfgnd wire to 1.5 nH.

The figures in this note come from ``make sweeps`` and from scratch copies of the stability and sparam runs with the returns changed, on the tree that carries this note, on 2026-12-24.
