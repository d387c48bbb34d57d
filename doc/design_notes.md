# Design notes

Each entry is a failure met while designing the macro, with its cause and the fix. Figures come from `signoff sim` runs of the project's benches at the corner named, on the schematic before the core was drawn and on the extracted core after, unless an entry says otherwise. Some entries of the gm-holding work were explored with the reference replaced by bench current sources scaled to the constant-gm values, and say so.

## S-parameter measures crash ngspice

A `meas` on the plot of an `sp` analysis ended ngspice with a segmentation fault, and the output buffered before the crash was lost with it. The S-parameter bench therefore only writes a Touchstone file with `wrs2p`, and every S-parameter figure (S21, the worst in-band S11, Rollett K) is computed from that file by `python3 -m hohna.post sparam`.

## `pi` is not defined in ngspice parameter expressions

The coil resistances were first written as `2 * pi * f0 * L / Q`, and ngspice stopped with "Undefined parameter [pi]". The coil file now defines its own `twopi` parameter.

## M1 at L = 0.4 um traded too much noise for the match

With M1 at L = 0.4 um (as the plan suggested) the input resistance came out at 28 to 33 ohm at 3.2 to 4 mA and the noise figure at 3.9 to 4.2 dB at tt, because ro was so high that the load term of the common-gate input added little. At L = 0.15 um ro is near 700 ohm, so the D1 load term lifts Rin = (ro + Z_D1)/(1 + (gm + gmb) ro) to about 35 ohm while gm + gmb stays high. An exploration run with ideal bias gave Rin = 35 ohm, S11 = -15 dB and NF = 3.27 dB at 3.2 mA with W = 140 um. M2 uses the same length and current density.

## The replica ran M1 at 5 mA

With six unit devices in the core mirror (120 uA into the replica, 1:28) M1 drew 4.96 mA instead of 3.2 mA. M1 sits at Vds near 1.7 V and the replica at Vds = Vgs, and at minimum length the drain-induced barrier lowering gives M1 about 40% more current than the ratio. The mirror now has four unit devices (80 uA), which gives 3.3 mA in M1 and 2.0 mA in M2 at tt.

## The ground bond wire closed a loop through M1's gate

With 0.3 nH from chip VSS to board ground, K fell to 1.01 at tt (near 1.35 GHz) and to 0.64 at ff_cold, and S11 moved by several dB. The output current returns through that inductance, and CG1 ties M1's gate to chip VSS, so the bounce adds straight to M1's Vgs. Returning CG1 to board ground in an experiment (not a design option) raised K at ff_cold from 0.58 to 4.7, which confirmed the path. The benches now carry a stated VSS inductance of 0.15 nH (an exposed paddle with several down-bonds), ports are referred to board ground, and `make sweep-ground` records S21, S11 and K from 0.05 to 0.3 nH. The ff_cold corner is still not stable with 0.15 nH and stands in the pending list.

## The D2 tank was tuned low

With the real follower on D2 (172 fF of input capacitance) the gain peak sat at 1.47 GHz. The tank trim CT went from 26 um to 23 um square, which puts the peak at 1.59 GHz at tt.

## The follower's power-down pass switch was too slow

A first sf_buffer had an NMOS pass switch gated by PDB between the IBB diode and the sink gate. With a 1.62 V gate and the sink gate near 1 V the switch barely conducted, and the sink took more than 1.3 us to come up at ss_cold. The switch was removed; a PD pull-down on the sink gate alone turns the sink off.

## 300 pF of decoupling still rang with a 2 nH bond wire

With 300 pF the best split between the direct and the damped bank still peaked at 6.4 ohm with a 2 nH bond wire. vdd_decap now holds 435 pF (150 pF direct, 285 pF behind 3 ohm of res_high_po), which peaks at 4.4 ohm with 2 nH and holds 0.69 ohm at 1.575 GHz with 1 nH.

## The detector's source resistor slowed the fast charge

A first pd_ctrl detector had a resistor in its source to copy the replica. It made the detector slow enough that VG went 1 to 3% past its target at ss_cold. The detector now has its source on VSS, and FCH ends at 90% of the final VG at tt and at 99% at ss_cold, with no overshoot at any corner tried.

## A PD inverter at minimum length leaked

pd_ctrl's PMOS at L = 0.15 um leaked 140 nA at ff, 85 C, 1.98 V. It is now L = 0.25 um.

## ss_hot noise figure above 5 dB

With M2 at 2.0 mA (W = 90 um) the noise figure was 5.23 dB at ss_hot. The noise bench showed M2's own channel noise close to M1's there. Widening M2 to 120 um (2.6 mA at tt) brought ss_hot to 4.96 dB and tt to 3.31 dB, at 1.1 mW more supply power, and the D2 shunt was lowered (RSH 4.5 um long) to take back about 1 dB of the extra gain.

## ff_cold: low input resistance and K below 1

At ff_cold the first design's input resistance fell to 18 ohm and S11 to -6.2 dB, and K fell to 0.73 near 1.5 GHz. The gamma bench showed why the match moved so far: at the same 3.3 mA M1's gm is 52 mS at ff_cold against 38 mS at tt, and the reference gave 12% more current there, so M1 drew 4.0 mA. The bias held a current, not M1's gm. The fix is the constant-gm bias described in the notes below. With M1's gm held, K at ff_cold rose to about 1.4 with the same 0.15 nH of VSS inductance, and the ground path needed no port of its own.

## Scratch runs without signoff's start-up file gave other currents

A scratch deck run with plain ngspice gave a 2.5 um finger 218 uA where the same deck under `signoff sim` gave 175 uA. signoff's .spiceinit sets `ngbehavior=hsa`, and with it the kit's nfet_01v8 picks its model bin by finger width (W/nf). Every scratch run now carries a copy of that file. Under it, 5 um fingers track a finger of M1 within about 1% in gm/I at every corner, whether drawn as nf = 1 or as one multi-finger device, while 2.5 um fingers fall in another bin and differ by up to 17% at ff, -20 C. Every device that must copy M1 (the reference core, both replicas) is therefore built of 5 um fingers. Note also that W = 6, nf = 2 (3 um fingers) fails at ff with a negative mobility, so that finger width is avoided.

