* Hohna bypass cell alone: S-parameters between 50 ohm ports with GS and PDI high
Vdd vdd 0 {vdd}
Vgs gs 0 {vdd}
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xbypass rfin rfout gs gs vdd 0 bypass

.control
op
sp lin 2000 10meg 10g 0
let Rbase = 50
wrs2p bypass_alone.s2p
.endc
.end
