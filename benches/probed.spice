* Hohna macro with ammeters in M1's drain feed and the two reference outputs

* Wired as hohna_lna. Vm1 carries L1's current into D1, which is M1's own, since C2
* blocks DC.
.subckt hohna_probed RFIN RFOUT PD GS VDD VSS
xcore RFIN D1 S2 D2 IBC_CORE NG VG VS PDI PDB FCH VDD VSS lna_core
xcoils RFIN D1_COIL S2 D2 VDD VSS hohna_coils
Vm1 D1_COIL D1 0
xref IBC IBB IBD NG VS PDI PDB VDD VSS cgm_ref
xctrl PD GS PDI PDB FCH VG VS IBD VDD VSS pd_ctrl
xbuf D2 RFOUT IBB_BUF PDI VDD VSS sf_buffer
xdecap VDD VSS vdd_decap
xbypass RFIN RFOUT GS PDI VDD VSS bypass
Vibc IBC IBC_CORE 0
Vibb IBB IBB_BUF 0
.ends
