Views: the noise source's floating node
=======================================

The views bench runs its noise figures on a second board driven from a tuned source: a resistor, a series L and a series C ahead of the board's own Cblk. In the first cut the node between that C and Cblk had no dc path. ngspice's operating point stopped on "singular matrix" at ``xnoise_board.cblk_mid`` and fell back to source stepping, which landed the noise board's bias slightly off the port board's, so S21 of the view at tt_027C_1v80 came out 0.008 dB off the sparam bench's figure at 2.44 GHz.

The fix is ``Lfeed``, 1 H from that node to ground in ``benches/views.spice``. It gives the node a dc path, so the operating point is found directly and both boards sit at the same bias, and it is open at every frequency of the view. Its inductance is written with each noise run's source, and the source admittance that the noise parameters are fitted against counts it. After the fix the view's S21 and NF at 2.44 GHz equal the sparam and noise benches' (13.9320 dB and 1.6438 dB at tt_027C_1v80, extracted blocks), which ``tests/test_views.py`` checks.

The figures in this note come from scratch runs of the views bench on the extracted blocks at tt_027C_1v80, on 2026-12-24.
