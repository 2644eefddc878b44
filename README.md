# lovage-lna

lovage-lna is a 2.4 GHz low-noise amplifier IP on SKY130 for the Bluetooth and 802.11b receiver of a wearable health monitor. It runs from 1.8 V (1.62 to 1.98 V) over -20 to 85 C and covers 2.40 to 2.48 GHz. The amplifier is an nfet_01v8 cascode with inductive source degeneration, and its input device is sized by power-constrained noise optimization with an effective Qs between 2 and 3, the overlap and Miller capacitances counted. A constant-gm beta multiplier sets the input device's gm through a replica stack, so the input match holds over process, supply and temperature. A bypass pin selects a gain step for strong signals, about 18 dB below high gain, in which the core is off and a switch path carries the signal from the gate to the tank. An lp pin selects a low-power mode for Bluetooth Low Energy, at 3.41 mW against 7.08 mW in high gain at the typical corner, with the same board parts. The IP is one macro, 478 by 506 um (0.242 mm2) with its drain coil, RF pads and decoupling, delivered with a LEF abstract, a CDL netlist and Touchstone views.

```
  board and package                          :  macro lna_assembly, 478 x 506 um
                                             :
  50 ohm -- Cblk -- Lg (0402, Q 30) ---------:-- rfin pad ---------- gate -------+-- lna_bypass --+-- tank -- Ld (drawn coil, Q 9.7) -- vddl
  source                                     :   (shield on rfgnd)   lna_core    |  (T switch)    |         \ Rpar -- return switch
  package ground -- Ls (bondwire, Q 15) -----:-- rfsrc pad --------- src         |                +-- out --- rfout pad --:-- 50 ohm load
  package ground -- 2 bondwires -------------:-- rfgnd pads -------- sub, bypass block's sub                             :   (mixer input)
  supply -- bondwire 1 nH -- SoC's pad ------:-- vdd pin -- Rdamp -- vddl (25 pF MIM)                                    :
  package ground -- 6 vss bondwires ---------:-- vss pin --------------------------- vss   en, bypass, lp pins -- decode -- lna_bias
                                             :........................................................................:
```

## Design

| part | value | reason |
|---|---|---|
| M1, M2 | 136 fingers of 2 um at L = 0.15 um (272 um) | the whole gate capacitance (0.57 pF with pad, overlap and Miller) gives an effective Qs of 2.3, and 2 um fingers keep the gate resistance near 3 ohm with the kit's one-end gate contacts |
| core current | 3.6 mA at tt (13 uA/um) | 34 times Iref of 112 uA from the beta multiplier |
| Mb, Mbc | 4 fingers each, N = 34, in two halves, each half's 2 fingers inside a diffusion of 46 with 22 dummies either side | same finger and current density as M1 and M2, and the same diffusion stress: the kit's model averages 1/(sa + L/2) + 1/(sb + L/2) over the fingers, 0.179 per um for a half against 0.180 for M1, where bare 2-finger islands gave 3.75 and 1.44 times the current |
| Rc | 3.4 kOhm (res_high_po with its pfet_01v8 switch closed), 7.4 kOhm in low power | lifts the cascode gate 0.36 V above vbias in both modes, because two stacked diodes need more than 1.62 V |
| Rfeed | 11.7 kOhm (res_high_po) | gate feed, 0.12 dB of NF at tt |
| Rg | none outside the core's RC view (1 mOhm above the macro) | the core's RC extraction holds each finger's contact, poly head and half its channel poly, 4.0 ohm over 136 fingers, about 0.9 ohm more than the distributed value of one-end contacts |
| Lg | 8.2 nH, 0402, Q 30 | one stock value at every corner, set on the extracted core and chosen again with the bypass path on the gate |
| Ls | 1.2 nH, Q 15 | real part of the full gate admittance near 50 ohm |
| Ld, Rpar | drawn octagon of 4 turns of 14 um met5 over met4, 262 um across, 4.94 nH with its routes, Q 9.7 and 740 ohm of parallel resistance at 2.44 GHz by its model; 542 ohm (res_high_po) and the bypass block's return switch, about 700 ohm, across it | the kit's met3 coil would give a Q near 4; 4.94 nH centres the output match over the five corners on the macro's extraction, whose tank wiring adds about 200 fF |
| C1, C2, R2 | 0.70 pF, 0.55 pF, 32 ohm (res_generic_po 22 by 1.2 um, 2.6 ohm of body and 29 ohm in its contact heads); C1 about 0.56 pF in low power | match the tank to the 50 ohm mixer input, and R2 damps the output port near 5 GHz for K above 1; the smaller C1 matches the raised tank in low power |
| Cb, Ccas | 5 pF, 9.8 pF (cap_mim_m3_1) | bias bypasses |
| bias mirror | pfet_01v8_lvt 1200/2 um, 1:1, fingers of 50 um in 6-finger islands, sources switched off with en low | 130 mV or more over Vdsat at 1.62 V and 85 C, fs included, and under 0.1 uA with en low; wide fingers keep the extracted bias block at 181 devices |
| Rdamp, vddl decoupling | 4.8 ohm (res_generic_po), 25 pF (cap_mim_m3_1) | damp the supply bondwire while Ld returns through undamped MIM |
| bypass series switches | nfet_01v8, 32 um each, gates through 20 kOhm | 24 ohm on at tt and 33 ohm at ss_085C_1v62; narrower switches match better and lose more |
| M2 row well | M2, Mbc and their dummies in an isolated p-well on vss, inside a deep n-well on ibias | keeps M2's drain junctions, the tank's largest path into the substrate, off rfgnd, so every ground wire can take 2 nH |
| bypass shunt | nfet_01v8, 6 um, to rfgnd | grounds the path's middle in high gain, so the tank's feedthrough does not reach the gate |
| bypass block | 3.2 pF (cap_mim_m3_1), tank side only, held at vdd in high gain | no block on the gate side, so leaving bypass recharges nothing through Rfeed |
| Rpar return switch | pfet_01v8, 20 um, 163 to 206 ohm on | opens Rpar in bypass, which the bypass match and gain need |
| low-power Rpar return | pfet_01v8, 5 um, then 1.5 kOhm (res_high_po) to vdd, about 2.7 kOhm with Rpar | raises the tank to about 550 ohm for gain at the lower gm; the switch sits on rpar_return so that the resistor adds no load there in bypass |
| Rset | about 1 kOhm, doubled in low power | Iref and the bias branches fall to 46%, so the supply power is under half of high gain's |
| start-up hold | 2 pF (cap_mim_m3_1) on the bias block's cascode gate | keeps gate_n near 0.24 V during a 1 us supply ramp, so the bias starts before the ramp ends at -20 C, 1.62 V and high passives in low power |

