Finger reading and junction perimeters
======================================

The first cut kept Mb and Mbc at two fingers because a single finger seemed to take another model bin than M1. A check deck run with `signoff sim` at tt_027C_1v80 (Vgs 0.75 V, Vds 0.6 V) found 29.75 uA in each 4 um finger whether the device had 1, 2 or 68 fingers, because signoff runs ngspice in its HSPICE-compatible mode. Plain ngspice without that mode read the same deck as 29.75 uA for one finger and 36.6 uA for each finger of the 2- and 68-finger devices. Run decks through signoff, or in the same mode, to agree with the sign-off. Mb and Mbc keep two fingers, so they have the same form as M1 and M2 in either reading.

The nfet_01v8 model cards set permod = 1, so the junction perimeters pd and ps include the gate edges, and a perimeter smaller than the gate width is clipped. Every perimeter in the cells includes the gate edges.
