* Hohna board fixture: bond wires, PD driver, macro

* package, swept by the sweep targets with signoff sim --at
.param lbond = 1n
.param lgnd = 0.15n

* the board's DC path beside its DC block, open unless a record sets it
.param rboard = 1e12

.subckt hohna_fixture RFIN RFOUT PDIN GSIN VSUP
* supply bond wire
Lvdd VSUP nvdd {lbond}
Rvdd nvdd VDD 0.3

* ground bond wire, ports are referred to board ground
Lvss VSS nvss {lgnd}
Rvss nvss 0 0.1

* PD and GS pins driven by kit inverters. A bench in high gain ties GSIN to the supply.
xdrv PDIN 0 0 VSUP VSUP PD sky130_fd_sc_hd__inv_2
xdrg GSIN 0 0 VSUP VSUP GS sky130_fd_sc_hd__inv_2

* The board blocks DC at RFIN, so L2 alone carries M1's current, as the bias assumes.
Cdc RFIN RFPIN 1n
Rboard RFIN RFPIN {rboard}

xdut RFPIN RFOUT PD GS VDD VSS hohna_lna
.ends
