Output mirror at the mixed-process corner
=========================================

The fs and sf crossings were first run on the 240/2 um lvt mirror. At fs_085C_1v62_low, xpmos_unit and xpmos_out sat 39 mV over Vdsat with Iref at 145 uA, under the 100 mV of the headroom row, and the supply current with en low read 0.53 uA against the 1 uA row. fs_085C_1v62_high read 115 mV. Every other figure met its row at the four new crossings.

At fs_085C_1v62_low the cascode gate that the replica sets sits at 1.29 V, 56 mV above its value at ff_085C_1v62_low, because the kit's fs nfet needs 67 mV more gate voltage than its ff nfet at the same current. The drain of each output device is then only 0.30 V below vdd, while the lvt devices need their largest Vdsat of all corners there, 0.26 V at 145 uA. The kit also gives pfet_01v8_lvt its lowest threshold at fs (0.20 V at 85 C, against 0.27 V at ff), so each device leaks 0.25 uA with its gate at vdd, and with en low both xpmos_unit and xpmos_out have the whole supply across them.

A regular-Vt pfet_01v8 of the same size leaks far less, but its threshold near 1 V puts gate_p 1.1 to 1.3 V below vdd. gate_p is the drain of xcascode_wide, which then read -125 mV of margin at sf_085C_1v62_low and -119 mV at ss_m20C_1v62. A wider lvt mirror alone leaks in step with its W/L, and at 1200/2 um the off current read 2.5 uA at fs_085C_1v62_low.

The mirror is now 1200/2 um in pfet_01v8_lvt, 120 fingers of 10 um, with L kept at 2 um for supply rejection. xsource_switch, a pfet_01v8 of 480/0.25 um driven by en_n, feeds the sources of xpmos_unit and xpmos_out, and xoff_source holds those sources at vss with en low, so neither device has a voltage across it. At L = 0.25 um the switch leaks about four decades less than at minimum length. xpmos_diode stays on vdd through xsource_replica, an always-on copy of half the width, so both sources sit the same 2 to 4 mV below vdd. Rset was lengthened from 3.2 to 3.28 um to bring Iref back to 112 uA at tt. The three mirror devices take 7200 um² of gate instead of 1440 um².

Earlier arrangements of the switch read 0.5 to 0.8 uA in the enable bench. With all three sources switched, gate_p at vdd leaked through xpmos_diode into them. With gate_p tied to the switched sources instead, the floating node decayed slowly through the leakage, and the displacement current that it drew from vdd filled the off window. Every node of the mirror is now held with en low.

Iref rises with the fix, from 145 to 151 uA at fs_085C_1v62_low, because the unit branch is no longer starved by a mirror at the edge of saturation. That raises the cascode gate and takes back part of the gain in Vdsat, so the margin ends at 138 mV.

The wider mirror also lifted gate_n to 0.65 V during the 1 us supply ramp at ss_m20C_1v62, above the level at which kick rises, and the core started 0.95 us after the ramp (1.70% in the startup row). xsense_pulldown is now half a unit finger, which raises that level. The core then starts within 0.65 us of the ramp at every corner and crossing, against 0.48 us with the old mirror, and the sense branch draws the same current as before once running.

.. list-table::
   :header-rows: 1

   * - figure
     - fs_085C_1v62_low, 240/2 um
     - fs_085C_1v62_low, 1200/2 um switched
     - limit case of the 12 corners, 1200/2 um switched
   * - smallest margin over Vdsat (mV)
     - 39
     - 138
     - 138 (fs_085C_1v62_low)
   * - supply current with en low (nA)
     - 532
     - 27
     - 54 (ff_085C_1v62_low)
   * - Iref, highest in the last column (uA)
     - 145.2
     - 151.3
     - 156.9 (ss_085C_1v98_low)
   * - settling 1 us after power-up (%)
     - 0.092
     - 0.052
     - 0.122 (ss_085C_1v62)

Iref at tt moves by -3.4% and +3.2% between 1.62 and 1.98 V, against -2.7% and +2.1% before. Over the five corners and seven crossings the tone gain moves by at most 0.11 dB and the noise figure by at most 0.02 dB. In ten fixed-seed mismatch samples at tt the core current has the same 4.6% sigma as before.

The figures in this note come from schematic runs with ``signoff sim`` and ``make crossings`` on 2026-12-24.
