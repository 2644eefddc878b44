* application board and package

* each vss bondwire and the coupling of neighbouring ones
.param lvss=1n kvss=0.2

* each of the two input ground bondwires, either side of the rfin wire
.param lgnd=1n

* gate coil and source bondwire
.param lg=8.2n ls=1.2n

* low-power pin as a share of the supply, 0 for high gain and 1 for low power; the lp_ rows set it
.param lp_pin=0

* dc block, a 0402 part, swept outside CI for the largest value that still settles
.param cblk=3.3p

* board between the 50 ohm connectors, chip included
.subckt board rf_in rf_out supply en bypass lp

* input network, one stock 0402 Lg at every corner, Q of 30 at 2.44 GHz
Rcblk rf_in cblk_mid 0.3
Cblk cblk_mid lg_in {cblk}
Lg lg_in lg_mid {lg}
Rlg lg_mid rfin {2 * 3.14159 * 2.44e9 * lg / 30}

* source degeneration, the bondwire included, Q of 15
Ls rfsrc ls_mid {ls}
Rls ls_mid 0 {2 * 3.14159 * 2.44e9 * ls / 15}

* supply bondwire
Lvdd supply vdd_mid 1n
Rvdd vdd_mid vdd 0.1

* six vss bondwires in parallel
* Neighbouring wires couple by kvss, and wires further apart by kvss over their distance.
Lvss1 vss vss1 {lvss}
Rvss1 vss1 0 0.1
Lvss2 vss vss2 {lvss}
Rvss2 vss2 0 0.1
Lvss3 vss vss3 {lvss}
Rvss3 vss3 0 0.1
Lvss4 vss vss4 {lvss}
Rvss4 vss4 0 0.1
Lvss5 vss vss5 {lvss}
Rvss5 vss5 0 0.1
Lvss6 vss vss6 {lvss}
Rvss6 vss6 0 0.1

* mutual coupling of the vss bondwires
Kvss12 Lvss1 Lvss2 {kvss}
Kvss13 Lvss1 Lvss3 {kvss/2}
Kvss14 Lvss1 Lvss4 {kvss/3}
Kvss15 Lvss1 Lvss5 {kvss/4}
Kvss16 Lvss1 Lvss6 {kvss/5}
Kvss23 Lvss2 Lvss3 {kvss}
Kvss24 Lvss2 Lvss4 {kvss/2}
Kvss25 Lvss2 Lvss5 {kvss/3}
Kvss26 Lvss2 Lvss6 {kvss/4}
Kvss34 Lvss3 Lvss4 {kvss}
Kvss35 Lvss3 Lvss5 {kvss/2}
Kvss36 Lvss3 Lvss6 {kvss/3}
Kvss45 Lvss4 Lvss5 {kvss}
Kvss46 Lvss4 Lvss6 {kvss/2}
Kvss56 Lvss5 Lvss6 {kvss}

* two input ground bondwires, two pitches apart
Lgnd1 rfgnd gnd1 {lgnd}
Rgnd1 gnd1 0 0.1
Lgnd2 rfgnd gnd2 {lgnd}
Rgnd2 gnd2 0 0.1
Kgnd Lgnd1 Lgnd2 {kvss/2}

xlna rfin rfsrc rf_out rfgnd en bypass lp vdd vss lna_top

.ends board

* lp pin held at lp_pin times its supply, through 1 kOhm as the benches hold en and bypass
.subckt lp_level supply lp
Elp lp_drive 0 supply 0 {lp_pin}
Rlp lp_drive lp 1k
.ends lp_level

* 50 ohm source, emf node e
* Its resistor is moved to 290 K by the bench, see the noise bench.
.subckt source50 e p
Rs e p 50
.ends source50

* noiseless 50 ohm mixer-input model
.subckt load50 p
Rl p 0 50 noisy=0
.ends load50
