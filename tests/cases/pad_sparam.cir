3 dB pi pad S-parameters
.options num_threads=1

V1 in 0 dc 0 ac 1 portnum 1 z0 50
R1 in 0 292.4
R2 in out 17.6
R3 out 0 292.4
V2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp lin 9 2.40G 2.48G
write sparam.raw
set filetype=ascii
write sparam_ascii.raw
.endc
.end
