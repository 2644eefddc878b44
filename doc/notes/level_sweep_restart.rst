Level sweep restart
===================

The first cut of the model's single-tone sweep stepped the source with ``alter @vsrc[sin]`` between ``tran`` runs in one ngspice session. At tt_027C_1v80 it read the gain 0.5 dB above its small-signal value at -25 dBm and 1.4 dB above at -20 dBm, then 2 dB below at -15 dBm, with a slow drift over the 30 ns record. A cubic fit through those points gave an IIP3 near -12.6 dBm, under the specification's -12 dBm and 10 dB below the two-tone runs. The second ``tran`` does not start from a fresh operating point after ``alter``. It keeps the state that the first run left in the bias bypasses and Cblk, so each level inherited the previous level's charge. The same levels with the small level first then read 15.3 dB at -30 dBm, against 13.9 dB in a run of its own.

The fix steps a parameter with ``alterparam`` and follows it with ``reset``, so every level starts from its own operating point (``benches/model_sweep.spice``). The compression is then monotonic and cubic: 0.014, 0.045, 0.14 and 0.46 dB at -30, -25, -20 and -15 dBm, rising by a factor of about 3.2 for each 5 dB. The 7 ns record holds the last 10 whole cycles after the input network has settled.

The figures in this note come from scratch runs of the sweep deck on the extracted core at tt_027C_1v80, on 2026-12-24.
