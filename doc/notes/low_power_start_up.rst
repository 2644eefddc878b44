Start-up in low power
=====================

The first run of the power_up bench with lp high missed ``lp_startup`` at ss_m20C_1v62 (2.24%) and ff_m20C_1v62 (2.03%), against 0.10% and 0.14% in high gain.

The bias starts as late in both modes. During the 1 us ramp gate_n rides up to about 0.67 V with no current flowing, above the sense inverter's trip point, so kick stays low until gate_n leaks down, and the start-up kicks about 0.4 us after the ramp ends (doc/notes/bias_startup_drawn.rst). After the kick, Iref charges Ccas (9.8 pF) and Cb (5 pF). In low power Iref is half, so the charge takes twice as long, and 1 us after the ramp the core current was still 2 to 3% short.

The sense pull-up is now 0.42/0.5 um, twice as strong, and kick rises within 0.2 us of the trip. A scratch run of the extracted netlist at ss_m20C_1v62 with only that device changed moved the kick from 1.38 to 1.18 us and the error at 1 us after the ramp to 0.11% in low power and 0.001% in high gain. In the release run on the drawn blocks ``lp_startup`` then reads 0.50% or better at every corner (0.20% at ss_m20C_1v62, 0.06% at ff_m20C_1v62). The stronger pull-up costs sense-branch current once the bias runs: 1.6 uA in high gain and 2.5 uA in low power at ff_m20C_1v98, against 0.63 uA before.

The figures come from ``signoff sim signoff/lovage_lna.toml power_up`` on the extracted blocks and from scratch runs of its extracted netlist with the saved nodes of the fast ramp, on 2026-12-24.
