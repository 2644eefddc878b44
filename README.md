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
  package ground -- 4 vss bondwires ------ vss pad ---------------------------- vss     en -- lna_bias
```

RESULTS_HERE

## Blocks

| block | file | contents |
|---|---|---|
| lna_core | cells/lna_core.spice | input device M1, cascode M2, replica stack, Rfeed, output divider C1 and C2, bias bypasses |
| lna_bias | cells/lna_bias.spice | constant-gm beta multiplier with Rset, start-up, enable logic and power-down switches, PMOS output mirror |
| lna | cells/lna.spice | the two blocks, drain coil Ld, pads, Rdamp and local decoupling, gate-resistance and wire-load estimates |
| board | benches/board.spice | Cblk, Lg, Ls, supply and ground bondwires, 50 ohm source and load models (test fixture, not part of the IP) |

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

`make cpu` prints the CPU seconds of one run of each bench at the typical corner. CI runs `.ci/run`, which installs the Python packages, prints `signoff/pending`, runs `make test` and then `make cpu`.

## Benches

Every bench is a plain ngspice deck in `benches/` that includes `cells/lna.spice` and `benches/board.spice`. Its post step, `python3 -m lovage.post BENCH`, reads the rawfiles that the deck wrote and prints the figures.

| bench | analysis | figures |
|---|---|---|
| noise | .noise over 2.40 to 2.48 GHz, source resistor held at 290 K, noiseless load | nf_max_db |
| sparam | .sp over 2.40 to 2.48 GHz | s21_min_db, s11_max_db, s12_max_db |
| stability | .sp from 0.1 to 10 GHz | k_min, delta_max |
| enable | transient: supply ramp with en low, then en high, low and high again | settle_error_pct, power_mw, core_ma, off_ua |
| power_up | transient with en high: a 1 us and a 10 ms supply ramp, the worse figures | settle_error_pct, core_ma, startup_ua |
| tone | transient from the operating point, -30 dBm at 2.44 GHz, 30 ns | gain_db |

The small-signal benches and the tone bench refuse an operating point whose core current is under 1 mA, so a bias left in its zero-current state can't pass them.

## Documents

- `doc/design_review.rst` holds the design review's findings, each with its fix and the run that covers it.
- `doc/notes/` holds a short note for each design failure met so far, with its cause and fix.

## References

- M. L. Bouchireb and N. Lounis, *Contribution to the Design of a Low-Noise Amplifier for WLAN 802.11 Applications*, engineering thesis, Saad Dahleb University of Blida, 2008: section 3.3 (design method of an LNA) and section 4.5.2 (the classical method under a power constraint).
- O. Esame et al., *Realization of IEEE 802.11a Standard Compliant RF Transceiver Sub-Block Circuits*, Sabanci University: section 2.3 (low-noise amplifier).