## A replica with its drain at Vgs does not track M1

At a fixed current density, gm/I of a 5 um finger with its drain at 0.75 V differs from M1's (drain near 1.75 V) by 4% at tt and 15% at ff, -20 C. Each replica now sits in a small loop that holds its drain about 0.25 V below VDD: a res_high_po from VDD feeds the replica's drain, a PMOS common-gate device whose gate is level-shifted from VT = VDD - IT x RT closes the loop onto the replica's gate, and the replica's current is the resistor ratio RT/RD times IT minus the loop's sink current. Both are mirrored from the reference, so the replica runs at a fixed multiple of the reference's current density. The loop gain is about 40 dB with a phase margin near 76 degrees, and above 100 degrees while the fast charge puts CG1 on the loop node (the bias_loop bench). The loop also charges CG1 with up to 1 mA after a power-down release, so the extra charging leg of the first design was removed.

## VB starved the level-shift sink at ss_cold

With the level-shift PMOS devices in one well on VDD, their body effect put VB at 0.16 V at ss_cold and the sink below it lost 20% of its current, which moved the replica's drain. MPT, MPC1 and MPC2 now sit in wells on their own sources and are 40 um wide at L = 0.5 um, which lifts VB to 0.31 V at ss_cold; the sink still carries about 4% less than its diode there.

## The replica's source resistor copied the wrong DC drop

The replica's source resistor first copied L2's loss resistance alone. Every bench feeds RFIN from a 50 ohm source with a DC path, so M1's source sat at L2's resistance in parallel with 50 ohm, and M1 drew about 40% more than the width ratio gave. RS1 now copies that parallel resistance, 21 ohm with the final L2. A source that blocks DC would lift M1's source by about 30 mV and lower its current, which the datasheet must state.

## C2 set the noise at ss_hot

In an exploration run with the reference replaced by scaled bench currents and M1's gm held, the noise figure at ss_hot was 4.7 dB with M2's share of F - 1 at 0.57, three times its share at tt. C2 (0.4 pF) put the D1 and S2 network near the edge of its tuning, and the MIM at cap high pushed it over: C2 of 0.58 pF gave 7.0 dB at ss_hot. With C2 at 0.29 pF M2's share at ss_hot fell to 0.1 and the noise figure to 3.8 dB, but the input resistance at ff_cold fell to 21 ohm, because the D1 load term of Rin falls with C2.

## The match window at ff_cold

The input resistance at ff_cold fell 11% further than M1's gm alone explains, because the load term of Rin, Z_D1/ro, falls with M2's gm and with the MIM corner. With C2 at 0.29 pF the input was narrowed from 28 to 20 fingers, which raises Rin by about a fifth at every corner, and L2 went from 28 to 37 nH to tune out the smaller device capacitance. In the same kind of exploration run Rin then ran from about 28 ohm at ff_cold to 46 ohm at ss_hot, with S11 near -10 dB at ff_cold and the noise figure near 4.5 dB at ss_hot. The window is narrow at both ends, as the revised plan's review predicted.

## A reference core with its drains at Vgs gave M1 15% too much gm at ff_cold

The first constant-gm reference held its resistor-side drain at the diode's voltage, near 0.8 V. It kept gm x R of its own units within 1.2% over the four corners, yet on the extracted core M1's gm at ff_cold came out 34% above tt, where the resistor corner alone gives 17%, and S11 there was -8.8 dB. At ff, -20 C a 5 um finger at Vds = 0.84 V has 20% less gm/I than M1's finger at 1.85 V (8% less at tt), so a reference that is right for its own units is wrong for M1. The reference now holds both core drains at VTR, about 0.3 V below VDD, with two PMOS common-gate loops of the same kind as the replica loops: MCA from the diode-side drain into NG, and MCB from the resistor-side drain into the PMOS gates. The resistor-side branch carries a quarter of the diode-side current through four units, so the diode side runs at M1's density while the reference costs 1.25 times its diode current. M1's gm at ff_cold is now 28% above tt, and the remaining excess comes from the reference units moving towards weak inversion at ff, -20 C, which raises gm x R there by about 8%.

## The first drain amplifier had no room for its output

A five-transistor NMOS amplifier with its inputs at the high core drains put its tail near 0.85 V, above the 0.4 to 0.8 V that the PMOS gates need, so the pair's output device ran with its drain below its source and the resistor-side drain sat 0.1 to 0.2 V off. A second common-gate loop (MCB) replaced it.

## The loop bias closed a positive loop at PG

The sinks of the two reference loops were first mirrored from PG through a small PMOS and an NMOS diode. PG then fed its own sink, which formed a local positive loop, and the loop-gain bench read -180 degrees at low frequency. The sinks now take their gate from NG, and a second start-up kick (MS5) pulls VBR down together with the PG kick, because VBR otherwise floats high in the collapsed state and keeps MCA off.

## The level detector never tripped at ff_cold

With M1's gm held, VG at ff_cold settled at 0.76 V, where the detector's 0.42 um NMOS could not sink the 5.8 uA from IBD, so FCH stayed high and the gate filters were bypassed for good. The detector device is now 1.5 um wide and IBD 5 uA, which trips at every corner (DETECT at 0.07 V or less once settled).

## The fast-charge switches hardly conduct at ss

MSW1 and MSW2 pass about 0.88 V at ss with a 1.62 V gate and their body on VSS, so their threshold with body effect is near their gate drive, and widening them from 4 to 12 um changed little. At ss the replica loops still charge CG1 and CG2 through RG1 and RG2 in about 0.1 us, and the wake-up there is 0.34 us against a limit of 1 us. A switch that works at ss would need a boosted gate, which was not built.

