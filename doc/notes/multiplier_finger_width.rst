Multiplier fingers unlike the core's
====================================

The bias block was first drawn with 5 um fingers while the core settled on 4 um fingers. The multiplier then held the gm of a 5 um finger constant, not that of M1's fingers, so the constant-gm bias no longer tracked the input device across the corners. The multiplier's unit and wide NMOS now use 4 um fingers at L = 0.15 um and the unit branch carries the core's Rc, so Mb and the multiplier's unit device share width, length and current density. The core current at tt moved from 3.26 to 3.40 mA with the same Rset.

The figures in this note come from schematic runs with ``signoff sim`` during the first cut, on 2026-12-23.