Chip vss carries the tank's return current, so nothing on the input side is referred to it. The rfin pad sits on a metal1 shield tied to rfgnd, two ground pads either side of rfin, and the substrate ring of the core, with the bodies of M1 and Mb, is tied to rfgnd too (the core's port sub). M2 and Mbc sit in an isolated p-well on vss instead, because M2's drain junctions on the ring would feed the tank onto rfgnd, and the rfgnd wires would close a loop back to the gate through the rfin shield (`doc/notes/rfgnd_wire_margin.rst`). vss reaches the core only through metal. The core, the bypass block and the rfin shield lie in the rfgnd domain under the kit's substrate-isolation layer, and `cells/lna_top.spice`, the level above the macro, estimates the substrate between that domain and the vss substrate at 200 ohm. On the blocks' views before the macro S12 and K held from 30 to 1000 ohm (`doc/sweeps.rst`); `make sweeps` now runs it to open, and was not run on the macro.

## Package requirement

| bondwires | signed off | recorded margin |
|---|---|---|
| six vss wires, each | 1 nH with a coupling of 0.2 between neighbours, and 2 nH in the rows `s12_package`, `k_package` and `k_ground_package` | at 3 nH with a coupling of 0.3, K is 1.30 and S12 -33.7 dB at ff_m20C_1v98, recorded before the blocks were drawn |
| two rfgnd wires, each | 1 nH, and 2 nH in the row `k_ground_package`, with the vss wires at 2 nH as well | K is 1.45 or more with every ground wire at 2 nH in both active modes (release run). At 3 nH on every ground wire, scratch runs on the macro read 1.31 or more in all three modes at the five corners (doc/sweeps.rst), where the blocks' views before it read down to 0.66 in low power |
| rfsrc wire | the 1.2 nH of Ls, Q 15 | |
| vdd wire | 1 nH | |

## Results

The figures below come from `signoff run signoff/lovage_lna.toml --release` (signoff 1.6c) on 2026-12-25, on the commit that `doc/release.rst` names. The benches simulate the drawn macro from the project's own extraction (`make netlists`), in which every finger carries its drawn diffusion lengths and the core's part is its RC netlist, with the drain coil's model, Rg and Rsub of `cells/lna_top.spice` above it, and `signoff sim` and `signoff run` print no "Schematic of" for any cell. The supply power row applies at the typical corner only. The high-gain rows run with bypass and lp low. The low-power rows shown are a selection of the mode's 30 rows, each a high-gain row run again with lp high under the same limit, except the supply power and the bounds on the mode's IIP3 fit; `doc/datasheet.rst` gives them all. The last seven rows are the bypass mode's own.

