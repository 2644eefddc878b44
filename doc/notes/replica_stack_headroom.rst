Replica stack above the supply
==============================

The first replica stack put a diode-connected Mbc on top of a diode-connected Mb. In this kit nfet_01v8 needs 0.71 to 0.82 V of Vgs at 10 to 12 uA/um, so the stack needed 1.61 V at tt and 1.72 V at ss_m20C_1v62. With the PMOS output of the bias above it and a 1.62 V supply, Iref fell to 24 uA at ss_m20C_1v62 and the output PMOS was 72 to 212 mV short of saturation at every 1.62 V corner.

The fix turns the stack into a low-voltage cascode. Iref enters at the cascode gate (ibias) and drops through Rc (res_high_po, 5.9 kOhm) to vbias, which is the drain of Mbc and the gate of Mb. The cascode gate then sits 0.55 V above vbias at tt, near 1.1 to 1.2 V, and M1 still runs at the Vds of Mb because M2 and Mbc carry the same current density. The bias block's unit branch copies the same Rc and devices. I(M1) runs 2.2% below 34 Iref because Mbc sits at a lower Vds than M2.

The figures in this note come from schematic runs with ``signoff sim`` during the first cut, on 2026-12-23.
