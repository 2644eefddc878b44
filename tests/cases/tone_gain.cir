tone through a matched x5 buffer
.options num_threads=1

Vemf emf 0 sin(0 20m 2.44G)
Rs emf in 50
Rin in 0 50
Ebuffer vout 0 in 0 5
Rl vout 0 50

.control
set num_threads=1
tran 2p 20n
write tone.raw emf vout
.endc
.end
