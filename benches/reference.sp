* Hohna reference: branch current and gm R of the diode-side units in the macro
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

Vsup vsup 0 pwl(0 0 200n {vdd})
Vpd pdin 0 pwl(0 0 200n {vdd})
Rs rfin 0 50
RL rfout 0 50
xfix rfin rfout pdin vsup vsup hohna_fixture

.save v(xfix.xdut.xref.rs) v(xfix.xdut.vs)
.save @m.xfix.xdut.xref.xma1.msky130_fd_pr__nfet_01v8[id] @m.xfix.xdut.xref.xma1.msky130_fd_pr__nfet_01v8[gm]
.save @m.xfix.xdut.xref.xma2.msky130_fd_pr__nfet_01v8[id] @m.xfix.xdut.xref.xma2.msky130_fd_pr__nfet_01v8[gm]
.save @m.xfix.xdut.xref.xma3.msky130_fd_pr__nfet_01v8[id] @m.xfix.xdut.xref.xma3.msky130_fd_pr__nfet_01v8[gm]
.save @m.xfix.xdut.xref.xma4.msky130_fd_pr__nfet_01v8[id] @m.xfix.xdut.xref.xma4.msky130_fd_pr__nfet_01v8[gm]
.save @m.xfix.xdut.xref.xmp2.msky130_fd_pr__pfet_01v8[id]

.control
tran 1n 2u
let diode_id = @m.xfix.xdut.xref.xma1.msky130_fd_pr__nfet_01v8[id] + @m.xfix.xdut.xref.xma2.msky130_fd_pr__nfet_01v8[id] + @m.xfix.xdut.xref.xma3.msky130_fd_pr__nfet_01v8[id] + @m.xfix.xdut.xref.xma4.msky130_fd_pr__nfet_01v8[id]
let diode_gm = @m.xfix.xdut.xref.xma1.msky130_fd_pr__nfet_01v8[gm] + @m.xfix.xdut.xref.xma2.msky130_fd_pr__nfet_01v8[gm] + @m.xfix.xdut.xref.xma3.msky130_fd_pr__nfet_01v8[gm] + @m.xfix.xdut.xref.xma4.msky130_fd_pr__nfet_01v8[gm]

* R1 carries the resistor-side branch, which MP2 feeds
let resistor_id = @m.xfix.xdut.xref.xmp2.msky130_fd_pr__pfet_01v8[id]
meas tran ref_branch avg diode_id from=1.5u to=2u
meas tran gm_settled avg diode_gm from=1.5u to=2u
* R1 runs from RS to VS, where the core's sources sit
let r1_drop = v(xfix.xdut.xref.rs) - v(xfix.xdut.vs)
meas tran v_settled avg r1_drop from=1.5u to=2u
meas tran i_settled avg resistor_id from=1.5u to=2u
let ref_gm_r = gm_settled * v_settled / i_settled
let ref_branch_ua = 1e6 * ref_branch
echo "ref_branch_ua = $&ref_branch_ua"
echo "ref_gm_r = $&ref_gm_r"
.endc
.end
