Gain and output match in low power
==================================

The first drawn cut of the low-power mode cut Iref to 46% and switched Rpar's return from about 700 ohm to about 2.7 kOhm, which raised the tank from about 350 to about 550 ohm. With all three blocks extracted it missed two rows at ss_085C_1v62: ``lp_s21`` read 9.62 dB (at least 10 dB) and ``lp_output_match`` -9.21 dB (at most -10 dB). Both were worst at 2.48 GHz, and every corner sloped the same way, so the tank sat below the band in this mode.

A partial Rpar step trades one row against the other and cannot meet both. Scratch runs of the extracted netlist at ss_085C_1v62, with only the length of the step's resistor changed, read:

=====================  ==============  ==============
xrpar_lp length (um)   lp S21 (dB)     lp S22 (dB)
=====================  ==============  ==============
2                      9.35            -10.13
6 (first cut)          9.62            -9.21
14                     9.83            -8.38
=====================  ==============  ==============

More current raised S21 by 0.35 dB for 7%, at 3.58 mW against the 3.6 mW bound at tt, and left S22 as it was.

The repair switches part of C1. In low power an nfet_01v8 on the out side opens and takes xc1_lp (7 x 7 um) out of the series arm, so C1 falls from 0.70 to about 0.56 pF. The smaller C1 steps the tap ratio up for the raised tank and lifts the tank's resonance back into the band. The switch sits at out's 0 V, so the full supply drives its gate, and it sits in an isolated p-well on vss, so out gains no junction on rfgnd. With C1 switched, the Rpar step helps both rows again. In the release run on the drawn blocks ``lp_s21`` reads 10.57 dB and ``lp_output_match`` -10.82 dB at ss_085C_1v62, the worst corner of each, after the low-power return was reordered (doc/notes/low_power_return_load.rst).

In high gain the switch is closed and C1 is 16.5 x 16.5 um plus 7 x 7 um, which keeps S21 within 0.11 dB of its value before the mode was added at every corner.

The figures come from ``signoff sim signoff/lovage_lna.toml sparam`` on the extracted blocks, from scratch runs of its extracted netlist with single devices changed, and from ``signoff run signoff/lovage_lna.toml --release`` on commit ee7b36c, on 2026-12-24.
