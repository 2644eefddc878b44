Output match
============

The first divider kept a tap ratio near 3 for stability, and S22 read -6.7 to -7.4 dB. A fit of a lumped tank to the sparam bench's output impedance put the tank's own loss near 515 ohm, the coil's 736 ohm in parallel with about 1.7 kOhm from the cascode, so the full match needs a tap ratio near 10. That match without any loading (C1 0.77 pF, C2 1.12 pF) gave S22 of -15 dB at ff_m20C_1v98 and ss_085C_1v62 and 0.9 dB more S21, but the lumped model put S22 near -11.5 dB with the MIM capacitors 10% high, because the loaded Q is about 2.8. These first runs were on the schematic before the core was drawn. The recorded rerun on the later tree (doc/sweeps.rst) reads -9.6 dB for the same divider at ff_m20C_1v98.

Rpar, a 700 ohm res_high_po across Ld, brings the tank's loss near 280 ohm and its loaded Q near 1.5. On the schematic C1 (0.73 pF) and C2 (0.36 pF) matched that to 50 ohm, with S22 of -14.8 to -22.6 dB at the five corners. On the extracted core the drawn wiring moved the match, and S22 read -9.4 dB at ss_085C_1v62. A set of drawn sizes run on the extracted core at the five corners settled on C1 of 18.5 um (0.70 pF) and C2 of 16.5 um (0.55 pF), with S22 of -12.4 dB at worst (ss_085C_1v62). In the two-tone runs of the output sweep, IIP3 moved by at most 0.6 dB between the first divider, the unloaded full match and the loaded matches, so the output swing does not set IIP3 at these gains. R2 stays, because without it K fell to 0.64 near 5 GHz at ff_m20C_1v98 with 2 nH vss wires.

The sweep is recorded in doc/sweeps.rst (``make output_sweep``). The lumped fit and the first sweep points were run on a scratch copy with the divider as parameters, on the schematic.
