Resistive two-port for S-parameter checks
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
R1 in out 50
R2 out 0 200
.control
sp lin 101 10meg 10g 0
let Rbase = 50
wrs2p sparam_resistive.s2p
.endc
.end
