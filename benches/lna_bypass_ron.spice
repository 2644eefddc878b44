lovage-lna bypass path resistance of the drawn block
.include cells/lna_bypass.spice

* bypass mode from the supply, tank held at the supply as an AC short
Vdd vdd 0 dc {vdd}
Ren vdd en 1k
Rbypass vdd bypass 1k
Rlp lp 0 1k
Clp_core lp_core 0 10f
Clp_core_n lp_core_n 0 10f
Vtank tank 0 dc {vdd}
Rrpar rpar_return tank 542
Cen_core en_core 0 5f
xbypass gate tank rpar_return en bypass lp en_core lp_core lp_core_n vdd 0 0 lna_bypass

* The gate feed returns the gate to 0 V in bypass, as in the amplifier.
Rfeed gate 0 11.7k
Igate 0 gate dc 0 ac 1

.control
set num_threads=1
op
ac lin 1 2.44e9 2.44e9
let path_ohm = real(v(gate))
print path_ohm
.endc
.end
