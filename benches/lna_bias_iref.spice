lovage-lna reference current of the bias block
.include cells/lna_bias.spice

* supply ramp, en tied to the supply
Vsup vdd 0 pwl(0 0 1u {vdd})
Ren en vdd 1k

* low-power pin, 0 for high gain and 1 for low power
.param lp_pin=0
Elp lp_drive 0 vdd 0 {lp_pin}
Rlp lp_drive lp 1k
xbias en lp ibias vdd 0 lna_bias

* core replica stack as load, read through a 0 V source
Vsense ibias load dc 0
xrc_lp load rc_lp 0 sky130_fd_pr__res_high_po w=0.35 l=3.04
xrc_switch rc_lp lp load load sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrc rc_lp vbias 0 sky130_fd_pr__res_high_po w=0.35 l=2.21
xmbc vbias load xb 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmb xb vbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

.control
set num_threads=1
save vsense#branch

* start from the zero state and read 20 us after the ramp
tran 20n 21u
meas tran iref find vsense#branch at=21u
let iref_ua = iref * 1e6
print iref_ua
.endc
.end