| figure | limit | tt_027C_1v80 | ss_085C_1v62 | ss_m20C_1v62 | ff_m20C_1v98 | ff_m20C_1v62 |
|---|---|---|---|---|---|---|
| NF over the band (dB) | at most 3.5 | 1.62 | 2.14 | 1.40 | 1.25 | 1.39 |
| S21 over the band (dB) | at least 10 | 13.2 | 12.3 | 13.4 | 13.8 | 12.8 |
| S11 over the band (dB) | at most -8 | -14.4 | -14.5 | -14.0 | -13.6 | -15.1 |
| S12 over the band (dB) | at most -30 | -34.7 | -35.5 | -34.9 | -34.0 | -34.4 |
| S22 over the band (dB) | at most -10 | -19.7 | -14.2 | -17.7 | -14.6 | -16.9 |
| Rollett K, 0.1 to 10 GHz | above 1 | 2.51 | 2.32 | 2.32 | 2.70 | 2.85 |
| abs(Delta), 0.1 to 10 GHz | below 1 | 0.993 | 0.993 | 0.991 | 0.992 | 0.993 |
| S12, vss wires at 2 nH (dB) | at most -30 | -32.4 | -33.3 | -32.5 | -31.6 | -32.2 |
| K, vss wires at 2 nH | above 1 | 1.61 | 1.55 | 1.54 | 1.66 | 1.73 |
| K, vss and rfgnd wires at 2 nH | at least 1 | 1.52 | 1.48 | 1.46 | 1.56 | 1.62 |
| tone gain at 2.44 GHz (dB) | at least 10 | 13.3 | 12.5 | 13.4 | 13.8 | 13.0 |
| core current (mA) | at least 1 | 3.57 | 3.24 | 3.67 | 4.07 | 2.75 |
| settling 1 us after en (%) | at most 2 | 0.0002 | 0.0010 | 0.0001 | 0.0001 | 0.0008 |
| settling 1 us after power-up (%) | at most 2 | 0.035 | 0.037 | 0.042 | 0.037 | 0.039 |
| supply current with en low (nA) | at most 1000 | 16.03 | 34.37 | 0.51 | 16.24 | 6.49 |
| smallest margin over Vdsat (mV) | at least 100 | 236 | 216 | 206 | 260 | 231 |
| supply power (mW) | at most 12 | 7.08 | | | | |
| IIP3 at 2.44 GHz, model (dBm) | at least -12 | -2.2 | -2.7 | -2.5 | -1.6 | -3.1 |
| model NF less transistor NF, worst in band (dB) | at most 0.5 | 0.102 | 0.115 | 0.101 | 0.091 | 0.082 |
| low power: NF over the band (dB) | at most 3.5 | 2.06 | 2.84 | 1.77 | 1.51 | 1.81 |
| low power: S21 over the band (dB) | at least 10 | 12.6 | 10.9 | 12.9 | 13.5 | 11.6 |
| low power: S11 over the band (dB) | at most -8 | -14.1 | -13.7 | -14.6 | -14.1 | -13.5 |
| low power: S12 over the band (dB) | at most -30 | -33.3 | -33.8 | -33.7 | -33.0 | -33.0 |
| low power: S22 over the band (dB) | at most -10 | -18.3 | -12.4 | -15.2 | -12.1 | -14.7 |
| low power: K, vss and rfgnd wires at 2 nH | at least 1 | 1.52 | 1.48 | 1.45 | 1.58 | 1.62 |
| low power: tone gain at 2.44 GHz (dB) | at least 10 | 12.7 | 11.2 | 13.0 | 13.6 | 11.9 |
| low power: IIP3 at 2.44 GHz, model (dBm) | at least -12 | -4.5 | -3.9 | -4.5 | -4.6 | -4.9 |
| low power: smallest margin over Vdsat (mV) | at least 100 | 251 | 240 | 208 | 265 | 239 |
| low power: settling 1 us after power-up (%) | at most 2 | 0.037 | 0.039 | 0.040 | 0.042 | 0.042 |
| low power: settling 1 us after an lp edge (%) | at most 2 | 0.0030 | 0.0239 | 0.0002 | 0.0002 | 0.0176 |
| low power: supply power (mW) | at most 3.6 | 3.41 | | | | |
| bypass S21 over the band (dB) | at least -6 | -4.42 | -5.15 | -4.44 | -3.91 | -4.14 |
| bypass S11 over the band (dB) | at most -8 | -16.6 | -14.4 | -18.8 | -19.2 | -13.4 |
| bypass compression at -10 dBm (dB) | at most 0.5 | 0.011 | 0.017 | 0.012 | 0.004 | 0.009 |
| bypass IIP3 at 2.44 GHz (dBm) | at least +5 | 14.8 | 14.3 | 15.5 | 15.4 | 16.5 |
| bypass K, 0.1 to 10 GHz | at least 1 | 1.40 | 1.53 | 1.40 | 1.29 | 1.31 |
| supply current in bypass (nA) | at most 10000 | 16.1 | 34.5 | 0.5 | 16.2 | 6.5 |
| settling 1 us after bypass falls (%) | at most 2 | 0.0054 | 0.0145 | 0.0009 | 0.0013 | 0.0170 |
| supply current, en low and bypass high (nA) | at most 1000 | 17.74 | 38.54 | 0.51 | 18.40 | 7.18 |

In ten fixed-seed mismatch samples at tt_027C_1v80 in high gain, drawing every device of the extracted macro, the tone gain lies between 13.03 and 13.65 dB (at least 10 dB) and S11 between -14.63 and -14.06 dB (at most -8 dB). The IIP3 rows judge the two-port model, whose cubic fit to a single-tone sweep of the transistors gives -3.1 to -1.6 dBm in high gain and -4.9 to -3.9 dBm in low power, where the sweep is placed at each corner from the mode's compression point, its top step 10.8 dB or more under it, and its residual, cubic share and gain change are bounded by rows of their own. The fault of this configuration, `drain_coil_resistance` (the coil model's winding length not divided by its width), fails `s21`. A slip that changes the wiring of the macro or of a block is caught by that cell's LVS, since a view that does not match its schematic is never simulated (`doc/notes/macro_faults.rst`). Against the release before the macro, whose blocks were simulated alone with estimated wiring, high-gain NF fell by 0.08 to 0.17 dB, S21 rose by 0.38 to 0.41 dB, S12 rose by 2.4 to 2.8 dB and bypass S21 by 0.59 to 0.69 dB at the five corners, and `doc/release.rst` gives every row's worst figure before and after. The records outside CI in `doc/sweeps.rst` that predate the macro are listed there as such. `doc/datasheet.rst` gives every row with its view, the three modes, the model's values, the design choices and the plots.

