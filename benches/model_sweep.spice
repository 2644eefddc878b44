lovage-lna model: single-tone level sweep of the whole amplifier
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna_bypass.spice
.include cells/lna.spice
.include cells/ld_coil.spice
.include cells/lna_top.spice
.include benches/board.spice

* emf amplitude of the tone, stepped by the control lines
.param tone_volts=20m

* supply and enable, bypass low
Vsup supply 0 {vdd}
Ren supply en 1k
Rbypass bypass 0 1k
xlp supply lp lp_level
xboard rf_in rf_out supply en bypass lp board

* 2.44 GHz tone from 50 ohm
Vsrc emf 0 dc 0 sin(0 {tone_volts} 2.44g 0 0 0)
xsrc emf rf_in source50
xload rf_out load50

.control
set num_threads=1

* -30, -25, -20 and -15 dBm available
* In low power the model bench replaces these levels with its own, placed from the mode's compression point.
* Each level restarts from a fresh operating point. A second tran after alter starts from the first one's state, and
* the reset drops the save list, so it is given again after each one.
foreach volts 0.02000 0.03557 0.06325 0.11247
    alterparam tone_volts = $volts
    reset
    save emf rf_out
    tran 2p 7n 0 4p
    let emf = v(emf)
    let vout = v(rf_out)
    write sweep_{$volts}.raw emf vout
end
.endc
.end
