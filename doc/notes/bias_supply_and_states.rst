Bias supply sensitivity and a second operating point
====================================================

The first beta multiplier had no cascodes and moved Iref by about 6% each way between 1.62 and 1.98 V at tt. DIBL in the L = 0.15 um wide device and channel-length modulation of the PMOS mirror caused it. Both NMOS branches now carry a cascode copied from the core's replica, the PMOS mirror runs at L = 2 um and the wide cascode at L = 0.5 um, which brought the spread to -2.5% and +1.7% in the bias block's own testbench. In the whole amplifier, after the later Rc and mirror changes, Iref moves by about 3% each way (doc/sweeps.rst).

A cascode on the wide branch alone, with its gate taken from a current-dependent resistor drop, gave a second low-current operating point (Iref of 4 uA at ff_m20C_1v62). Cascodes of the same form on both branches removed it.

With K = 4 the mismatch sigma of Iref was 8.5% in ten fixed-seed samples at tt. K = 8 brings it to 5.3%.

The figures in this note come from schematic runs with ``signoff sim`` during the first cut, on 2026-12-23.
