Planted faults on the macro
===========================

With the macro drawn, cells/lna.spice holds kit devices only and the benches simulate the macro's extraction, so the two circuit faults that patched it had to move to a slip that a simulated view still carries.

The drain coil's fault is now a slip in its model: cells/ld_coil.spice with the winding's length not divided by its trace width, which reads 14 times the drawn resistance. Every bench and the model bench include the model above the macro, so the row ``s21`` catches it (5.32 dB at ss_085C_1v62 in a scratch faults run on the macro, limit 10 dB).

The bias block's lp input was first moved to a slip in layout/lna.tcl, the lp riser dropped from the lp_core_n track, with ``lp_power`` as its row in signoff/lovage_lna.toml. Tried on a copy, the row gave no value: signoff refuses an extracted view that does not match its schematic ("build/netlists/lna.spice is not an extraction of this cell: 53 nets in the layout, 52 in the schematic"), so a slip that rewires the macro never reaches a bench. The fault is now ``lp_bias_inverted`` in signoff/lna.toml, where the macro's LVS catches it.

The replica drawn as bare islands (``replica_islands``) was caught by ``lp_power`` in signoff/lovage_lna.toml while the blocks were simulated alone. On the macro its build stops in ``lovage.extract`` ("X0 of lna touches a block's inner net but matches none of its devices"), because the macro's extraction puts the core's vbias label and ibias on one node. The islands shrink the core by 44 fingers while the macro's routes are drawn at the core's pin offsets, which is the likely cause; it was not traced further. It stays in signoff/lna_core.toml, where ``mirror_ratio`` catches it.
