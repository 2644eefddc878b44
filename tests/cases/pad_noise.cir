3 dB pi pad noise
* Every resistor but the load is held at 290 K with dtemp, because temp= gives the wrong noise temperature.
.options num_threads=1 temp=27

Vsrc e 0 dc 0 ac 1
Rs e in 50 dtemp=-10.15
R1 in 0 292.4 dtemp=-10.15
R2 in out 17.6 dtemp=-10.15
R3 out 0 292.4 dtemp=-10.15
Rl out 0 50 noisy=0

.control
set num_threads=1
noise v(out) Vsrc lin 17 2.38G 2.50G
setplot noise1
write noise.raw
set filetype=ascii
write noise_ascii.raw
.endc
.end
