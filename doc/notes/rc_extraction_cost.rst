Cost and capacitance of the core's RC view
==========================================

Magic's resistance extraction of the drawn core (``extresist all`` with no simplification) writes about 21,000 resistors and 14,000 nodes. With it in place of the capacitance view, one enable run at tt took 794 s of CPU against 67 s. The same extraction also gives every piece of a net a capacitance to the substrate whose sum runs several times over the net's own: 127 fF from the gate to sub against 21 fF in the capacitance-only run, and 172 fF against 2.6 fF on the tank. With those values the amplifier read S11 of -2.8 dB and S22 of -3.9 dB at tt.

``lovage.extract`` therefore takes every capacitance between two nets from a capacitance-only run of the same layout, and spreads a net's capacitance to the substrate over its pieces in the shares that the resistive run gives them. Coupling between two nets goes to each net's main node. The total then equals the capacitance view's, 1.797 pF for the core.

It then folds the wiring. A node that no device, port or coupling capacitor touches is removed by the star-mesh transform, which keeps the resistance between the remaining nodes exact, fewest neighbours first and none with more than 16, and its capacitance goes to its neighbours by conductance. The bodies of the MOSFETs and the terminals of shorted dummies, which carry only junction current, join their net's main node, and the substrate ring (sub), the replica's inner node (xb) and M1's drains (mid) are held as one node each, as the capacitance view holds them. The core then has 4,424 resistors and about 900 nodes. The resistance from the gate pin to M1's gates, from ibias to M2's and from src to M1's sources is the same before and after the folding to 0.001 ohm, and one enable run at tt took about 76 s with the bias block of 543 devices.

Two runs of ``make netlists`` on the same layout gave mirror ratios that differ by 0.001 (1.002 and 1.003 at tt_027C_1v80). Magic names the pieces of a net differently from run to run, and the cause of the difference was not looked into further.
