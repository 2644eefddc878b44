Drain coil
==========

Ld is the project's own spiral, an octagon of met5 with met4 beneath it in parallel, joined by via4 along every straight side. Its inner end is brought out by a met3 underpass that crosses three turns. The geometry is held once, as the ``ld_`` parameters at the top of ``cells/ld_coil.spice``, and ``layout/ld_coil.tcl`` reads those lines to draw it, so the model and the drawing cannot drift apart.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - shape
     - octagon (``ld_sides`` 8)
   * - turns
     - 4
   * - trace width, spacing
     - 14 um, 2 um
   * - outer, inner size
     - 262 um, 138 um across the flats
   * - metals
     - met5 over met4, underpass met3 12 um wide
   * - drawn size
     - 262.0 by 274.0 um with the pins

Both pins are labelled on met5 at the bottom edge. Pin a is the outer end and pin b the inner end, 3 um apart.

Model
-----

The subcircuit ``ld_coil a b sub`` has the form of the kit's ``sky130_fd_pr__ind_05_125``: the winding as two series halves of L and R, a branch across the ends through the underpass, and an oxide capacitance with a substrate resistance from each end to sub. The values come from the drawn geometry:

- The inductance is the current-sheet expression of Mohan, Hershenson, Boyd and Lee ("Simple Accurate Expressions for Planar Spiral Inductances", IEEE Journal of Solid-State Circuits, 1999), with the octagon or square coefficients, from the turns, the mean diameter and the fill ratio.
- The winding resistance is the centre-line length over the width, with met5 (28.5 mOhm per square, 1.26 um) and met4 (47 mOhm per square, 0.845 um) in parallel. Each film carries its current within one skin depth at 2.44 GHz, as in Yue and Wong ("Physical Modeling of Spiral Inductors on Silicon", IEEE Transactions on Electron Devices, 2000), which is pessimistic for films this thin. The underpass adds its own met3.
- The capacitance across the ends is the underpass's overlap with the turns that it crosses, through the oxide between met3 and met4. Turn-to-turn side capacitance is left out.
- The oxide capacitance of each end is ind_05_125's 357 fF scaled by metal area and by the height of the lowest metal over the substrate. The substrate resistance is its 3.67 kOhm scaled by the inverse of metal area.
- The routes to the coil add 1 nH per mm with the resistance of 10 um of the coil's metals, half at each end. ``ld_route_length`` is 400 um, the macro's drawn tank and vddl routes.

The metal values are the kit's typical ones, and none of them follows a corner yet. To apply the equations to another coil, give the instance parameters ``sides``, ``turns``, ``width``, ``spacing``, ``outer``, ``top``, ``bottom`` (0 for no second metal), ``under``, ``under_width``, ``top_sheet``, ``bottom_sheet``, ``under_sheet``, ``route_length`` and ``route_width``.

Figures at 2.44 GHz
-------------------

The figures are read between a and b with b and sub grounded, the way the tank uses the coil, by ``tests/test_coil.py`` and a scratch ngspice run of the same model. The routes are 400 um.

.. list-table::
   :header-rows: 1

   * - figure
     - with routes
     - coil alone
     - budget
   * - inductance
     - 4.94 nH
     - 4.54 nH
     - 4.94 nH with routes, the tank's choice
   * - Q
     - 9.68
     - 10.30
     - at least 8
   * - parallel resistance
     - 740 ohm
     - 723 ohm
     - at least 600 ohm
   * - self-resonance
     - 11.4 GHz
     - 11.4 GHz
     - at least 7.44 GHz

The metal's series resistance is 5.69 ohm with the routes. The substrate branches under each end bring Q down from about 14 for the metal alone, and a wider or larger coil loses there what it gains in the metal. In the first search, at 2 um spacing and 5.3 nH, every width from 13 to 16 um gave a Q within 0.05 of the 14 um coil's. Without the skin-depth factor, the winding would be 23% less resistive.

The kit's coil
--------------

The same model applied to ``sky130_fd_pr__rf_test_coil2`` (octagon, 5 turns of 10 um met3 at 5 um spacing, 125 um inside and 265 um outside) is compared with ind_05_125 in ngspice.

.. list-table::
   :header-rows: 1

   * - figure
     - ld_coil on coil2
     - ind_05_125
   * - inductance at 2.44 GHz
     - 6.37 nH
     - 6.72 nH
   * - Q at 2.44 GHz
     - 4.02
     - 12.97
   * - parallel resistance
     - 417 ohm
     - 1344 ohm
   * - series resistance
     - 19.72 ohm
     - 3.55 ohm
   * - self-resonance
     - 11.2 GHz
     - 6.5 GHz

The model's inductance is 5% below the kit's. By hand, 3231 um of 10 um met3 at 47 mOhm per square is 15.19 ohm, and the model's winding reads 18.56 ohm with the skin-depth factor (19.72 ohm with a met2 underpass). The kit's model holds 3.55 ohm, so its Q of 13 cannot be reached in met3, and neither the kit's coil nor its model is used for Ld.

Layout checks
-------------

``make layout`` draws the coil with the other blocks, and ``layout/lna.tcl`` places it on the macro's tank and vddl pins in the assembly, whose configuration runs Magic's full DRC and the kit's KLayout deck on it. Magic extracts any drawn coil as a short between its ends, so the coil has no LVS of its own. The benches simulate the model from ``cells/lna_top.spice``, the level above the macro.

Choice of the inductance
------------------------

The first coil, 275 um outside, gave 5.30 nH with 300 um of routes, the ideal Ld of the blocks' release. On the macro's extraction the drawn tank route, the bypass block's tank bus and Rpar add about 200 fF to the tank, and with the routes at their drawn 400 um the coil read 5.40 nH, so the tank sat low and the output match failed at ss_085C_1v62 (S22 -9.84 dB in high gain and -8.27 dB in low power, limit -10 dB). A sweep of the outer size on the macro with the sparam bench put the balance near 262 um, where the worst S22 over the five corners is -12.4 dB at ss_085C_1v62 and -12.0 dB at ff_m20C_1v98 in low power.
