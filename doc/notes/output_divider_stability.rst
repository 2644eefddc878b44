Output divider and stability
============================

With the tap ratio set for the full match (n near Rp/50) and Ld at 4 nH, the first cut was unstable and leaky. The lower tap ratio of the fix gives up the 50 ohm output match (S22 of -6.7 to -7.4 dB in the sign-off run), which no row bounds. K fell to -0.48 near 3 to 4 GHz and S12 was -27 dB at ff_m20C_1v98. The load current from rfout returns through the four vss bondwires (0.25 nH together), and the rfin and rfsrc pads, the bulk of M1 and the cascode bypass couple that ground bounce back into the input. With the vss wires at 0.1 nH K rose to 3.2, and with the pads on an ideal ground S12 reached -31 dB, which located the path.

The fix lowers the tap ratio to near 3 (C1 1.27 pF, C2 0.73 pF plus the pad), raises Ld to 6 nH to win the gain back, uses the largest allowed Ccas (9.8 pF), and puts a 22 ohm res_generic_po (R2) in series with C2. R2 gives the output port loss out of band and costs 0.9 dB of S21. Without R2, K stays below 1 at the final divider. On that first board, with four uncoupled vss bondwires, the schematic then read K of at least 1.39 and S12 of at most -30.9 dB at ff_m20C_1v98. The note on coupled ground bondwires covers the board that replaced it.

The figures in this note come from schematic runs with ``signoff sim`` during the first cut, on 2026-12-23.