## A well on a loop node leaked 275 uA in power-down

The first version of the reference's drain loops had MCB's well on its own source, the resistor-side drain D2. In power-down D2 is pulled to VSS while PG rises towards VDD, so MCB's drain junction to its well was forward biased, held PG near 1.07 V against its pull-up, and left the core PMOS devices half on: 275 uA at ff, 85 C. The wells of MCA, MCB and MPTR now sit on VDD, and the power-down current is 0.067 uA there. The replica loops' level-shift devices keep their wells on their sources, because their drains never rise above them.

## The bias followed the source's DC path

With RS1 copying L2 in parallel with the bench's 50 ohm source, a DC-blocked source lowered M1's current by 21% and a DC-grounded one raised it by 75%, to 21.1 mW at tt (a review run on the schematic). RFIN is now AC coupled on the board, every bench fixture carries a 1 nF DC block, and RS1 copies L2's loss resistance alone. M1's source then sits near 105 mV at tt, and M1's gm at ff_cold came out 19% above tt rather than 28%, which moved S11 at ff_cold from -9.6 to -9.9 dB on the extracted core.

## Layout script failures

Drawing lna_core met these, each fixed in layout/lna_core.tcl: the pull-downs MPD1 to MPD5 came out as PMOS because a name pattern chose the device type, so the PMOS list is now explicit; a 0.26 um via1 on a 0.23 um strip broke via.5a, so metal 1 is widened under every via1; unused lower gate contacts left metal 1 islands under the minimum area, so each gets a bar or patch; PMOS rings 1.1 um apart broke the n-well spacing, so the gap is 2.5 um; stubs of the two device rows crossed in the shared channel, so each row has its own half with bridges at one end; switching Magic to micron units before the generators ran broke them, so every cell is generated first; and a 4-finger switch in the narrow-device style drew metal 1 too close (met1.2) and failed LVS, so MSW1 and MSW2 are single 12 um fingers.

## Measurement script failures

The reference's first loop-gain break, at one input of its amplifier, left another path closed and read -180 degrees at DC; the break is now at every gate on the loop's net. Its gm x R figure first divided by a zero current at t = 0 and took a pfet's current with the wrong sign; it now averages over the settled window and divides afterwards. In the blocker bench `wrdata blocker_$level.txt` made ngspice read `level.txt` as the variable name; the name is now `{$level}`. A two-tone test with a memoryless cubic read 0.05 dB off the closed form at reltol = 1e-4, which is ngspice's per-step tolerance, so the test's tolerance was set from measurement while the LNA runs were shown to move by less than 0.01 dB with tighter settings.

## The model's gain drifted 0.45 dB from the extracted core

The first model stamped each transistor with two-terminal capacitances, the symmetric part of its admittance matrix. On the schematic its S21 agreed within 0.01 dB, but on the extracted core it read 0.2 dB low at tt and 0.45 dB low at ss. Adding D2's 69 fF of extracted wiring raised the transistors' S21 by 0.22 dB and the model's by only 0.13 dB, so the D2 tank's tuning was off. In a saturated MOSFET Cgs seen from the gate differs from Csg seen from the source, and the follower's bootstrapped input depends on exactly that difference. The model now stamps the device's twelve capacitances c_xy = -dQx/dVy, one-sided, as the kit's charge model gives them, and S21 agrees within 0.02 dB at every corner (doc/records/model_record.txt).

## A follower cubic from a single load line read IIP3 1.2 dB high

The follower was first fitted as a voltage transfer, its output against its gate with 50 ohm returned to the quiescent output, and its excess output injected as a current through that DC load. At 5 MHz, the tone spacing, Cout blocks the load, so the second-order output there is larger than on the DC load line, and it mixes with the tones in the follower's own square law. The model read -5.9 dBm at tt against the transistors' -7.1 dBm. The fit now also steps the return voltage of the 50 ohm load, so the follower and sink give their net output current in both the gate and the output voltage, and the network supplies the load at every mixing frequency. The model's IIP3 is now within 0.2 dB of the two-tone record at every corner (doc/records/model_iip3_error.txt).

## The bias copied a DC drop that only the coil model had

RS1 in M1's replica copied the 43.5 ohm that the series coil model puts in L2. With L2 as 44 nH with 0.5 ohm of DC resistance and its other loss across it, M1 drew 6.70 mA at tt (27.0 mW) and S11 fell to -8.7 dB at tt and -4.9 dB at ff_cold (`signoff sim ... sparam --at rdc_l2=0.5` before the change). The bias now refers to the DC level of M1's own source, as described below, and the rows of our own hold every figure at 0.5 ohm as well.

## A replica source cannot be held at RFIN's level with 0.5 ohm in L2

With 0.5 ohm of DC resistance RFIN sits about 1.3 mV above VSS. A replica whose source a loop holds there must sink its whole current (0.36 mA for three fingers) at 1.3 mV, which only a wide NMOS in deep triode can do, and its control gain there falls to Vds / Vov, near 0.002. Two other ways were worked through and dropped because of noise: a sense finger of M1 whose drain current returns through a resistor from VDD puts that resistor's noise on D1 (about 0.08 of F - 1 for 2 kohm), and a replica source fed into RFIN through an isolating resistor drops volts across it. The fix moves the whole constant-gm reference onto a net VS: its core units, R1 and every NG-gated NMOS have their sources there, an amplifier in lna_core holds VS at RFIN's DC level sensed through RSN and CSN, and M1 takes NG as its gate. At 0.5 ohm MN runs fully on and VS ends within 0.1 mV of RFIN, and the replica of M1 with its loop (0.54 mA) is gone.

## The source loop rang with its first compensation

