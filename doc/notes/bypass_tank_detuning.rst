Tank detuned by the bypass path
===============================

With the bypass path in place and its switches off, high-gain S22 at ss_085C_1v62 moved from -12.4 to -10.7 dB, and to -10.0 dB with 2 nH vss bondwires. The tank-side series switch is off in high gain, but its drain junction sits behind the 3.2 pF block, so the tank sees it almost whole. At 0 V of reverse bias it added about 20 fF to a tank that was centred by the drawn divider. Removing the block brought S22 back to -12.2 dB, and the Rpar switch moved it by 0.2 dB.

Two changes fixed it. The block's bias resistor now returns to through_n rather than to rfgnd, so in high gain the block side of the switch sits at vdd, and its junction is reverse-biased by the whole supply. That alone gave -11.2 dB. The drain coil estimate in cells/lna.spice is then 5.6 nH (Q 8, 10.7 ohm) instead of 6 nH, which centres the tank again with the path on it. S22 is then -14.6 dB at ss_085C_1v62 and -13.8 dB at ff_m20C_1v98, and bypass S21 and S11 improve by 0.3 dB and 1 dB.

The figures in this note come from schematic runs of the bypass block with the extracted core, at single corners, on 2026-12-24. The Ld points are repeated by ``make bypass_sweep`` (doc/sweeps.rst).
