lovage-lna gain against input level in bypass and in high gain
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

* bypass at -30, -15, -10, -7 and -5 dBm available
* Each level restarts from a fresh operating point, so no run inherits the last one's state. The reset also drops
* the save list, so it is given again after each one.
foreach volts 0.02000 0.11247 0.20000 0.28251 0.35566
    alterparam tone_volts = $volts
    reset
    save emf rf_out v.xboard.xlna.vld#branch
    tran 2p 6.5n 0 4p
    let emf = v(emf)
    let vout = v(rf_out)
    let i_core = -v.xboard.xlna.vld#branch
    write bypass_{$volts}.raw emf vout i_core
end

* high gain at -30 and -10 dBm, the two steps that its figures read
alterparam bypass_volts = 0
foreach volts 0.02000 0.20000
    alterparam tone_volts = $volts
    reset
    save emf rf_out v.xboard.xlna.vld#branch
    tran 2p 6.5n 0 4p
    let emf = v(emf)
    let vout = v(rf_out)
    let i_core = -v.xboard.xlna.vld#branch
    write gain_{$volts}.raw emf vout i_core
end
.endc
.end