Each drawn block and the macro also pass a configuration of their own with SIGNOFF PASS (`signoff run --release`, see Release): zero DRC errors in KLayout and Magic, an LVS match, the extraction, and their rows on the extracted cell alone at tt_027C_1v80, ss_085C_1v62 and ff_m20C_1v98 (three for lna_core, on its RC extraction, two for lna_bias, one in each bias mode, one for lna_bypass, and the gate-to-tank coupling for lna, whose LEF is checked too). The assembly lna_assembly, the macro with the coil on its pins, passes DRC and its LEF check and ends in SIGNOFF OPEN, because Magic extracts the drawn coil as a short between tank and vddl and its LVS cannot pass; `tests/test_assembly.py` stands in, and `signoff/pending` says what was seen.

| block | configuration | row | limit | tt_027C_1v80 | ss_085C_1v62 | ff_m20C_1v98 | area (signoff) |
|---|---|---|---|---|---|---|---|
| lna_core | signoff/lna_core.toml | mirror ratio I(M1)/(34 Iref) | 0.95 to 1.10 | 1.003 | 0.991 | 1.021 | 17,435 um2 (0.017 mm2) |
| lna_core | signoff/lna_core.toml | impedance at the cascode gate, 2.44 GHz (ohm) | at most 8 | 6.13 | 5.58 | 6.79 | |
| lna_core | signoff/lna_core.toml | series resistance of the divider damping, 2.44 GHz (ohm) | 20 to 45 | 31.9 | 32.4 | 31.5 | |
| lna_bias | signoff/lna_bias.toml | Iref into a copy of the core's replica stack (uA) | 95 to 135 | 112.6 | 102.3 | 128.2 | 19,184 um2 (0.019 mm2, budget 0.025) |
| lna_bias | signoff/lna_bias.toml | the same with lp high, row `iref_lp` (uA) | 44 to 63 | 51.8 | 47.5 | 58.3 | |
| lna_bypass | signoff/lna_bypass.toml | on-resistance of the path in bypass (ohm) | at most 75 | 46.2 | 64.6 | 29.0 | 3,158 um2 (0.0032 mm2, budget 0.005) |
| lna | signoff/lna.toml | gate-to-tank capacitance of the extracted macro (fF) | at most 0.2 | 0.0042 | 0.0042 | 0.0042 | 241,868 um2 (0.242 mm2 with the coil and pads, budget 0.30) |

The block configurations carry the layout faults whose slips change a cell's wiring, each caught by LVS: `replica_gate_bars` and `well_tap_on_ring` (lna_core), `startup_swapped` (lna_bias), `bypass_shunt_open` and `bypass_shunt_phase` (lna_bypass), and `lp_bias_inverted`, the bias block's lp riser dropped from the lp_core_n track in `layout/lna.tcl` (lna). The fault `replica_islands` draws the replica back as bare two-finger islands, which LVS passes, and fails `mirror_ratio` with 1.376 to 1.515.

`doc/sweeps.rst` records the runs outside CI: the bypass path sweep, the mirror ratio against supply, the ground bondwire grid with the rfgnd wires from 1 to 3 nH, the substrate estimate, the output match sweep, each mode's 1 dB compression point, the two-tone runs beside the model's IIP3, the settling against Cblk and the corner crossings.

## Blocks

| block | file | contents |
|---|---|---|
| lna_core | cells/lna_core.spice, layout/lna_core.tcl | input device M1, cascode M2, replica stack with Rc and its low-power switch, Rfeed, output divider C1 with its low-power switch, C2 and R2, bias bypasses; drawn in Magic |
| lna_bias | cells/lna_bias.spice, layout/lna_bias.tcl | constant-gm beta multiplier with Rset and the low-power switches of Rset and the drop, start-up, enable logic and power-down switches, PMOS output mirror; drawn in Magic |
| lna_bypass | cells/lna_bypass.spice, layout/lna_bypass.tcl | mode decode with lp, T switch from the gate to the tank with its tank-side block, Rpar's return switch and its low-power return; drawn in Magic |
| lna | cells/lna.spice, layout/lna.tcl | the macro: the three blocks, Rpar, Rdamp and 25 pF of vddl decoupling, the RF pads with the rfin shield, and the wiring, with the coil's two ends as the pins tank and vddl; kit devices only; drawn in Magic, which also draws the assembly lna_assembly with the coil on those pins |
| ld_coil | cells/ld_coil.spice, layout/ld_coil.tcl | the drain coil's geometry and its model (current-sheet inductance, metal and skin resistance, oxide and substrate branches, routes); drawn in Magic from the same parameters |
| lna_top | cells/lna_top.spice | the level above the macro that every deck includes: the coil's model, Rg, Rsub and the SoC's supply pad |
| board | benches/board.spice | Cblk, Lg, Ls, supply bondwire, six coupled ground bondwires, two input ground bondwires, 50 ohm source and load models (test fixture, not part of the IP) |

