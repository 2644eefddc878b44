lovage-lna model: single-tone level sweep of the whole amplifier
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna_bypass.spice
.include cells/lna.spice
.include benches/board.spice

* emf amplitude of the tone, stepped by the control lines
* In low power every step sits 13 dB lower, at least 10 dB under the mode's 1 dB compression point, so the cubic
* is fitted to the weak-signal curve and not across the onset of compression.
.param tone_volts=20m
.param level_scale={1 - lp_pin * (1 - 0.2239)}

* supply and enable, bypass low
Vsup supply 0 {vdd}
Ren supply en 1k
Rbypass bypass 0 1k
xlp supply lp lp_level
xboard rf_in rf_out supply en bypass lp board

* 2.44 GHz tone from 50 ohm
Vsrc emf 0 dc 0 sin(0 {tone_volts * level_scale} 2.44g 0 0 0)
xsrc emf rf_in source50
xload rf_out load50

.control
set num_threads=1

* -30, -25, -20 and -15 dBm available in high gain, -43 to -28 dBm in low power
* Each level restarts from a fresh operating point. A second tran after alter starts from the first one's state.
foreach volts 0.02000 0.03557 0.06325 0.11247
    alterparam tone_volts = $volts
    reset
    tran 2p 7n 0 4p
    let emf = v(emf)
    let vout = v(rf_out)
    write sweep_{$volts}.raw emf vout
end
.endc
.end
