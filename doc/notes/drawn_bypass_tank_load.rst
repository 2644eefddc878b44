Tank load of the drawn bypass block
===================================

With all three blocks drawn, every row still holds, but the output match and the bypass match lost margin against the runs with lna_bypass and lna_bias from their schematics: high-gain S22 at ss_085C_1v62 moved from -14.6 to -10.7 dB (row: at most -10 dB) and at tt_027C_1v80 from -24.6 to -14.7 dB, bypass S21 at ss_085C_1v62 from -5.11 to -5.64 dB (at least -6 dB), and bypass S11 at ff_m20C_1v62 from -11.0 to -9.0 dB (at most -8 dB).

The drawn bypass block loads the tank with more capacitance than its schematic. A scratch .ac run of lna_bypass alone in high gain at tt_027C_1v80 (en high, bypass low, the gate at 0.55 V, the tank at 1.8 V with 1 V of AC and Rpar's 542 ohm to rpar_return) reads Im(Y)/omega at the tank port of 14.6 fF on the schematic and 61.1 fF on the extraction. Most of the difference is the dc block's plate on the switch side: in high gain that node is held at vdd only through 50 kOhm, so its 32 fF to sub (rfgnd) and 8 fF to the path's middle hang on the tank in series with the 3.2 pF block. The tank resonates with about 0.76 pF at 2.44 GHz with Ld of 5.6 nH, so 47 fF more lowers its centre by about 3%, which is what moves S22 and the bypass match.

This release keeps Ld at 5.6 nH and Lg at 8.2 nH, chosen on the schematics of lna_bypass and lna_bias, since every row holds. Choosing Ld again on the drawn blocks, or a dc block that puts less of its plate capacitance on the tank, is the repair; it was not run here.

The figures in this note come from the release run of signoff/lovage_lna.toml on the drawn blocks, the bypass sweep of doc/sweeps.rst on the schematics, and the scratch .ac run above, on 2026-12-24.