| port | direction | function |
|---|---|---|
| rfin | input | RF input pad, to the M1 gate |
| rfsrc | inout | M1 source pad, returned to package ground through Ls |
| rfout | output | divider tap pad, into the 50 ohm mixer input |
| rfgnd | ground | two input ground pads either side of rfin, for the rfin shield, the core's substrate and the bypass block |
| en | input | 1.8 V CMOS enable, high turns the amplifier on |
| bypass | input | 1.8 V CMOS gain step, high selects the bypass path while en is high |
| lp | input | 1.8 V CMOS low-power select, high selects low power while en is high and bypass low |
| vdd, vss | supply | 1.62 to 1.98 V and chip ground, pins on the macro's left edge that the SoC joins to its supply pads |

lna_core has the ports gate, src, tank, out, ibias, lp, lp_n, vss and sub. lna_bias has en, lp, ibias, vdd and vss. lna_bypass has gate, tank, rpar_return, en, bypass, lp, en_core, lp_core, lp_core_n, vdd, vss and sub. Its en_core (en and not bypass) enables lna_bias, and its lp_core (en_core and lp) and lp_core_n select low power in lna_bias and lna_core.

| en | bypass | lp | mode | supply current |
|---|---|---|---|---|
| low | any | any | off | 38.5 nA or less at the five sign-off corners |
| high | high | any | bypass | 34.5 nA or less at the five sign-off corners |
| high | low | low | high gain | 4.07 mA at tt |
| high | low | high | low power | 1.94 mA at tt |

The off and bypass figures are the worst of the release run's Results table above. At fast process, 85 C and 1.98 V, inside the operating range but not a sign-off corner, the supply current with en low fails the 1 uA off-current row, from subthreshold leakage in the bypass block, which raises the bypass current there too, within its 10 uA row.

## Running the sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Magic, KLayout, the SKY130 PDK under `$PDK_ROOT` and Python 3. Only a run whose last line reads `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on the items listed in `signoff/pending`.

