Input pad ground
================

The rfin pad's 150 fF first returned to chip vss. Chip vss carries the tank's return current through its bondwires, so its bounce reached the gate through the pad, and K fell to 0.81 at ff_m20C_1v98 with each vss wire at 1.4 nH.

A metal1 shield under the pad, tied to rfsrc, was tried first. The shield's own 100 fF to the substrate then sits on rfsrc beside the rfsrc pad, and with Ls (1.2 nH) that node resonates near 8 to 10 GHz. Above that resonance the source degeneration is capacitive, which gives the gate a negative real part, and K fell to 1.14 at 10 GHz at tt. A shield tied to one ground pad with its own 1 nH bondwire fixed the bounce, but the shield node then resonated with the pad near 10 GHz, and K read 1.17 there with 2 nH vss wires.

The shield now ties to rfgnd, two ground pads either side of rfin, each bonded to package ground. The two wires in parallel are about 0.55 nH, which moves that resonance above 14 GHz. With every vss wire at 2 nH, K is at least 2.0 and S12 at most -32 dB at the five corners, and the input match needed no retuning. K stays above 2.1 with each rfgnd wire at 1.5 nH and falls to 1.12 at 2 nH.

The figures in this note come from schematic runs with ``signoff sim`` at single corners, on the tree before the output match was changed.
