* lovage-lna level above the macro

* substrate resistance between the rfgnd and vss domains, swept outside CI
.param rsub=200

* gate resistance of M1 outside the core's RC view
.param rgate=1m

.subckt lna_top rfin rfsrc rfout rfgnd en bypass lp vdd vss

* the drawn macro
xmacro rfin_die rfsrc rfout rfgnd en bypass lp vdd vss tank vddl lna

* gate resistance
* The core's RC view holds all of it. Magic puts each finger's gate terminal at the middle of its channel, so
* it extracts the contact and poly head and half of the channel poly, 4.0 ohm over the 136 fingers against
* 3.05 ohm distributed, so Rg only joins the package to the pad.
Rg rfin rfin_die {rgate}

* drain coil on its two pins, with its routes, over the vss substrate
* Vld reads the core current.
xld tank ld_supply vss ld_coil
Vld ld_supply vddl 0

* substrate between the core's tap ring on rfgnd and the vss taps of the rest of the chip
* The estimate is low on purpose, because a lower value couples more of the vss bounce into the core.
Rsub rfgnd vss {rsub}

* the SoC's supply pad, which the macro's vdd pin joins
Cpad_vdd vdd vss 150f

.ends lna_top
