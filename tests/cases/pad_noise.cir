* 3 dB pi pad between the noise bench's 50 ohm source and noiseless load
* The pad's own resistors are held at 290 K by pad_dtemp, so only the source goes through the bench's lines.
Vsrc emf 0 dc 0 ac 1
xsrc emf rf_in source50
R1 rf_in 0 292.4 dtemp={pad_dtemp}
R2 rf_in rf_out 17.6 dtemp={pad_dtemp}
R3 rf_out 0 292.4 dtemp={pad_dtemp}
xload rf_out load50