| command | what it runs |
|---|---|
| `make signoff` | the layout and the netlists, then `signoff run` on every configuration in `signoff/`: lna_core, lna_bias, lna_bypass and the macro lna each alone (DRC, LVS, extraction and the cell's own rows, with their layout faults), the assembly lna_assembly (DRC and LEF), and lovage_lna (every bench at the five corners, with the mismatch samples, on the extracted macro) |
| `make test` | the layout, the netlists, the measurement-code tests (pytest), then the whole sign-off |

Both commands first build `build/venv` from the pinned `requirements.txt`, so a fresh machine needs no Python packages of its own. `make layout` runs every script in `layout/`, the macro's last, and writes `build/layout/lna_core.gds`, `lna_bias.gds`, `lna_bypass.gds`, `ld_coil.gds`, `lna.gds` and `lna_assembly.gds` with the LEF of the macro and of the assembly. `make netlists` extracts the blocks and the macro with Magic and writes `build/netlists/CELL.spice`, in which `lovage.extract` has given every finger its drawn sa, sb and sd from the GDS (the core with its wire resistance, folded to the nodes that devices, ports and coupling capacitors touch), and puts the core's RC netlist in place of the core's part of the macro's capacitance extraction; every configuration simulates those netlists through signoff's `extracted` key. `make plot` draws the pictures of the three blocks and of the assembly in `doc/` from the GDS. `make views` writes the assembly's LEF, its CDL netlist and the Touchstone views of the three modes at the five corners into `build/views/` (see Views below). `make cpu` prints the CPU seconds of each bench at the typical corner, in all and for each of its runs. `make sweeps`, `make crossings`, `make two_tone`, `make level_sweep`, `make output_sweep`, `make bypass_sweep` and `make seeds` repeat the recorded runs of `doc/sweeps.rst`. CI runs `.ci/run`, which prints `signoff/pending`, runs `make test` and then `make cpu`.

## Benches

Every bench is a plain ngspice deck in `benches/` that includes the cells, `cells/ld_coil.spice`, `cells/lna_top.spice` and `benches/board.spice`. Its post step, `python3 -m lovage.post BENCH`, reads the rawfiles that the deck wrote and prints the figures.

| bench | analysis | figures |
|---|---|---|
| noise | .noise over 2.40 to 2.48 GHz, source resistor held at 290 K, noiseless load | nf_max_db |
| sparam | .sp over 2.40 to 2.48 GHz | s21_min_db, s11_max_db, s12_max_db, s22_max_db |
| stability | .sp from 0.1 to 10 GHz, in the mode that the deck parameter bypass_pin sets (0 by default) | k_min, delta_max |
| bypass_stability | the stability deck at bypass_pin = 1, whose post refuses a run unless en and bypass are high and the core is off | k_min, delta_max |
| enable | transient: supply ramp with en low, then en high, low and high again | settle_error_pct, power_mw, supply_ma, core_ma, off_ua, iref_ua |
| power_up | transient with en high: a 1 us supply ramp with steps held to 20 ns, then a 10 ms ramp in a run of its own, the worse figures | settle_error_pct, core_ma, startup_ua |
| tone | transient from the operating point, -30 dBm at 2.44 GHz, 8 ns, gain over the last 8 cycles | gain_db |
| headroom | operating point | margin_min_mv, the smallest Vds over Vdsat of M1, M2, the replica and the bias devices |
| lna_core_mirror | operating point of lna_core alone with 110 uA into ibias | mirror_ratio |
| lna_core_returns | .ac at 2.44 GHz of lna_core alone, biased as in the mirror bench with the tank at AC ground: a test current into ibias, then into c2_mid with out held at ground | cascode_gate_ohm, damping_ohm |
| model | command bench `python3 -m lovage.model_bench`: the extracted core as a five-port (`benches/model_core.spice`), the noise deck, and a single-tone level sweep (`benches/model_sweep.spice`), with the two-port model of `lovage/model.py` | iip3_dbm, nf_error_db, nf_max_db, s21_min_db, s11_max_db, the fit's fit_residual_db, cubic_share_db, cubic_to_residual and top_gain_change_db, in low power the probe's compression_dbm and the sweep's top_under_compression_db, and the extracted device values |
| bypass_sparam | .sp over 2.40 to 2.48 GHz and .noise, bypass high | s21_min_db, s11_max_db, s12_max_db, s22_max_db, nf_max_db |
| bypass_tone | transient level steps at 2.44 GHz, -30 to -5 dBm in bypass and -30 and -10 dBm in high gain, each from its own operating point | gain_db, compression_db, iip3_dbm, fit_residual_db, cubic_share_db, high_gain_db, high_gain_compression_db |
| mode | transient: supply ramp with en low and bypass high, then en high, and bypass low, high and low again | settle_error_pct, core_ma, leave_bypass_us, enter_bypass_us, bypass_ua, off_ua |
| lp_mode | transient: en high with lp low, then lp high and low with 10 us holds, bypass high, and lp high once more with bypass high; the post refuses a core that comes on at that edge | settle_error_pct, settling_us, low_power_ma, high_gain_ma, bypass_core_ua, bypass_ua |
| two_tone | transient, two tones at 2.40 and 2.44 GHz, outside CI | iip3_dbm, im3_dbc, gain_db, tone_dbm |
| level_sweep | transient level steps at 2.44 GHz, -30 to -4 dBm in high gain and low power and -30 to +12 dBm in bypass, outside CI (`make level_sweep`) | high_gain_p1db_dbm, low_power_p1db_dbm, bypass_p1db_dbm, each mode's gain at -30 dBm and its top level |
| views | .sp from 0.1 to 10 GHz between the board's 50 ohm connectors, and five .noise runs from sources of other admittances, in each of the three modes, outside CI (`make views`) | s21_db, nf_db and nf_min_db at 2.44 GHz, fit_residual_db, and the Touchstone view with noise parameters (view.s2p) |
| lna_bias_iref | transient of lna_bias alone: a 1 us supply ramp with en tied high, into a copy of the core's Rc, Mbc and Mb | iref_ua, 20 us after the ramp |
| lna_bypass_ron | operating point and .ac of lna_bypass alone in bypass, tank held at the supply, Rfeed on the gate and Rpar returned | path_ohm, the real part of the gate node's impedance at 2.44 GHz |

The small-signal, tone, headroom and two-tone benches refuse an operating point whose core current is under 1 mA, so a bias left in its zero-current state can't pass them, and the bypass benches refuse a core current over 10 uA in bypass. The enable bench reads Iref through nets, as the drop from rc_lp to vbias across the core's xrc, which carries Iref in either mode, over a copy of xrc in the bench. Every bench that instantiates the board holds lp at the deck parameter `lp_pin` times its supply (`benches/board.spice`, 0 by default), and the `lp_` rows set it to 1. The noise bench refuses a run whose source resistor was not at 290 K. Extraction renumbers every drawn block's devices, so no bench reads a device by name (design review finding 36). The headroom bench copies M1, M2, Mb and Mbc and the bias block's mirror and beta multiplier devices outside the blocks, biases the copies from the blocks' nets and reads their Vds and Vdsat; the power_up bench reads the start-up current through copies of the start-up pull-down and its sense switch, biased the same way; and the bypass benches drive and read the switch path only through lna_bypass's ports. The project's own rows are `off_current` (supply current with en low at most 1 uA), `headroom` (100 mV over Vdsat on every signal-path and bias device), `output_match` (S22 at most -10 dB), `s12_package` and `k_package` (S12 and K with every vss bondwire at 2 nH), `k_ground_package` (K with every vss and rfgnd bondwire at 2 nH), the bypass mode's `bypass_s21` (at least -6 dB), `bypass_s11` (at most -8 dB), `bypass_compression` (at most 0.5 dB at -10 dBm), `bypass_iip3` (at least +5 dBm), `bypass_current` (at most 10 uA), `mode_settle` (at most 2% 1 us after bypass falls) and `mode_off` (at most 1 uA with en low and bypass high) and `bypass_k` (K at least 1 in bypass), the low-power mode's 30 `lp_` rows (each high-gain row again with lp high, `lp_power` at most 3.6 mW at tt, `lp_mode_settle` at most 2% 1 us after an lp edge, and bounds on the low-power IIP3 fit and the placement of its sweep) and, in the blocks' own configurations, `mirror_ratio`, `cascode_gate_impedance` and `divider_damping` (`signoff/lna_core.toml`, 0.95 to 1.10, at most 8 ohm and 20 to 45 ohm), `iref` and `iref_lp` (`signoff/lna_bias.toml`, 95 to 135 uA and 44 to 63 uA) and `path_resistance` (`signoff/lna_bypass.toml`, at most 75 ohm). The reason for each block row's limits stands beside the row.

## Views

`make views` writes the views that an SoC team takes into `build/views/`. They are generated and not committed.

| file | contents |
|---|---|
| `lovage_lna.lef` | LEF abstract of lna_assembly, the macro with the drain coil drawn on its tank and vddl pins, copied from `build/layout/lna_assembly.lef` of `make layout` |
| `lovage_lna.cdl` | CDL netlist of lna_assembly for your LVS |
| `lovage_lna_MODE_CORNER.s2p` | Touchstone view with noise parameters, MODE being high_gain, bypass or low_power, at each of the five corners |

The assembly's pins are those of the macro without tank and vddl, which only the coil joins.

| pin | direction | function |
|---|---|---|
| rfin | I | RF input pad |
| rfsrc | B | M1 source pad, to package ground through Ls |
| rfout | O | RF output pad, into the 50 ohm mixer input |
| rfgnd | B | the input's own ground pads |
| en, bypass, lp | I | 1.8 V CMOS enable, gain step and low-power select |
| vdd, vss | B | supply and chip ground |

The CDL netlist is written by `lovage/cdl.py` from the schematics `cells/lna.spice`, `cells/lna_core.spice`, `cells/lna_bias.spice` and `cells/lna_bypass.spice`. Every block is a subcircuit of kit devices, the sky130_fd_pr subcircuits with their sizes in um, and every subcircuit carries a `*.PININFO` line with the direction of each pin. lna_assembly holds the macro lna and the coil as an instance of ld_coil, which is written as an empty subcircuit of three pins (a, b and sub), because a CDL reader cannot evaluate the expressions of its model in `cells/ld_coil.spice`. Your LVS must therefore treat ld_coil as a black box. The writer refuses any element that is not a kit device or a block, so no ideal element reaches the CDL. `make views` fails when `build/layout/lna_assembly.lef` is missing, or when its macro is not lna_assembly with exactly the pins above.

The Touchstone views come from `benches/views.spice`, run through `signoff sim runs/views.toml views` in each mode at each corner, and scikit-rf writes them. The configuration includes `signoff/lovage_lna.toml`, so the bench simulates the macro from the project's extraction (`build/netlists/lna.spice`, with the core's RC netlist in place of its part) under the coil model, Rg and Rsub of `cells/lna_top.spice`. `make views` refuses a run whose deck defines a block itself or whose netlist is not that extraction. Each view holds the S-parameters in 50 ohm from 0.1 to 10 GHz on a 20 MHz grid and, on the same points, Fmin, the optimum source reflection and Rn, fitted to five `.noise` runs from sources of other admittances with the source resistor at 290 K. The reference planes are the board's 50 ohm connectors, so Cblk, Lg, Ls, the bondwires and the pads of `benches/board.spice` are inside the view.

