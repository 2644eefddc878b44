one-way VCCS stage with resistive feedback
.options num_threads=1

V1 in 0 dc 0 ac 1 portnum 1 z0 50
Rin in 0 50
Rfeedback in out 1k
Gstage out 0 in 0 80m
Rout out 0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp lin 5 2.40G 2.48G
write sparam.raw
.endc
.end