The two-stage amplifier that holds VS first had a 0.2 pF Miller capacitor and 20 uA in its second stage. Broken at MN's gate, its loop crossed at 45 MHz with a phase margin of -72 degrees at 43.5 ohm, and the wake-up bench's settled copy showed a 1% ripple of gain. VS is a high-impedance node, because the reference's loops keep its currents fixed, so MN drives it with a large gain. The second stage now runs at 80 uA, the Miller capacitor is 7 pF behind a nulling resistor, and RVS gives VS a DC load, which gives 76 degrees at 6.6 MHz at tt (bench source_loop).

## The fast-charge detector never tripped at ff_cold on VS

With its source moved to VS, the 1.5 x 0.4 um detector saw M1's Vgs (0.745 V at ff_cold) in place of VG, and FCH stayed high at ff_cold. A 0.84 um device was no better, because its narrow-width threshold sat at 0.80 V. The detector is now one of M1's 5 um fingers, which trips when VG - VS gives a finger the 5 uA of IBD, and FCH is low once settled at every corner and at both ends of L2's DC resistance (row fch_settled). FCH stuck high had also bypassed RG1 for good, and K at ff_cold read -626 from a bias loop that oscillated.

## IBC ran 12% high at ff_cold

The output mirrors of the reference have their drains near 0.65 V while MP1's drain sits 0.16 to 0.47 V below VDD, and at L = 0.5 um that Vds difference moved IBC from 1/22.5 of MP1 at tt to 1/20.1 at ff_cold. Each output now has a PMOS cascode with its gate on VBR, four times the mirror's width so that it leaves the mirror saturated, and IBC is 1/24 of MP1 within 1% at every corner.

## The level-shift current fell at ff_cold

MTS, which sets VTR and so the level of the core drains, was mirrored from NG by a 1 um long device. At ff_cold it carried 3.4 uA against 8.6 uA at tt, XA rose to 0.17 V below VDD and MP1 left saturation there. MTS now mirrors a PG copy through MNTS and carries about 4 uA at every corner.

## The start-up kick stayed half on in mismatch samples at ff_cold

Over 30 mismatch samples at ff_cold the reference current ran from 290 to 720 uA, because the 0.42 um start-up detector MS2 had its threshold near NG there. In some samples DET sat half way, MS5 pulled VBR down to 0.2 V, and the drain loops settled at up to twice the current. The same spread was present in the design before this change. A 5 um MS2 cured it, but held DET low in the collapsed state after a supply sag, and the restart took 5 us at ss_cold. MS2 was then made 2 um: DET stayed at 0.08 to 0.12 V over the samples at ff_cold, the spread of the reference current was 5.7% (one sigma), and the sag recovered at once. That detector still allowed a low state after a slow supply ramp, described below, and MS2 is now a 5 um unit again beside a PMOS copy of MP1.

## A capacitor at RFIN for the inductive input cost noise

The input looks inductive at every corner (about +13 ohm of reactance), mostly because the output current returns through the VSS bond wire into M1's gate through CG1. A 0.8 pF MIM from RFIN to VSS cancelled it and improved S11 at ff_cold by 0.9 dB, but raised the noise figure by 0.17 dB at tt and 0.30 dB at ss_hot, so it was left out.

## A higher inversion level did not narrow gm R over the process corners

The plan expected fewer, denser units to hold gm better at -20 C. For a 5 um finger, 4 (gm/I) dV against current density, the quantity a K = 4 core holds, differs between ff_cold and ss_cold by 6 to 7.5% at every density from 60 to 400 uA a finger (a DC sweep of one finger). What did close the window is K: with the resistor-side units fifteen times less dense, deep in weak inversion, M1's gm + gmb moves by 8% from ss_hot to ff_cold, against 36% with K = 4 (schematic). The input resistance then spans 30.8 ohm (ff_cold) to 38.0 ohm (ss_hot) with 22 fingers.

## With K = 15 the reference current falls at ff_cold

The new reference gives 61% of its tt current at ff_cold, against 78% with K = 4, and IBB, which sets the follower's sink, follows. The follower's supply feed (RX, MX in sf_buffer) adds a share that rises with VDD and falls with the resistor corner, and the model's IIP3 at ff_cold is -4.5 dBm on the schematic.

## Rows with every coil at 0.5 ohm moved the transformer

With the parallel-loss form applied to all four coils, S21 fell by 1 dB and the noise figure rose by 0.34 dB at tt with the same transistors (the model with the coil section swapped). A resistor across L4 (357 ohm) loads S2 directly and, through k = 0.8, L1 too, which the series form with the same Q at f0 does not. That is a different coil, not a bias fault, so the rows of our own vary L2, whose DC resistance the bias must ride on, and keep the other coils in the series form.

## A series resistor alone did not lift the output's IIP3

A 30 ohm series resistor at the output raised the input-referred IIP3 by 3.2 to 3.5 dB but cost the same in S21 (13.24 dB at ss_hot), so the output intercept stayed put. The follower's fit has terms in its output voltage (body effect and gds of the 0.15 um device) as large as those in its gate-source voltage, and the resistor makes the source swing 1.6 times the output. The sink current was raised as well, since the follower's output IIP3 rises by about 1.5 to 1.8 dB for 20% more current.

## The D2 tap bought too little

A 2 pF series capacitor into the follower's gate cost 0.46 to 0.70 dB of S21 for 0.22 to 0.25 dB of IIP3 and 0.02 dB of noise figure at tt, and with a 0.8 pF shunt it put 0.75 pF on D2 and S21 at ss_hot fell to 5.4 dB. The tap was left out. A follower gate held 0.3 V below VDD (an exploration with a bench source) lost 2.4 dB of IIP3 at ss_hot, because the sink's drain sat at 0.70 V there.

## ff_cold had the least sink current

