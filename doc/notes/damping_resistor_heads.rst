Contact heads of the divider damping
====================================

R2, the damping in series with C2, was drawn as a res_generic_po of 2.2 by 1 um, 22 ohm of body. The kit's model of that resistor holds the body alone. Magic's RC extraction of the core read 73.6 ohm from the out pin to R2's upper end and 72.7 ohm from its lower end to C2's top plate, nearly all of it in the 2.15 um poly head and contacts at each end, so the branch held about 168 ohm where 22 ohm was meant. On the RC view with the drawn diffusion lengths, low-power S21 at ss_085C_1v62 read 9.69 dB against its limit of 10 dB, and high-gain S21 at tt 12.50 dB against 13.45 dB on the capacitance view.

A scratch split of that run, each net's wire resistors scaled by 0.001 in turn, gave the S21 at tt that each net's resistance costs: the out side of R2 0.32 dB, the c2_mid side 0.21 dB, src 0.27 dB, the gate 0.13 dB, the tank 0.08 dB, and ibias, vbias and vss less than 0.04 dB each.

R2 is now 22 um wide and 1.2 um long, 2.6 ohm of body, placed above C2 where the width fits, with via stacks across both heads, and out reaches its upper head through a 2 um met4 riser. The heads read 15.4 and 14.0 ohm, and the row ``divider_damping`` of signoff/lna_core.toml reads 31.5 to 32.4 ohm for the whole branch at its three corners. The output match and K near 5 GHz are held at that value by the amplifier's rows. cells/lna_core.spice gives R2 its drawn size, which the capacitance view takes as 2.6 ohm, so only the RC view simulates the damping as drawn.
