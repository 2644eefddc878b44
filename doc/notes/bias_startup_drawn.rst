Start-up of the drawn bias block
================================

The first sign-off run with lna_bias from its extraction missed the row ``startup`` at ss_m20C_1v62 and ff_m20C_1v62: 1 us after the fast supply ramp the core current was still zero (100% from its final value), and it came up between 2.1 and 3.0 us. On the schematic the same corners read 0.036% and 0.127%.

During the 1 us ramp the start-up kicks once, lifts gate_n to about 0.54 V and lets go while the supply is still too low for the loop to run. gate_n then rides up with the supply to about 0.67 V at -20 C and 1.62 V, above the sense inverter's trip point near 0.6 V, so kick stays low until gate_n leaks down through the unit branch. The schematic parks there too (0.645 V) and started 0.3 us after the ramp, with 0.7 us to spare. In the drawn block kick ran on a channel track across the whole cell, 162 um of metal3 between the en_n and gate_n tracks, and carried 37 fF, 29 fF of it coupled to those two nets, against a few fF of device capacitance on the schematic. The weak pull-up (0.42/4 um) then took 0.7 us to raise it, and falling gate_n pulled it back, so the kick came 1.4 us after the ramp.

Two changes fixed it. The sense pair moved to the right end of the switch row, above the start-up NMOS, and kick's track now runs only 22 um between them, which leaves 10.8 fF on kick. That alone still missed (the kick came at 1.76 us), because the pull-up was the limit. The pull-up is now 0.42/1 um, four times stronger, and kick rises within 0.4 us of the trip. The trip point itself hardly moves with the sizes, since it lies in the pull-down's subthreshold region: scratch runs that also weakened the pull-down from 1/0.15 um to 0.42/0.5 or 0.42/1 um moved the kick by under 0.05 us.

After the fix, with the extracted blocks, the row reads 0.032% to 0.135% at the five corners and 0.029% to 0.063% at the seven crossings, and the sense branch draws 0.83 uA at most once the bias runs (ss_085C_1v98_low), against 0.21 uA before.

The figures in this note come from the sign-off run of signoff/lovage_lna.toml and from ``signoff sim`` of the power_up and enable benches at the corners and crossings, on the extracted blocks, and from scratch runs of the power_up deck at ss_m20C_1v62 with the extracted bias edited, on 2026-12-24.