The sink carried 3.61 mA at ff_cold against 4.43 mA at tt, because the constant-gm current falls at ff and at -20 C. RX (about 280 kohm) feeds some 3 uA from VDD into the sink's diode through MX, which PD turns off, and the sink rises by 15.5% at ff_cold and 5.4% at tt. A 1 um long sink moved the mirror ratio and lost current, so the sink stays at 0.5 um.

## A wake-up run stopped at its last time point

With MX 2 um wide, ngspice stopped with "timestep too small" at 1.9 us, the end of the wake-up run, at node in_ref at ss_hot. The data were complete and a 0.1% change of the bond wire passed, so the failure is numerical. MX is now 1 um wide, whose on-resistance is still negligible against RX.

## M1's current sigma stays above 3%

Without the degeneration of the old bias, the reference's mismatch reaches M1's current in full. With the core of four diode-side and four resistor-side units, M1's current spreads with a sigma of 9.2% over ten mismatch samples at tt and 10.9% at ff_cold (`signoff sim` of an operating-point deck on the schematic, `--samples 10`). Three attempts were made, the larger cores on copies of the netlists with the reference's resistor trimmed back to the same density (M1 at 2.71 to 2.74 mA at tt):

| Attempt | Core units | Sigma at tt | Sigma at ff_cold | Reference current | Supply power at tt, schematic |
|---|---|---|---|---|---|
| 1, as built | 4 + 4 | 9.2% | 10.9% | 0.49 mA | 19.73 mW |
| 2 | 8 + 8 | 5.1% | 6.4% | 0.98 mA | 20.52 mW |
| 3 | 16 + 16 | 1.6% | 2.0% | 1.96 mA | 22.44 mW |

Only the third meets 3%, and it breaks the 21 mW limit. The second adds 0.8 mW, which would take the supply power with 0.5 ohm in L2 (20.62 mW as built, extracted) past 21 mW; that case was not simulated with its core. The figure stays in the pending list with its value as built. The S11 rows over mismatch hold with it (at ff_cold the worst of ten samples is -10.3 dB at 0.5 ohm).

## Layout of the new core

Redrawing lna_core for the floating reference met these, each fixed in layout/lna_core.tcl. MIMs placed 1 um apart broke capm.11 at 468 places, because the generator draws the plate about 0.73 um left of the cell's centre, so every MIM now has a 1.5 um margin. On the extracted core, twenty single 5 um fingers of M1 carry 4.63 mA in the core bias bench at ff_cold where the schematic's 20-finger device carries 4.35 mA, because Magic writes no nrd and nrs. With the bench's core unit at its own Vgs the row read 5.03 mA, above its 5 mA bound, which was an artefact of the bench: the unit now has its drain 0.8 V above its gate, as cgm_ref holds its core drains near VDD, and M1 carries 2.5 to 2.9 mA.

The first redraw left VSS and VDD on 1.5 um metal 2 tracks, about 30 ohm end to end, which a capacitance-only extraction cannot see. The supplies now run on metal 4 bands and a metal 5 plane with risers and via arrays, below 1 ohm from every supply terminal of CG1, CG2, CT, CSN, MN, the mirror and the PMOS devices (Magic's resistance extraction with the kit's sheet and via resistances). On the way, a metal 4 plate joined to the last plate drawn shorted VDD to VSS, a widened pad on RD2B's head shorted RD2 to VDD, overlapping via4 arrays broke via4.2 at 47 places, and a 0.81 um notch between plates broke met4.5a. The straps add 180 fF to VG and VG2 in parallel with their 5 pF and move S21 at tt by 0.02 dB.

## Layout and record failures of the bias revision

MPD7 first went into the SR amplifier's VSS group, where its PD stub stretched the PD track past the start of X2's, which shares that track height; the layout script stopped with "track overlap: PD and X2 on side B". MPD7 now sits beside MPD6, where OUT2's track reaches it without crossing VB's. The first `make record-mismatch` stopped after its first bench, because `signoff sim` exits 1 when a row is missed as well as when a run fails; the record now ignores that status and lets hohna.mismatch fail on any sample without its figures.

## Measurement script failures of the compression record

`signoff sim` prints at most 30 figures a line and cuts the rest, so one bench with 45 figures would have lost blocker_1db_dbm from the record; compression and blocking are two benches. In an ngspice control block `if $case eq 'a30'` failed and every run took the deck's default level, so the sweeps use `foreach` with `alterparam`. The "never compresses" case is a figure (`ip1db_in_sweep = 0`), since signoff drops lines that are not figures. The first test of window drift spread the blocker's line into the wanted bin with a gain step over the whole output, and the synthetic step now scales only the wanted tone.

## The wake-up rows ran past signoff's time-out

The first wake-up deck simulated three copies of the macro for 1.9 us at a 25 ps step, and once lna_core was drawn a copy held 203 transistors, since Magic writes every finger of M1, M2, MN and the amplifier as a device of its own. At about 8 core-ms a copy a step the deck ran past signoff's 30-minute limit at tt, and a whole `signoff run` took 47 minutes with the wake-up rows unmeasured. The core is now simulated from the project's own merged extraction (layout/extract.tcl: `flatten`, then `ext2spice merge aggressive`, with `mult=N` added beside Magic's `M=N` so that the kit's mismatch scales with the joined width), 71 devices with the clamp and MPD7. The wake-up benches run one copy each, released at 100 ns and ended at 1.3 us, with the settled gain taken from the run's own last 100 ns, and the release after a 100 ns PD pulse is a bench of its own. Against signoff's own extraction at tt the merged netlist gave NF 3.405 dB (3.404), S21 14.12 dB (14.13), S11 -13.48 dB (-13.47) and a function gain of 14.17 dB (14.18), before the clamp was added; on the design as it stands `make record-extraction` gives the same M1 and M2 currents, S21 within 0.004 dB, S11 within 0.03 dB and the same NF (doc/records/extraction_record.txt).

