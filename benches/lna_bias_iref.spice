lovage-lna reference current of the bias block
.include cells/lna_bias.spice

* supply ramp, en tied to the supply
Vsup vdd 0 pwl(0 0 1u {vdd})
Ren en vdd 1k
xbias en ibias vdd 0 lna_bias

* core replica stack as load, read through a 0 V source
Vsense ibias load dc 0
xrc load vbias 0 sky130_fd_pr__res_high_po w=0.35 l=2.4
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
