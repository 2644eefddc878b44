Wiring resistance of the core
=============================

The core was signed off on a capacitance-only extraction, which leaves out the resistance of its metal. An RC extraction of the first drawing (``parasitics = "rc"`` in a scratch copy of signoff/lna_core.toml, then ``python3 -m lovage.wiring`` on ``signoff extract``'s netlist) put 12 to 16 ohm between the bottom plates of Ccas, Cb and C2 and the vss pin, because every plate returned through one met2 bus 0.8 um wide and about 100 um long. ibias reached M2's gates through a met3 bus 0.9 um wide fed from its far end.

The plates now return through a met5 band over the top of the ring. Each of Ccas and Cb joins it through a met3 tab under its bottom plate with via3 and via4 arrays, C2 through a met5 riser beside C1, and the band meets the met2 bus below the ring in a 2.5 um riser of met2 to met5, where the vss pin now sits. ibias runs along the M2 row in met5 over a met4 strap, with a pad of via arrays under the pin, and the src bus's met3 reaches down over the ring.

A first redraw also gave M2 a gate bar at every other strip, ran the met5 ibias feed over the tank bus, and laid met3 and met4 of src under the gate line. It put 20 fF more on the tank (18 fF of it to ibias, from the bars beside M2's drain stubs) and 14 fF more from gate to src, and on the capacitance view high-gain S22 rose from -15.5 to -13.6 dB at tt and low-power S22 missed its row at ss_085C_1v62 (-9.5 dB). Those three were taken out. The core now has 8 fF more on the tank and 2 fF more on the gate than the first drawing.

.. list-table::
   :header-rows: 1

   * - RC extraction of lna_core (ohm)
     - first drawing
     - now, ``make netlists``
     - budget
   * - gate pin to M1's gates tied
     - 4.399
     - 4.405
     -
   * - of which in the fingers' own contacts and poly
     - 3.989
     - 3.993
     -
   * - the rest, in the wiring
     - 0.410
     - 0.412
     - 1
   * - ibias pin to M2's gates tied
     - 5.667
     - 4.874
     -
   * - the rest, in the wiring
     - 1.679
     - 0.881
     - 1
   * - src pin to M1's sources tied
     - 0.997
     - 1.002
     -
   * - src pin to each finger with equal shares, worst
     - 1.482
     - 1.486
     - 0.5
   * - vss pin to Ccas bottom plate
     - 15.107
     - 1.119
     - 3
   * - vss pin to Cb bottom plate
     - 12.009
     - 0.421
     - 3
   * - vss pin to C2 bottom plate
     - 15.961
     - 1.591
     - 3
   * - out pin to C1 bottom plate
     - 0.310
     - 0.339
     - 3

Magic places each finger's gate terminal at the middle of its channel, so the RC extraction holds each finger's gate contact and poly head (221 ohm) and half of its 643 ohm of channel poly, 542 ohm a finger and 3.99 ohm over 136 fingers. No wiring can lower that part, so the 1 ohm budgets are held on the rest. A finger contacted at one end has a third of its channel poly, so the extraction overstates the gate resistance by about 0.8 ohm, and the gate-resistance estimate Rg of cells/lna.spice is now 1 mOhm. A scratch extraction of single devices (w of 2, 4 and 8 um, nf = 4) gave 160.7 ohm per um of finger, half of the poly's 321 ohm per um.

The src figure misses its 0.5 ohm. About 0.6 ohm of the tied figure lies in the first resistors of the source terminals, the diffusion contacts of the fingers, and 0.37 ohm in the wiring beyond them. With the met3 and met4 of src laid under the gate line the worst finger read 1.04 ohm, at the cost of the gate-source capacitance above. The worst finger now sits 1.49 ohm from the pin at 1 A, about 6 mV at the core current, and the src budget stays unmet. The RC view of the amplifier puts 0.27 dB of S21 at tt in the src wiring (doc/notes/damping_resistor_heads.rst).
