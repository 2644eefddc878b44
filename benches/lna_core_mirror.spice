lovage-lna mirror ratio of the drawn core
.include cells/lna_core.spice

.param iref=110u

* fixed reference into the replica, src grounded, tank held at the supply
Iref 0 ibias dc {iref}
Vtank tank 0 dc {vdd}

* lp low and lp_n high, as in high gain
Vlp lp 0 dc 0
Vlp_n lp_n 0 dc {vdd}
xcore gate 0 tank out ibias lp lp_n 0 0 lna_core

* The divider tap has no DC path of its own, so it is returned through the mixer-input load.
Rload out 0 50

.control
op
let core_ua = -i(vtank) * 1e6
let mirror_ratio = -i(vtank) / (34 * @iref[dc])
print core_ua
print mirror_ratio
.endc
.end
