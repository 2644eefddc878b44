Bypass gain and the low-power return
====================================

The first drawn cut put the low-power return of Rpar in the order resistor then switch: xrpar_lp (res_high_po, 2.85 x 16 um) from rpar_return to rpar_lp, and a pfet_01v8 of 4 fingers of 5 um from rpar_lp to vdd. With all three blocks extracted, bypass S21 at ss_085C_1v62 fell from -5.53 dB before the mode to -5.99 dB, against the row's -6 dB, and by 0.4 to 0.5 dB at every corner, in both positions of lp.

In bypass both returns are open, but Rpar's 542 ohm still joins the tank to rpar_return, and whatever capacitance rpar_return carries takes signal through Rpar. Scratch runs of the extracted bypass run at ss_085C_1v62 with single devices removed or changed gave:

============================================================  ======================
change to the extracted netlist                               bypass S21 (dB)
============================================================  ======================
none (first cut)                                              -5.99
xrpar_lp removed                                              -5.73
switch and resistor swapped, the switch on rpar_return        -5.83
swapped, and the switch one finger of 5 um                    -5.75
C1 back to one 18.5 um MIM, its switch and xrpar_lp removed   -5.60
============================================================  ======================

The resistor's 45 um2 of poly on rpar_return cost 0.26 dB, and the second switch's drain on rpar_return another 0.1 dB. The switch now sits on rpar_return, one finger of 5 um, with the resistor (2.85 x 11.5 um) behind it towards vdd, so rpar_return carries only the small drain. Its on-resistance of about 750 ohm is counted in the low-power step, which shortened the resistor from 16 to 11.5 um. The C1 switch's drain on out costs another 0.09 dB in bypass. A switch of half the width did not help, because its on-resistance then costs as much in the closed C1 arm.

With the swap, on the drawn blocks, bypass S21 reads -4.96, -5.80, -4.99, -4.31 and -4.70 dB at tt_027C_1v80, ss_085C_1v62, ss_m20C_1v62, ff_m20C_1v98 and ff_m20C_1v62, 0.2 to 0.3 dB under the figures before the mode, with 0.2 dB of margin left at ss_085C_1v62.

The figures come from ``signoff sim signoff/lovage_lna.toml bypass_sparam`` on the extracted blocks and from scratch runs of its extracted netlist, on 2026-12-24.
