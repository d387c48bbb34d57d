* Hohna 1.575 GHz LNA macro

* PDI, PD or GS from pd_ctrl, powers the amplifier down in every block
.subckt hohna_lna RFIN RFOUT PD GS VDD VSS
xcore RFIN D1 S2 D2 IBC NG VG VS PDI PDB FCH VDD VSS lna_core
xcoils RFIN D1 S2 D2 VDD VSS hohna_coils
xref IBC IBB IBD NG VS PDI PDB VDD VSS cgm_ref
xctrl PD GS PDI PDB FCH VG VS IBD VDD VSS pd_ctrl
xbuf D2 RFOUT IBB PDI VDD VSS sf_buffer
xdecap VDD VSS vdd_decap
xbypass RFIN RFOUT GS PDI VDD VSS bypass
.ends
