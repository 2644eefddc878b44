Views: noise parameters from five noise runs
============================================

ngspice's ``.sp`` analysis can print noise parameters beside the S-parameters, and the first cut of the views took them from there. Its NF at 2.44 GHz read about 0.07 dB under the noise bench's at tt_027C_1v80. Two things differ from a ``.noise`` run: the ``.sp`` noise takes the circuit temperature as the reference temperature instead of 290 K, and it leaves out the devices' flicker noise, which the ``.noise`` run counts. The share of each in the 0.07 dB was not split out.

The views therefore take their noise parameters from five ``.noise`` runs, with the source resistor held at 290 K as in the noise bench, each from a source of another admittance (50, 100 and 25 ohm, 50 ohm with 2 nH, and 50 ohm with 10 pF), and fit Fmin, Yopt and Rn to them at every frequency (``lovage/views.py``). A view is refused when the fitted parameters miss any run by more than 0.05 dB; the worst miss over the ten views was 0.0063 dB.

A second slip in the same cut shared the en and bypass pins between the port board and the noise board, so each board's pins were driven through the other's as well, and the noise runs disagreed with the noise bench. Each board now has its own en and bypass pins through its own resistors.

The figures in this note come from scratch runs of the views bench on the extracted blocks at tt_027C_1v80 and from ``make views`` on 2026-12-24.
