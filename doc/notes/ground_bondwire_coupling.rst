Coupled ground bondwires
========================

The first board modelled chip ground as four uncoupled 1 nH bondwires, and the amplifier met K and S12 with little margin. Parallel bondwires at a normal pad pitch couple to each other, which raises the inductance that the load current sees on its way back to package ground. With a coupling of 0.2 between neighbours, K fell to 0.87 near 4 GHz and S12 to -29.5 dB at ff_m20C_1v98. The board now has six vss bondwires with neighbours coupled by 0.2 and wires further apart by 0.2 over their distance, about 0.26 nH for the group. K is then 1.27 and S12 -30.8 dB at ff_m20C_1v98. K reaches 1 where the group nears 0.31 nH, so the package must hold the vss group at or below 0.26 nH, coupling included.

Later the rfin pad and the core's substrate moved to rfgnd, a ground of their own (input_pad_ground.rst and core_substrate.rst), and K and S12 now hold with every vss wire at 2 nH and more (doc/sweeps.rst). The 0.26 nH requirement no longer applies.

The figures in this note come from schematic runs with ``signoff sim`` during the first cut, on 2026-12-23.