`tests/test_views.py` reads the tt_027C_1v80 view of each mode back and compares S21 and NF at 2.44 GHz with the benches at that corner: the sparam and noise benches in high gain, the same benches with `lp_pin` at 1 in low power, and the bypass_sparam bench in bypass. It makes those three views itself, as `make views` does, so the tests need no earlier run of it. It also checks that the CDL holds every instance of the schematics, gives every pin a direction and names no ideal element, and that the assembly's LEF has the CDL's pins.

The run below, on 2026-12-25 on the release's macro, took 13 min 57 s on two cores beside the release run, and every noise fit lies within 0.0063 dB of its five runs. The figures are read at 2.44 GHz, so they are not the band's worst figures of the Results table.

| corner | high gain S21 / NF (dB) | low power S21 / NF (dB) | bypass S21 / NF (dB) |
|---|---|---|---|
| tt_027C_1v80 | 13.36 / 1.61 | 12.71 / 2.04 | -4.29 / 3.99 |
| ss_085C_1v62 | 12.51 / 2.12 | 11.23 / 2.80 | -4.95 / 5.20 |
| ss_m20C_1v62 | 13.45 / 1.39 | 13.00 / 1.75 | -4.35 / 3.51 |
| ff_m20C_1v98 | 13.84 / 1.24 | 13.66 / 1.50 | -3.87 / 2.99 |
| ff_m20C_1v62 | 13.01 / 1.37 | 11.90 / 1.78 | -3.98 / 3.28 |

## Layout

`layout/lna.tcl` draws the macro, 478 by 506 um with the coil and pads (0.242 mm2 of the 0.30 mm2 budget), from the blocks' GDS. The RF pads stand along the bottom edge, rfin on a metal1 shield on rfgnd between the two rfgnd pads, then rfsrc and rfout, each 66 um of met5 with a 60 um passivation opening. The core and the bypass block, turned a quarter, stand in one row above them, with the gate route below the core's vss band and the tank route above it, so the extracted gate-to-tank capacitance of the macro is 0.0042 fF. The bias block, the five 50 um MIMs of vddl decoupling and Rdamp fill the left column, and the supply and logic pins are on the left edge. The core, the bypass block and the shield sit under the substrate-isolation layer, with holes at the core's deep n-wells, so the extraction keeps rfgnd apart from vss. The top right holds the coil, which `layout/ld_coil.tcl` draws from the geometry in `cells/ld_coil.spice`; the script places it on the macro's tank and vddl pins in the assembly lna_assembly, from the coil's own pin labels, and writes the assembly's GDS and LEF (`doc/notes/macro_floorplan.rst`).

