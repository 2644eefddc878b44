Fast power-up ramp steps
========================

The power_up bench ran its 1 us and 10 ms supply ramps on two amplifiers in one 10 ms transient, with steps of up to 5 us. The fast ramp's record then held about 100 points in its first 12 us, and after the start-up edge the steps grew to 0.4 us. Those steps overshoot the settled core current by about 0.2% in low power at tt_027C_1v80, so ``lp_startup`` read 0.211% there, while a run of the same ramp with steps of at most 5 ns reads 0.024% and rises monotonically to its final value.

Each ramp now has its own run, on one amplifier, and the fast one is held to steps of 20 ns, as the enable bench is. The fast ramp's settling error in low power at tt_027C_1v80 is then 0.029%, and the row reads the slow ramp's 0.038%, which comes from the supply's last 0.1% after the point where the ramp is taken to end. High gain reads 0.0351% before and after. The bench's CPU at tt fell from 104 s to 65 s for both modes, because the fast amplifier no longer rides through the slow ramp's 10 ms.

Other settling figures of the fast ramp, ``lp_startup`` at the held-out cold corner among them, were read on the coarse steps and may carry the same overshoot.

The figures come from ``signoff sim signoff/lovage_lna.toml power_up --corner tt_027C_1v80`` before and after the change, and from a scratch deck with the fast ramp alone at 20 ns and 5 ns steps.
