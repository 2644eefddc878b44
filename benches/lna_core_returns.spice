lovage-lna returns of the drawn core at 2.44 GHz
.include cells/lna_core.spice

.param iref=110u

* bias as in the mirror bench, src grounded and the tank held at the supply
Iref 0 ibias dc {iref}
Vtank tank 0 dc {vdd}
Vlp lp 0 dc 0
Vlp_n lp_n 0 dc {vdd}
xcore gate 0 tank out ibias lp lp_n 0 0 lna_core

* Hold the divider tap at ground, so a current into c2_mid divides between R2 and C2 alone.
Vout out 0 dc 0

* test currents, one node at a time
.param ac_ibias=1 ac_damping=0
Itest_ibias 0 ibias dc 0 ac {ac_ibias}
Itest_damping 0 xcore.c2_mid dc 0 ac {ac_damping}

.control
set num_threads=1

* cascode gate: the impedance that holds M2's gate still
save ibias
ac lin 1 2.44g 2.44g
let cascode_gate_ohm = mag(v(ibias))
print cascode_gate_ohm

* divider damping: R2 with its contact heads and wiring, the conductance of C2's branch being imaginary
alterparam ac_ibias = 0
alterparam ac_damping = 1
reset
save xcore.c2_mid
ac lin 1 2.44g 2.44g
let damping_ohm = 1 / real(1 / v(xcore.c2_mid))
print damping_ohm
.endc
.end