Bench time per corner, summed over every `at` case and sample, from the run folders of the `signoff run signoff/hohna.toml` of 2026-12-25 (8 runs at a time on 8 cores): wake-up 134 to 167 core-seconds, the PD-pulse wake-up 97 to 109, function 41 to 55, sparam with its mismatch samples 3 to 32, start-up 10 to 12, the rest under 15. The whole run took 3 min 40 s.

## The source loop surged at wake-up

In power-down MPD6 holds X, MN's gate, at VSS. After a release the reference's current reaches VS about 60 ns before the VS amplifier's own bias, and X stays near 0 V until about 185 ns, so VS floated up to about 0.5 V with only RVS to sink it, NG and VG followed it through the fast-charge bypass, and M1 ran far above its bias: at ff_cold with L2 at 0.5 ohm the supply current peaked at 4.4 times its settled value (one-copy wake-up bench on the merged extraction). Tried first, on copies of that run's netlist:

- X pulled to VDD in power-down: the loop could not bring X down, since CM holds 1.8 V across it and the first stage has 10 uA; M1 stayed underbiased at tt.
- OUT1 pulled up in power-down: MEC then pulled X low and the current was larger still.
- VS clamped to RFIN under FCH, with X shorted to OUT1 under FCH: a ratio of 2.42 at ff_cold with 0.5 ohm, because FCH hung half on, its detector sensing VG - VS.
- X shorted to OUT1 alone: 4.34, no help.

The clamp that stands is MCL, two 5 um fingers between VS and RFIN, gated by CLG, the output of an inverter on X: MCI (5 um, since a 1 um finger's higher threshold left CLG high at X's settled level) with MPCL, a 1 um by 4 um PMOS pull-up of a few uA. CLG is high in power-down, where no current flows, and after the release until X passes about 0.45 V; settled, CLG sits near 0.03 V at ss_hot and 0.28 V at ff_cold, where MCL passes under 1 pA. The peak supply current after a release is now 1.02 to 1.23 times its settled value over every corner and coil form (rows wakeup_surge, wakeup_surge_l2_dc, wakeup_surge_coils_dc, wakeup_pulse_surge and wakeup_pulse_surge_l2_dc), and the wake-up itself shortened, at ff_cold with 0.5 ohm from 0.35 us to 0.22 us.

## The replica's amplifier drew 17 uA in power-down

With M2's replica referred to S2, MPU3 pulls X2 to VDD in power-down so that MNR holds SR at VSS. OUT2 was left floating at about 0.65 V, where MEC2 conducted, and the supply current in power-down at ss_hot, 85 C, was 16.8 uA against the 5 uA limit (pdcurrent bench, first full run after the clamp; removing the clamp's three devices from that netlist left it unchanged, which put the cause elsewhere). MPD7, a minimum nfet on PD, now holds OUT2 at VSS: 0.06 uA at ss_hot.

## The function run had not settled at ss_hot

With the function bench ended at 1 us, its post refused the run at ss_hot: the gain still moved 0.29 dB over the last 100 ns. In the series form RFIN's DC level, and with it VS and NG, settles with a time constant near 0.25 us: the 1 nF DC block of the board and L2's 43.5 ohm close the positive sensing loop, whose gain is 0.6 there (row sense_loop_gain, -4.4 dB). A 2.5 us run of the same deck settled to 0.01 dB by 1.5 us, so the bench now ends at 1.3 us (45 to 55 core-seconds a corner). With 0.5 ohm in L2 the tail is gone.

## The ten mismatch samples moved with every new device

signoff draws a sample's mismatch in the order of the netlist's devices, so the three clamp devices, placed by the extraction among the rest, changed every later draw. With the same design otherwise, the worst S11 over the ten ff_cold samples went from -10.52 dB to -9.26 dB in the series form and -8.96 dB with L2 at 0.5 ohm, past the -9 dB row. M1's current sigma over those samples was 15% at ff_cold, where 30 samples give 11%, so the earlier figure had been a lucky draw.

The contributors were ranked on 30 fixed-seed samples at ff_cold by keeping one group's mismatch and giving every other device `mult=1e9`, which the kit uses only in its mismatch terms (operating-point runs of the sparam deck, signoff's own start-up file). M1's current sigma: every device 9.1%, the diode-side core units 8.3%, the PMOS mirror MP1 and MP2 5.3%, the resistor-side units 3.3%, the drain loops 3.0%, lna_core's devices 2.5% (M1 alone 2.0%), R1 1.5%, with a floor near 1.5% from the devices that carry no `mult`. Three attempts followed:

| Attempt | M1 sigma at ff_cold, 30 samples | Worst S11, ten samples at ff_cold, L2 at 0.5 ohm | Nominal S11 at ff_cold | Outcome |
|---|---|---|---|---|
| clamp added, mirrors L = 0.5 | 11% | -8.96 dB | -11.32 dB | -9 dB row missed |
| PMOS mirrors twice as wide, L = 0.5 | not run over 30 | -9.61 dB (9 of 20 above -10.5) | -10.09 dB | rejected, nominal S11 moved up |
| mirrors at L = 1 and twice the width | 9.5% | -9.59 dB | -11.49 dB | kept |
| and sixteen resistor-side units, R1 at 170 um | 8.0% | not run | -10.69 dB | rejected: K = 60 raised M1's current at ff_cold by 9% |

The mirrors at L = 1 keep W/L, so Vsg and headroom are unchanged, and quarter the gate area's mismatch; PG's capacitance grows about four times, the PG loop keeps 56 degrees at ff_cold, and the wake-up at ss_hot lengthened from 0.46 to 0.57 us. With MPD7 added, the `signoff run` of 2026-12-25 gives a worst of -9.82 dB over the ten samples with 0.5 ohm, and M1's current sigma over 30 samples is 6.9% at tt and 9.3% at ff_cold. The -10.5 dB budget stays pending with that figure. Over 100 samples (`make record-mismatch`) the worst is -9.70 dB and 77% of the samples meet -10.5 dB with 0.5 ohm, 90% in the series form, and M1's current sigma at ff_cold is 9.0%. The diode-side units dominate and cannot grow without more reference current, which the 20.5 mW budget does not hold.

