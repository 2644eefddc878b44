# lovage-lna

lovage-lna is a 2.4 GHz low-noise amplifier IP on SKY130 for the Bluetooth and 802.11b receiver of a wearable health monitor. It runs from 1.8 V (1.62 to 1.98 V) over -20 to 85 C and covers 2.40 to 2.48 GHz. The amplifier is an nfet_01v8 cascode with inductive source degeneration, and its input device is sized by power-constrained noise optimization with an effective Qs between 2 and 3, the overlap and Miller capacitances counted. A constant-gm beta multiplier sets the input device's gm through a replica stack, so the input match holds over process, supply and temperature.

```
  board and package                          |  chip (lna)
                                             |
  50 ohm -- Cblk -- Lg (0402, Q 30) ------ rfin pad -- Rg est -- gate          tank -- Ld (Q 8) -- vddl
  source                                     |                     lna_core                          |
  package ground -- Ls (bondwire, Q 15) -- rfsrc pad ----------- src           out --- rfout pad -- 50 ohm load
                                             |                     ibias   vss                     (mixer input)
  supply -- bondwire 1 nH ---------------- vdd pad -- Rdamp -- vddl (local MIM) |
  package ground -- 6 vss bondwires ------ vss pad ---------------------------- vss     en -- lna_bias
```

## Design

| part | value | reason |
|---|---|---|
| M1, M2 | 68 fingers of 4 um at L = 0.15 um (272 um) | the whole gate capacitance (0.57 pF with pad, overlap and Miller) gives an effective Qs of 2.3 |
| core current | 3.6 mA at tt (13 uA/um) | 34 times Iref of 108 uA from the beta multiplier |
| Mb, Mbc | 2 fingers each, N = 34 | same finger and current density as M1 and M2 |
| Rc | 3.4 kOhm (res_high_po) | lifts the cascode gate 0.36 V above vbias, because two stacked diodes need more than 1.62 V |
| Rfeed | 11.7 kOhm (res_high_po) | gate feed, 0.12 dB of NF at tt |
| Lg | 10 nH, 0402, Q 30 | one stock value at every corner |
| Ls | 1.2 nH, Q 15 | real part of the full gate admittance near 50 ohm |
| Ld | 6 nH on chip, Q 8 | tank at 2.44 GHz with the divider |
| C1, C2, R2 | 1.27 pF, 0.73 pF, 22 ohm | tap ratio near 3, and R2 damps the output port out of band for K above 1 |
| Cb, Ccas | 5 pF, 9.8 pF (cap_mim_m3_1) | bias bypasses |
| bias mirror | pfet_01v8_lvt 1200/2 um, 1:1, sources switched off with en low | 130 mV or more over Vdsat at 1.62 V and 85 C, fs included, and under 0.1 uA with en low |
| Rdamp, vddl decoupling | 4.8 ohm (res_generic_po), 25 pF (cap_mim_m3_1) | damp the supply bondwire while Ld returns through undamped MIM |

The package must return chip vss with an effective inductance of at most 0.26 nH, the mutual coupling of the bondwires included, as six 1 nH wires with a coupling of 0.2 between neighbours give. Near 0.31 nH, S12 misses -30 dB and K falls to 1 at ff_m20C_1v98 (`doc/sweeps.rst`). The output divider trades the 50 ohm output match for stability, so S22 is only -6.7 to -7.4 dB.

## Results

The figures below come from the whole sign-off run (`make test` in CI, signoff 1.6c) of 2026-12-23 on the schematic, with estimated wire loads and gate resistance. No layout is drawn yet, so none is extracted. The supply power row applies at the typical corner only. S22 has no row and is printed by the sparam bench.

| figure | limit | tt_027C_1v80 | ss_085C_1v62 | ss_m20C_1v62 | ff_m20C_1v98 | ff_m20C_1v62 |
|---|---|---|---|---|---|---|
| NF over the band (dB) | at most 3.5 | 1.52 | 1.93 | 1.30 | 1.21 | 1.33 |
| S21 over the band (dB) | at least 10 | 14.2 | 12.9 | 15.1 | 15.5 | 13.1 |
| S11 over the band (dB) | at most -8 | -26.7 | -24.0 | -26.7 | -26.1 | -19.8 |
| S12 over the band (dB) | at most -30 | -33.1 | -35.0 | -32.1 | -30.8 | -33.8 |
| S22 over the band (dB) | none | -6.7 | -6.8 | -6.9 | -7.4 | -6.7 |
| Rollett K, 0.1 to 10 GHz | above 1 | 1.86 | 1.95 | 1.60 | 1.27 | 2.07 |
| abs(Delta), 0.1 to 10 GHz | below 1 | 0.992 | 0.992 | 0.991 | 0.991 | 0.992 |
| tone gain at 2.44 GHz (dB) | at least 10 | 14.5 | 13.2 | 15.3 | 15.6 | 13.4 |
| core current (mA) | at least 1 | 3.58 | 3.33 | 3.81 | 4.01 | 2.71 |
| settling 1 us after en (%) | at most 2 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| settling 1 us after power-up (%) | at most 2 | 0.023 | 0.029 | 0.029 | 0.027 | 0.081 |
| supply current with en low (nA) | at most 1000 | 1.69 | 6.12 | 0.07 | 1.15 | 0.71 |
| smallest margin over Vdsat (mV) | at least 100 | 220 | 210 | 185 | 235 | 215 |
| supply power (mW) | at most 12 | 7.02 |  |  |  |  |

