lovage-lna gain against input level up to 1 dB compression in every mode
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna_bypass.spice
.include cells/lna.spice
.include cells/ld_coil.spice
.include cells/lna_top.spice
.include benches/board.spice

* emf amplitude of the tone and the bypass pin's level, stepped by the control lines
.param tone_volts=20m bypass_volts={vdd}

* supply, enable and bypass
Vsup supply 0 {vdd}
Ren supply en 1k
Vbypass bypass_drive 0 {bypass_volts}
Rbypass bypass_drive bypass 1k
xlp supply lp lp_level
xboard rf_in rf_out supply en bypass lp board

* 2.44 GHz tone from 50 ohm
Vsrc emf 0 dc 0 sin(0 {tone_volts} 2.44g 0 0 0)
xsrc emf rf_in source50
xload rf_out load50

.control
set num_threads=1

* bypass at -30, -10, -5, 0, 2, 4, 6, 8, 10 and 12 dBm available
* Each level restarts from a fresh operating point, so no run inherits the last one's state. The reset also drops
* the save list, so it is given again after each one.
foreach volts 0.02000 0.20000 0.35566 0.63246 0.79621 1.00237 1.26191 1.58866 2.00000 2.51785
    alterparam tone_volts = $volts
    reset
    save emf rf_out v.xboard.xlna.vld#branch
    tran 2p 6.5n 0 4p
    let emf = v(emf)
    let vout = v(rf_out)
    let i_core = -v.xboard.xlna.vld#branch
    write bypass_{$volts}.raw emf vout i_core
end

* high gain at -30, -20, -16, -14, -12, -10, -8, -6 and -4 dBm
alterparam bypass_volts = 0
foreach volts 0.02000 0.06325 0.10024 0.12619 0.15887 0.20000 0.25179 0.31698 0.39905
    alterparam tone_volts = $volts
    reset
    save emf rf_out v.xboard.xlna.vld#branch
    tran 2p 6.5n 0 4p
    let emf = v(emf)
    let vout = v(rf_out)
    let i_core = -v.xboard.xlna.vld#branch
    write gain_{$volts}.raw emf vout i_core
end

* low power at -30, -24, -20, -18, -16, -14, -12, -10, -8, -6 and -4 dBm
alterparam lp_pin = 1
foreach volts 0.02000 0.03991 0.06325 0.07962 0.10024 0.12619 0.15887 0.20000 0.25179 0.31698 0.39905
    alterparam tone_volts = $volts
    reset
    save emf rf_out v.xboard.xlna.vld#branch
    tran 2p 6.5n 0 4p
    let emf = v(emf)
    let vout = v(rf_out)
    let i_core = -v.xboard.xlna.vld#branch
    write lp_{$volts}.raw emf vout i_core
end
.endc
.end