![lna_assembly layout](doc/layout_lna_assembly.png)

`layout/lna_core.tcl` draws the core in Magic with the kit's device generators and straight wires. M1 is one row of 136 fingers. Each half of Mb sits in the middle of a diffusion of 46 fingers beside it, with 22 dummies on either side, so that its two fingers see the diffusion stress of M1's, and the halves lie symmetrically about M1's centre. M2 and Mbc form a second row in the same order. R2 is drawn 22 um wide above C2, because its contact heads hold most of its resistance. The tank leaves at the top to C1 and the gate and src at the bottom, so the extracted gate-to-tank capacitance is 0.004 fF. A substrate tap ring on sub surrounds the transistors, and C1, C2, Cb and Ccas sit above it. The M2 row lies in a deep n-well with an n-well ring, tapped to ibias on its left side, and p-well taps above and below the row join its dummies' columns to the vss bus, so M2's and Mbc's bodies are on vss and not on the ring.

![lna_core layout](doc/layout_lna_core.png)

`layout/lna_bias.tcl` draws the bias block, 224.3 by 85.4 um (0.019 mm2 of the 0.025 mm2 budget), 181 transistors when extracted. The PMOS mirror's unit, diode and output devices are one row of twelve 6-finger islands of 50 um fingers at L = 2 um, in the order unit, diode, out, out, diode, unit and then the same six again, so each device sits in four islands placed common-centroid, with dummies at both ends of the row. The source switch and its replica are three identical 6-finger islands of 40 um fingers at the row's right end. The beta multiplier's unit and wide NMOS share one row of 2-finger islands, the unit device at a quarter from each end and the wide device interdigitated around it, and every ratioed set is drawn in islands of the same diffusion stress. A 2 pF MIM over the mirror row holds the cascode gate during a fast supply ramp. The enable logic's PMOS lie in a row under the mirror, and the beta multiplier's cascodes, Rset, the drop resistor and the enable logic's and start-up's NMOS sit beside the beta row. The PMOS block's n-well is tapped to vdd by its ring, and a substrate tap ring, the vss port, surrounds the NMOS block.

![lna_bias layout](doc/layout_lna_bias.png)

`layout/lna_bypass.tcl` draws the bypass block, 56.5 by 55.4 um (0.0032 mm2 of the 0.005 mm2 budget), inside a substrate tap ring on its port sub (rfgnd). The two series switches sit in one row either side of the shunt: the gate-side switch's drains go down to the gate bus, which leaves on the left, and the tank-side switch's drains down to the block bus, which runs to the 3.2 pF MIM block and leaves as tank on the right, so the gate-side and tank-side wires meet only end to end, across the shunt's grounded source stubs. The 20 kOhm gate resistors stand above their switches, the 50 kOhm block resistor beside the tank-side switch, and the mode decode and the Rpar return switch below.

![lna_bypass layout](doc/layout_lna_bypass.png)

The extracted gate-to-tank capacitance through the off path, in high gain (en high, bypass low), is 0.056 fF at tt_027C_1v80, 0.10 fF at ss_085C_1v62 and 0.034 fF at ff_m20C_1v98, against 0.025 fF on the schematic at tt. It was read in a scratch .ac run of the extracted lna_bypass alone at 2.44 GHz, as the imaginary part of the tank current over omega times the gate voltage, with the gate at 0.55 V and 1 V of AC, the tank held at the supply, and the block's other ports as in the amplifier. The off path loads the gate with 26.3 fF at tt extracted (15.9 fF on the schematic). The core's own gate-to-tank capacitance, 0.004 fF, is given above.

The outlines are those that the scripts print in `make layout`. The pictures are drawn by `make plot`.

## Release

Every configuration but the assembly's ends in SIGNOFF PASS under `signoff run --release`, and the assembly's ends in SIGNOFF OPEN with only its 'tool:' rows open. `doc/release.rst` names the commit, gives what each run checked, what the macro moved against the release before, and the CPU time of every bench and of CI.

## Documents

- `doc/datasheet.rst` is the datasheet: pins, operating conditions, every row at every corner, the model and the design choices. `make datasheet` redraws its plots in `doc/plots/` from the last sign-off run.
- `doc/design_review.rst` holds the design review's findings, each with its fix and the run that covers it.
- `doc/notes/` holds a short note for each design failure met so far, with its cause and fix.
- `doc/sweeps.rst` records the runs outside CI.
- `doc/release.rst` records the release runs and the CPU time of the benches and of CI.

## References

- M. L. Bouchireb and N. Lounis, *Contribution to the Design of a Low-Noise Amplifier for WLAN 802.11 Applications*, engineering thesis, Saad Dahleb University of Blida, 2008: section 3.3 (design method of an LNA) and section 4.5.2 (the classical method under a power constraint).
- O. Esame et al., *Realization of IEEE 802.11a Standard Compliant RF Transceiver Sub-Block Circuits*, Sabanci University: section 2.3 (low-noise amplifier).
