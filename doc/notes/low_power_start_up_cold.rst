Low-power start-up at the cold, high-resistance corner
======================================================

A scratch corner outside the project's set, ss at -20 C and 1.62 V with high resistors and capacitors, gives the bias its least current in low power (Iref near 39 uA). There ``lp_startup`` read 3.89% with the bias block drawn in 10 um fingers and 2.74% once it was redrawn in 50 um fingers, against the row's 2%. The five corners read 0.50% at worst.

During the 1 us supply ramp, coupling from the rising supply through the wide mirror lifted cascode_gate, and gate_n with it through the drop resistors, to about 0.67 V while no current flowed. That is above the sense trip near 0.6 V, so kick stayed low until the ramp ended and gate_n leaked down, and the kick came about 0.15 us after the ramp. The bias block itself then settled within 0.2 us, but at that current Iref still had to charge the core's Ccas and Cb, and 1 us after the ramp the core current was 2.7% short.

xhold, a 2 pF MIM capacitor (42 by 24 um) from cascode_gate to vss over the upper half of the mirror row, now holds gate_n near 0.24 V during the ramp. kick rises while the supply is at about 1.3 V, and the bias runs before the ramp ends. Scratch runs with a capacitor on cascode_gate at the same corner read 4.1% with 0.5 pF, 0.13% with 1 pF and 0.25% with 2 pF, so the drawn value keeps the MIM's low corner well above the size at which a small capacitor makes the start-up later instead of earlier.

With xhold, ``lp_startup`` reads 0.04% to 0.21% at the five corners, 0.03% to 0.20% at the seven crossings and 0.04% to 0.25% at four cold scratch corners (ss at 1.62 V with high passives, ss at 1.98 V with low and high passives, ff at 1.98 V with high passives, all at -20 C). The high-gain start-up reads 0.042% at worst at the five corners.

The figures come from ``signoff sim`` of the power_up bench on the extracted blocks, from a scratch copy of runs/crossings.toml with the cold corners, and from scratch runs of the fast ramp that saved the bias block's inner nets, on 2026-12-24.
