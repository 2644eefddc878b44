Macro floorplan
===============

Design
------

``layout/lna.tcl`` draws cell lna from the three blocks' GDS, so ``make layout`` runs it after the block scripts. The macro is 478 by 506 um (0.242 mm2 of the 0.30 mm2 budget) with the coil square and the pads. The RF pads stand along the bottom edge with rfin under the core's gate. The bypass block is turned a quarter left beside the core, so its gate faces the gate route below the row and its tank faces the tank route above it. The core's vss band runs between the two routes across the core and the gap to the bypass block. The coil square takes the top right, and the bias block, the five vddl MIMs and Rdamp fill the column to its left. Supply and logic pins are on the left edge.

The drain coil is not in the macro. Its square is left empty but for the tank and vddl pins on its bottom side, which the script places under the coil's own pins a and b, read from the labels of ``build/layout/ld_coil.gds``. The tank bar runs in met5 under the square from the bypass block's tank, past the strap that rises from the C1 top plate, to the tank pin. The vddl band comes from the decoupling column above it, turns down just left of the square and runs in met5 between the tank bar and the square to the vddl pin, so the two routes never cross. Rpar stands above the bypass block, between the block's tank and its rpar_return.

Pins
----

Positions are in um from the macro's lower left corner.

=======  ============  =====  ==============================================
pin      side          metal  position
=======  ============  =====  ==============================================
rfgnd    bottom        met5   pads at x 90.8 to 156.8 and 250.8 to 316.8
rfin     bottom        met5   pad at x 170.8 to 236.8
rfsrc    bottom        met5   pad at x 330.8 to 396.8
rfout    bottom        met5   pad at x 410.8 to 476.8
vss      left          met5   y 84 to 90, on a spine 8 um wide up to y 491
bypass   left          met3   y 80.0 to 80.6
en       left          met3   y 81.4 to 82.0
lp       left          met3   y 105.25 to 105.85
vdd      left          met3   y 494 to 498
vddl     coil square   met5   x 288.52 to 300.52, y 206 to 216
tank     coil square   met5   x 303.52 to 317.52, y 206 to 216
=======  ============  =====  ==============================================

Every pad is 66 um of met5 with a 60 um passivation opening (glass, 76/20). The kit's only pad rule in the KLayout deck is 1.27 um between openings. A 25 um bond wire leaves a ball of about 50 um, so 60 um is the smallest opening that still takes the bonder's placement error. The pads stand at an 80 um pitch. The rfin pad and both rfgnd pads sit on one metal1 shield on rfgnd, which also joins the rings of the core and the bypass block.

The coil square spans x 178 to 478 and y 206 to 506 (``coil_size`` in the script). Its bottom side is 103 um from M1, 128 um from the gate route and 138 um from the rfin pad. The tank and vddl pins take the widths of the coil's pins, 14 and 12 um with 3 um between them, so the coil lands on nothing else. If the coil is redrawn with b to the right of a, the script stops, because the vddl run would then have to cross the tank bar.

Substrate
---------

The core, the bypass block and the shield region lie under the substrate isolation layer (81/53, ``isosub`` in Magic), so extraction keeps rfgnd and vss apart. Magic reads ``isosub`` and ``dnwell`` onto one plane, so an ``isosub`` drawn over the core's deep n-wells replaces them, and M2's isolated p-well then falls onto rfgnd. The script therefore cuts the deep n-wells out of the ``isosub`` shape. Rpar, the bias block, the MIMs and the rfsrc and rfout pads stay outside on the vss substrate.

Assembly
--------

The same script then draws ``lna_assembly``, the cell that an SoC takes: the macro as instance ``xmacro`` at the origin and the coil as ``xcoil``, centred across the square with its pins on the square's bottom edge (coil origin at x 328, y 349 for the 262 um coil). The assembly's outline is the macro's, 478 by 506 um. Its pins are the macro's on the same shapes, less tank and vddl, and ``build/layout/lna_assembly.lef`` holds obstructions over the coil and the rest of the macro.

Magic writes a cell that it read from GDS without ``gds readonly`` from its own paint on any later write, and the kit's high-poly resistors then lose their rpm (86/20), which KLayout's deck reports as rpm.1a. The script therefore drops every cell after writing lna and reads ``lna.gds`` and ``ld_coil.gds`` back read-only, so the assembly copies the macro unchanged.

``cells/lna_assembly.spice`` holds the macro and the coil as an empty subcircuit on tank and vddl, since the kit has no inductor device and LVS refuses ideal elements. Magic extracts the drawn coil as a short between tank and vddl, so LVS of the assembly cannot pass, and neither can the coupling row, which needs the tank net by name. Both stand in ``signoff/pending`` under 'tool:' reasons. ``tests/test_assembly.py`` checks what LVS cannot:

==========================  ============================================================
test                        checks
==========================  ============================================================
test_two_instances          the assembly holds exactly xmacro (lna) and xcoil (ld_coil)
test_coil_touches_only_...  on every layer, the coil touches the macro only inside the
                            tank and vddl pin boxes, and touches both
test_macro_is_lna           the XOR of every layer of the macro, flattened, against
                            ``lna.gds`` is empty
==========================  ============================================================

Two planted cases in the same file show that the checks catch a met5 sliver from the coil to the vss spine and a met5 shape of the macro moved by 1 um.

Results
-------

``signoff run signoff/lna.toml -j 2`` ends in SIGNOFF PASS with DRC (KLayout and Magic), LVS, extraction and the LEF check. The extracted gate-to-tank capacitance (rfin to tank) is 0.0042 fF, against the row's 0.2 fF. The extraction puts 87 fF between rfin and rfgnd, 18 fF between rfin and vss, 71 fF on rfsrc and 79 fF on rfout to vss, and 222 fF between rfgnd and vss. The tank's wiring holds 390 fF in all, 20 fF more than with the pins at the strap, of which 8.9 fF is to vddl along the run beside the tank bar.

``signoff run signoff/lna_assembly.toml -j 2`` ends in SIGNOFF OPEN. DRC (KLayout and Magic), extraction and the LEF check pass, and LVS and the spec are open on their pending rows.

Rules met on the way
--------------------

- A via4 area under 1.18 um gives no cut and no DRC error. The vddl feeds of Rdamp and of the bias block's vdd track were open, and only LVS showed it. Each via4 now sits on a metal4 pad at least 1.6 um across.
- Via drops of 0.37 um at the ends of lone metal3 stubs broke met3.6 (0.24 um2). They are 0.5 um.
- A metal5 sliver 0.05 um wide was left between the Rdamp feed and its via stack (met5.1).
- Metal4 tracks crossed a metal4 vddl riser and shorted en_core, lp_core and lp_core_n to vddl, which LVS reported as unmatched nets. The riser is metal2.
