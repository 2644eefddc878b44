Bypass path first cut
=====================

The first cut of lna_bypass used 60 um series switches, a 20 um shunt, a 0.8 pF block and a 40 um Rpar switch. At ss_085C_1v62 bypass S21 read -6.5 dB and S11 -5.5 dB, against rows of -6 and -8 dB. With the path open (en low) the pad already shows about 515 fF at ss_085C_1v62: the pad, the off M1 (236 fF at tt) and the wiring. That is what Cblk and Lg resonate at 2.44 GHz, so the path itself must look resistive from the gate. Wide switches add junction capacitance at the gate and the middle node, and a small block adds series reactance, and both make the path capacitive. With 24 um switches and a 3.2 pF block the pad still read 0.64 pF in parallel with 266 ohm.

The series switches are now 32 um, the shunt 6 um and the block 3.2 pF. The Rpar switch is 20 um, because its off capacitance lets Rpar load the tank in bypass. Narrower series switches match better, but their on-resistance, 24 ohm each at tt and 33 ohm at ss_085C_1v62 for 32 um, is one of the main losses of the path by a hand estimate of the network. 32 um keeps S11 near -11 dB at ss_085C_1v62 with S21 at -5.1 dB. Opening Rpar is what makes the row: with a 400 um switch standing in for none, bypass S21 is -6.3 dB at ss_085C_1v62, since Rpar then takes about a quarter of the power that reaches the tank by a hand estimate from the tank's conductances.

The first-cut figures come from schematic runs of the bypass block with the extracted core at single corners, on 2026-12-24. The width points are repeated by ``make bypass_sweep`` (doc/sweeps.rst).
