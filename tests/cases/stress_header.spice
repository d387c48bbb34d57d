* Stand-in for the kit in the stress tests: an nfet_01v8 that never conducts
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 nf=1
m1 d g s b never_on
.model never_on nmos level=1 vto=10 is=1e-30
.ends
.param vdd=1.2
