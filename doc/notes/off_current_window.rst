Negative off current
====================

The first enable runs read the supply current with en low as -3.3 nA at ss_m20C_1v62 and -1.5 nA at ff_m20C_1v62. Two things caused it. Trapezoidal integration rang from point to point on the supply bondwire against the decoupling, by about 20 to 50 nA, and the off window ran up to the en crossing, so it took in the first nanosecond of the edge. The enable and power-up benches now use Gear integration, and each off window ends 20 ns before the en crossing. The off current then reads 0.06 to 4 nA at the five corners.

The figures in this note come from schematic runs with ``signoff sim`` during the first cut, on 2026-12-23.