## The noise budget at ss_hot

M1 sets about four fifths of F - 1 at ss_hot (1.235 of 1.605 in the noise split before the S2 reference), M2 only 0.055. Three attempts at 4.2 dB, each from the noise bench on the extracted core:

| Attempt | NF at ss_hot, series form | With L2 at 0.5 ohm | Supply at tt, every coil at 0.5 ohm |
|---|---|---|---|
| M2 at 2.37 mA, replica source on VSS | 4.207 dB | not recorded | 21.1 mW (past 20.5) |
| M2 at 2.0 mA, replica against S2 | 4.231 dB | 4.106 dB | 20.11 mW |
| and 5% more reference current (R1 at 124 um, mirrors at L = 1) | 4.195 dB | 4.063 dB | 20.78 mW (past 20.5) |

Only more current in M1 moves it, and the reference current feeds M1, M2, the follower and the VS sink together, so 5% of it costs 0.9 mW. As built (mirrors at L = 1, R1 at 130 um) the noise figure is 4.26 dB in the series form and 4.13 dB with 0.5 ohm, and the budget stays pending with that figure. A wider M1 at the same current would lower Rin at ff_cold, where S11 over mismatch has no margin left.

## The wake-up clamp stressed its gate in bypass

The wake-up clamp MCL had CLG at the supply through MPCL in power-down, so it tied VS to RFIN whenever the amplifier was off. In bypass RFIN carries the whole input, and a hand run of a 0 dBm tone at 1.75 GHz at ff_cold took MCL's Vgs to 2.23 V, past the 2.1 V limit, while VS and the reference's sources swung with RFIN. MPCL's gate now sits on PD and MCP pulls CLG low in power-down, so the clamp only closes once PD falls and X is still low. A release then closes it within a few nanoseconds, well before the reference's current reaches VS, and the wake-up and surge rows came out as before (`signoff sim signoff/hohna.toml wakeup --corner ff_cold,ss_hot`: 0.57 us at ss_hot, surge at most 1.15).

## The first T pad left no margin on the gain step

With the clamp open in power-down, VS no longer loaded RFIN in bypass, and the first pad (series switches of 120 um, RSH of about 390 ohm) gave -2.07 dB at tt and -1.76 dB at ff_cold. High gain is lowest at ff_cold (13.4 dB), so the step there was 15.04 dB against its 15 dB floor. The series switches went to 60 um and RSH to 330 ohm (`signoff sim signoff/hohna.toml bypass`), which gives -3.32 dB at tt, -3.96 dB at ss_hot and -2.72 dB at ff_cold, a step of at least 16.0 dB, with in-band S11 and S22 at worst -13.7 and -12.6 dB at ss_hot. Wider switches lower the loss at every corner together, because the switches' resistance falls at ff_cold along with RSH, so the ff_cold step sets the loss.

## A small shunt switch did nothing that RSH did not

The shunt switch MSH was first 10 um (65 ohm at tt) beside RSH's 330 ohm. Driven from the wrong phase (on in bypass) it cost only 2.4 dB, and bypass S21 stayed between -5.7 and -6.0 dB, inside the -6 dB limit at every corner, so the planted fault was not caught. A shunt that barely lowers MID's impedance below RSH's does not serve its purpose of grounding the path in high gain, so MSH is now the series switches' 60 um device (15 ohm at tt). Bypass S21 moved by under 0.01 dB, and the wrong phase now gives -12.2 to -13.7 dB.

## A bench read the supply from the wrong plot

The bypass bench sets GSIN to the supply for its high-gain run with `alter`, and first read the supply as `v(vsup)` after the bypass `sp` analysis, which is a vector of 2000 points there, so `alter` stopped with "too many args" and the run had no high-gain file. The bench now reads the supply from the operating point into a shell variable before the `sp` run.

## A powered-down RFIN was left unterminated

With PD high and GS low the path was open and the amplifier off, so RFIN saw only L2 and off devices and took twice its matched swing. Under a 0 dBm blocker at 1.75 GHz at ff_cold RFIN swung from -0.56 to +0.62 V, M1 conducted on the troughs with its gate held at VSS by CG1, D1 overshot to 2.31 V, M1's Vgd reached 2.31 V and the supply drew 0.2 mA (a review run of the isolation state). MS1's gate feed now comes from PDI instead of the GS buffer, so MS1 closes whenever the amplifier is off. In isolation MSH is closed as well, so RFIN is terminated in about 20 ohm and MS2 keeps RFOUT apart. High gain is unchanged, because PDI is low there.

## The bypass noise row read low

The first bypass noise row took .noise alone, which gave 3.91 dB at ss_hot. The path is passive at one temperature, so its noise figure follows from its available gain, F = 1 + (T / 290 K)(1 / Ga - 1), which gives 4.27 dB there. A lone 60 um switch between 50 ohm ports reads 0.97 dB from .noise against 1.18 dB from its available gain, while a plain resistor agrees in both, so the kit's channel noise at zero drain bias is short by about a fifth. The bypass post now computes the passive figure from the bypass S-parameters at the run's temperature, and both figures are rows.

## RFOUT lost its DC block in bypass

