* Cells of the stress tests: a gate held at VDD, its source at RFIN and its drain at half of RFIN
.subckt half IN OUT VSS
R1 IN OUT 1meg
R2 OUT VSS 1meg
.ends

.subckt stressed IN VDD VSS
xdiv IN OUT VSS half
RG G VDD 1k
xm1 OUT G IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ nf=1
xm2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt test_macro IN VDD VSS
xcell IN VDD VSS stressed
.ends
