Replica stack above the supply
==============================

The first replica stack put a diode-connected Mbc on top of a diode-connected Mb. In this kit nfet_01v8 needs 0.71 to 0.82 V of Vgs at 10 to 12 uA/um, so the stack needed 1.61 V at tt and 1.72 V at ss_m20C_1v62. With the PMOS output of the bias above it and a 1.62 V supply, Iref fell to 24 uA at ss_m20C_1v62 and the output PMOS was 72 to 212 mV short of saturation at every 1.62 V corner.

The fix turns the stack into a low-voltage cascode. Iref enters at the cascode gate (ibias) and drops through Rc (res_high_po) to vbias, which is the drain of Mbc and the gate of Mb. M1 still runs at the Vds of Mb because M2 and Mbc carry the same current density, and the bias block's unit branch copies the same Rc and devices. Rc was first 5.9 kOhm, which put the cascode gate at 1.27 to 1.53 V and took the bias block's PMOS mirror out of saturation at the hot 1.62 V corners. At 3.4 kOhm, with the PMOS mirror widened to 240/2 um, the cascode gate sits at 1.17 V at tt, and every device keeps at least 185 mV over Vdsat at the five corners and 130 mV at the crossings. I(M1) stays within 3% of 34 Iref.

The figures in this note come from schematic runs with ``signoff sim`` during the first cut, on 2026-12-23.