Through MS2, RSH and MS1 with L2, RFOUT had 20 to 50 ohm to VSS at DC in bypass, so a next stage that biases its input would be pulled down (a review run with 0.9 V through 1 kohm read 55 mV). CB, a 10.8 pF MIM like Cout, now sits between MS2 and RFOUT. Its -j9 ohm took S22 at ss_hot from -12.6 to -11.5 dB and the step at ff_cold down to 16.1 dB with the 60 um switches (`signoff sim` of the bypass bench with the cell from its schematic), and the drawn cell had read 0.37 dB less loss than its schematic, because the extraction carries no source and drain resistance. The pad's loss was therefore moved from the switches into RSH: switches of 80 um (11 ohm at tt) and RSH of 168 ohm. The res_high_po low corner then adds loss at ff_cold, where high gain is lowest, and the schematic gives S21 from -3.17 dB (ff_cold) to -3.99 dB (ss_hot), a step of at least 16.45 dB, S11 at worst -17.5 dB and S22 at worst -13.6 dB. The passive noise figure above the loss rises to 0.37 dB at ss_hot, because a better match leaves more of the loss dissipative at 85 C.

## A held blocker pumped up the follower's source in bypass

In power-down M3's gate sits at the supply through L3 and its source was held only by leakage (about 2 pA). In bypass the RFOUT swing reaches the source through Cout, M3 conducts a little on each trough, and the source charges up over milliseconds, beyond what a 200 ns stress run shows. From the node's DC current against its voltage, a held 0 dBm blocker at 1.75 GHz would take the sink XM4's Vgd to 2.11 V at ff_cold. RBLEED, 2 Mohm of res_high_po from the follower's source to VSS, now balances the pumping: runs started at 1.5 and 1.6 V drift towards each other, so the source settles near 1.55 V with peaks of 1.8 V (`signoff sim` of a drift deck at ff_cold from several starting levels). It costs 0.5 uA in high gain and about as much in power-down.

## The bypass two-tone record lost its floor with the bleed

Before RBLEED, `make record-twotone` gave the bypass an IIP3 of +17.3 to +22.6 dBm at every corner with -20 dBm a tone. Rerun with RBLEED, its post refuses tt, ss_cold and ff_cold, because the IM3 lines stand only 5 to 12 dB above the line midway between the tones. That line is leakage from a tone amplitude that drifts within the 400 ns window: with the bleed M3 conducts on every trough, and the follower's source settles under the tones with a time constant of about 20 us (2 Mohm with Cout), far beyond any bench. At -10 dBm a tone the margin shrinks further (4 to 6 dB), as the pumping grows with the level. The record keeps the refusals, and the item stays in the pending list.

## A slow supply ramp left the reference in a low state

With PD low through a 20 us supply ramp to 1.62 V at -20 C, 7 of 30 fixed-seed samples at tt and 9 of 30 at ff settled with M1 at 0.03 to 0.58 mA and 0.07 to 0.17 mA, against about 2 mA in the others (rows startup_ramp_tt and startup_ramp_ff, `signoff sim signoff/hohna.toml startup_ramp --samples 30` on the design before the fix). No row had seen it: the four corners hold neither crossing, the start-up bench draws no mismatch, the function bench ramps the supply in 200 ns, and the mismatch rows start from an operating point at 1.8 V or more. Row startup holds the reference current to 1 uA, which several of these low states pass, at 1.0 to 1.6 uA. Note that the state only appears under signoff's start-up file (`ngbehavior=hsa`); a plain ngspice run of the same deck started sample 25 at tt.

In tt sample 25 PG sat at 0.23 V, yet XA and D2 were within 1 and 4 mV of VDD, so MP1 and MP2 ran in triode with no headroom and their ratio was lost. VBR sat at 0.67 V against 0.26 V in the right state, because MKTS, whose gate is VBR, passed only 0.15 uA to the level-shift mirror, so MTS starved VBR's own bias and the drain loops stayed shut. NG sat 0.585 V above VS, where MS2 carried 0.35 uA, exactly MS1's pull-up. DET therefore rested at 0.61 V and the kicks passed only 85 and 44 nA, too little to open the drain loops but enough to hold the state. The detector compared a gate voltage that differs by about 0.2 V between the two states against a weak fixed pull-up, and mismatch moved its threshold across that gap.

DET now compares two copies of the core's current. MS6, one of MP1's 8 um fingers on PG, pulls it up, and MS2, one diode-side unit on NG, pulls it down. While both mirrors work MS2 could carry fifteen times MS6's current, so DET sits near VSS. In the low state PG is pulled down while MP1 has no headroom, so MS6 carries its full current against a starved unit and the kick is fully on. MS1 still decides in the collapsed state, where both copies are off. The first cut kept MS2 at 2 um with a 4 um MS6. Every sample then started, but at ff, 1.62 V, -20 C, DET sat at 0.16 to 0.62 V in the right state, because the 2 um finger's threshold lies 25 mV above a 5 um unit's there, and at DET's low drain voltage it carried a tenth of a unit's current. With MS2 a 5 um unit and MS6 a whole finger, DET stays at 0.09 to 0.18 V at every crossing.

`make record-startup` (doc/records/startup_record.txt) runs 30 samples of the ramp at every crossing of 1.62 and 1.98 V with -20 and 85 C for tt, ss and ff transistors, ramps of 10 us, 100 us and 1 ms, and both coil forms at 1.62 V and -20 C. Every sample reaches the right state, with M1 at 1.37 mA or more and the reference current IBC at 11.4 uA or more, the least at ff, 1.98 V, -20 C. Forty samples of the schematic (`--schematic`) at tt and ff, 1.62 V, -20 C, all start too. The start-up bench's supply sag at ss_cold recovers to 90% of IBC 1.1 us after the supply is back (a scratch run of that deck with its waveform written). The kick now stays on until the core carries its share, which shortened the wake-up at ss_hot from 0.57 to 0.51 us and raised the largest peak of the supply current after a release from 1.22 to 1.28 times its settled value (ff_cold, L2 at 0.5 ohm, after a PD pulse), against the CI runs before and after the change. The two new rows take 107 to 136 core-seconds a corner with their 30 samples (the run folders of two CI runs of 2026-12-25).