In ten fixed-seed mismatch samples at tt_027C_1v80, the tone gain lies between 14.3 and 14.8 dB (at least 10 dB) and S11 between -28.3 and -25.2 dB (at most -8 dB). The IIP3 and model-agreement rows wait for the two-port model, which is not built yet. `signoff/pending` lists them with every other open part.

`doc/sweeps.rst` records the runs outside CI: the mirror ratio against supply, the ground bondwire sweep and the corner crossings.

## Blocks

| block | file | contents |
|---|---|---|
| lna_core | cells/lna_core.spice | input device M1, cascode M2, replica stack with Rc, Rfeed, output divider C1, C2 and R2, bias bypasses |
| lna_bias | cells/lna_bias.spice | constant-gm beta multiplier with Rset, start-up, enable logic and power-down switches, PMOS output mirror |
| lna | cells/lna.spice | the two blocks, drain coil Ld, pads, Rdamp and local decoupling, gate-resistance and wire-load estimates |
| board | benches/board.spice | Cblk, Lg, Ls, supply bondwire, six coupled ground bondwires, 50 ohm source and load models (test fixture, not part of the IP) |

| port | direction | function |
|---|---|---|
| rfin | input | RF input pad, to the M1 gate |
| rfsrc | inout | M1 source pad, returned to package ground through Ls |
| rfout | output | divider tap pad, into the 50 ohm mixer input |
| en | input | 1.8 V CMOS enable, high turns the amplifier on |
| vdd, vss | supply | 1.62 to 1.98 V and chip ground, each through bondwires |

## Running the sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, the SKY130 PDK under `$PDK_ROOT` and Python 3 with the packages in `requirements.txt`. Only a run whose last line reads `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on the items listed in `signoff/pending`.

| command | what it runs |
|---|---|
| `make signoff` | the whole `signoff run signoff/lovage_lna.toml`: every bench at the five corners, with the mismatch samples |
| `make test` | the measurement-code tests (pytest), then the whole sign-off |

`make cpu` prints the CPU seconds of one `signoff sim` run of each bench at the typical corner, without mismatch samples, and `make sweeps` repeats the recorded sweeps of `doc/sweeps.rst`. CI runs `.ci/run`, which installs the Python packages, prints `signoff/pending`, runs `make test` and then `make cpu`.

## Benches

Every bench is a plain ngspice deck in `benches/` that includes `cells/lna.spice` and `benches/board.spice`. Its post step, `python3 -m lovage.post BENCH`, reads the rawfiles that the deck wrote and prints the figures.

| bench | analysis | figures |
|---|---|---|
| noise | .noise over 2.40 to 2.48 GHz, source resistor held at 290 K, noiseless load | nf_max_db |
| sparam | .sp over 2.40 to 2.48 GHz | s21_min_db, s11_max_db, s12_max_db, s22_max_db |
| stability | .sp from 0.1 to 10 GHz | k_min, delta_max |
| enable | transient: supply ramp with en low, then en high, low and high again | settle_error_pct, power_mw, core_ma, off_ua, iref_ua |
| power_up | transient with en high: a 1 us and a 10 ms supply ramp, the worse figures | settle_error_pct, core_ma, startup_ua |
| tone | transient from the operating point, -30 dBm at 2.44 GHz, 30 ns | gain_db |
| headroom | operating point | margin_min_mv, the smallest Vds over Vdsat of M1, M2, the replica and the bias devices |

The small-signal, tone and headroom benches refuse an operating point whose core current is under 1 mA, so a bias left in its zero-current state can't pass them. Two rows are the project's own: `off_current` bounds the supply current with en low at 1 uA, and `headroom` asks for 100 mV over Vdsat on every signal-path and bias device at every corner.

## Documents

- `doc/design_review.rst` holds the design review's findings, each with its fix and the run that covers it.
- `doc/notes/` holds a short note for each design failure met so far, with its cause and fix.
- `doc/sweeps.rst` records the sweeps run outside CI.

## References

- M. L. Bouchireb and N. Lounis, *Contribution to the Design of a Low-Noise Amplifier for WLAN 802.11 Applications*, engineering thesis, Saad Dahleb University of Blida, 2008: section 3.3 (design method of an LNA) and section 4.5.2 (the classical method under a power constraint).
- O. Esame et al., *Realization of IEEE 802.11a Standard Compliant RF Transceiver Sub-Block Circuits*, Sabanci University: section 2.3 (low-noise amplifier).
