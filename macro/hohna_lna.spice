* Hohna 1.575 GHz LNA macro

.subckt hohna_lna RFIN RFOUT PD VDD VSS
xcore RFIN D1 S2 D2 IBC NG VG VS PD PDB FCH VDD VSS lna_core
xcoils RFIN D1 S2 D2 VDD VSS hohna_coils
xref IBC IBB IBD NG VS PD PDB VDD VSS cgm_ref
xctrl PD PDB FCH VG VS IBD VDD VSS pd_ctrl
xbuf D2 RFOUT IBB PD VDD VSS sf_buffer
xdecap VDD VSS vdd_decap
.ends
