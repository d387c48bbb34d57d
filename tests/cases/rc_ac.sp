RC divider for complex wrdata columns
V1 in 0 dc 0 ac 1
R1 in out 50
C1 out 0 1p
R2 out 0 50
.control
ac lin 5 1g 2g
set wr_singlescale
set wr_vecnames
wrdata rc_ac.txt v(out) v(in)
.endc
.end
