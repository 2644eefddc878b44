series 100 ohm then shunt 100 ohm on the output side
.options num_threads=1

V1 in 0 dc 0 ac 1 portnum 1 z0 50
Rseries in out 100
Rshunt out 0 100
V2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp lin 5 2.40G 2.48G
write sparam.raw
.endc
.end
