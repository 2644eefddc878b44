Switch of the cascode lift
==========================

In low power Iref falls to about 46%, so the lift Iref Rc of the cascode gate, and the same drop in the bias block's unit branch, would fall from about 0.36 V to about 0.17 V. Each drop therefore gains a second resistor (3.04 um, about 3.7 kOhm) that a switch shorts in high gain.

The first cut shorted the added resistor with an nfet_01v8 whose source sat on vbias, with lp_n on its gate. vbias is 0.79 to 0.86 V and the body is at 0 V, so the switch had under 1 V of gate drive against a threshold raised by body effect. On the schematic in high gain the lift rose from 0.375 to 0.405 V at tt_027C_1v80 and from 0.391 to 0.611 V at ss_085C_1v62, and the core current fell by 9 to 17%.

The switch is now a pfet_01v8 (8 fingers of 5 um) across the upper resistor, with its source and its own n-well on ibias and lp on its gate. It sees about 1.2 V of gate drive with no body effect and reads about 200 ohm on. The lower resistor was shortened from 2.4 to 2.21 um, so the lift with the switch closed is within 10 mV of its value before the mode was added. In the bias block the same pair sits on cascode_gate, so the unit branch still copies the core's replica.

The figures come from operating points of the schematics at the five corners, on 2026-12-24.
