Tone with a gain step for transient gain checks
V1 emf 0 dc 0 sin(0 20m 1.575g)
Rsource emf in 50
Rmatch in 0 50
Bgain rfout 0 V = v(in) * (time < 10n ? 0.25 : 1)
Rload rfout 0 50
.control
tran 50p 30n
set wr_singlescale
set wr_vecnames
wrdata function_step.txt v(rfout) v(emf)
.endc
.end
