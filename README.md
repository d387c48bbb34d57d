# Hohna

Hohna is the 1.575 GHz low-noise amplifier hard macro of a wrist-worn satellite-positioning receiver, on SKY130 (sky130A). It takes the antenna signal at a 50 ohm input and drives a 50 ohm port, runs from 1.62 to 1.98 V over -20 to 85 C, and has a power-down pin so that the duty-cycled receiver can switch it off and wake it in well under a microsecond.

The core is a low-voltage modified cascode. The input drives M1 at its source, so the match is set by gm + gmb and the body effect helps. M1's drain coil L1 is magnetically coupled to L4 at the source of M2, and C2 joins the two nodes, so no two devices stack between the rails. A source follower drives the output through an on-chip DC block and a 30 ohm series resistor, which brings the output near 50 ohm and trades 3 dB of gain for linearity. A level detector ends the fast charge of the gate decoupling after a power-down release.

The bias holds M1's gm whatever the DC resistance of the input coil L2. A constant-gm reference made of M1's own 5 um fingers (K = 15) has the sources of its core units, its resistor and every NG-gated device on a net VS, and a two-stage amplifier in the core (the sense amplifier) holds VS at the DC level of RFIN, sensed through RSN and CSN, by sinking the reference's current through MN. M1 takes the reference's NG as its gate, so it always sees a core unit's gate-source voltage and runs at the units' current density, whether L2 carries 0.5 or 43.5 ohm. M2 takes its gate from a replica of two of its fingers, MR2, in a loop that holds the replica's drain 0.25 V below VDD; MR2's source sits on SR, which a second amplifier and its sink MNR hold at S2's DC level, sensed through RSS and CSS, so M2 and its replica see the same Vgs whatever L4's DC drop. After a power-down release the clamp MCL ties VS to RFIN until the sense amplifier's output X has risen, so VS cannot float up and M1 cannot surge while MN's gate slews. The reference's start-up pulls PG and VBR down whenever a PMOS copy of one of MP1's fingers outruns a copy of one core unit, which happens only while the reference is collapsed or held low with its mirrors out of saturation, so it reaches its right state from any supply ramp with PD low.

For strong signals the GS pin selects a bypass. GS powers the amplifier down through the same path as PD (pd_ctrl makes PDI, PD or GS, for every block) and closes a switched path from RFIN to RFOUT: two series nfet_01v8 switches, MS1 and MS2, with a shunt switch MSH between them that is open in bypass and closed otherwise, and RSH from the middle node to VSS, so the switches and RSH form a T pad of about 3.3 dB. The switches' channels sit at VSS, and their gates are fed through 45 kohm, so each gate rides on the channel's swing and keeps its Vgs near the supply under a 0 dBm input. MS1 follows PDI rather than GS, so that RFIN is also terminated when the amplifier is powered down without the bypass, and a 10.8 pF MIM (CB) keeps RFOUT AC coupled in bypass as Cout does in high gain.

```
                 VDD              VDD                VDD
                  |                |                  |
                 L1 ....k....     L3 || RSH          M3 (follower)
                  |         :      |                  |
 RFIN --+-- M1 -- D1 --C2-- S2 -- M2 -- D2 --------- gate     source --||--RO-- RFOUT
        |   |gate           |     |gate                        |      Cout
       L2   VG             L4    VG2                          sink
        |                   |
       VSS                 VSS

 RFIN --RSN,CSN--> VSN --> sense amplifier --X--> MN sinks VS --> cgm_ref core sources
 RFIN --MCL-- VS           MCL on while X is low (inverter MCI, pull-up MPCL)
 cgm_ref --NG--> RG1, CG1 --> VG
 S2 --RSS,CSS--> S2N --> SR amplifier --X2--> MNR holds SR --> MR2's source
 cgm_ref --IBC--> MR2 replica loop --RG2, CG2--> VG2
 cgm_ref --IBB--> follower sink       cgm_ref --IBD--> level detector on VG - VS
 PD, GS --> pd_ctrl --PDI, PDB, FCH--> lna_core, cgm_ref, sf_buffer

 bypass (GS high):  RFIN --MS1-- MID --MS2-- RFOUT, MID --MSH, RSH-- VSS
```

## Results

The figures below come from `signoff run signoff/hohna.toml` in the CI run of 2026-12-25 on a clean clone of main (its spec table, build/signoff/hohna/spec/table.md). Every row simulates lna_core and the bypass from the project's merged capacitance extraction of their layouts, with the other blocks from their schematics with estimated wire loads and the coils as lumped models. The model rows come from the model bench of the same run, which takes its parameters from that netlist at the same corner. doc/datasheet.md gives every figure with its source, and the plots. signoff's own table calls such rows "met on the schematic", because not every block of the macro is drawn. The CI run printed SIGNOFF OPEN for hohna, with two budget rows on the pending list, and SIGNOFF PASS for lna_core and the bypass.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| S21 at 1.575 GHz | at least 11 dB | 13.25 dB | ff_cold | met |
| Noise figure at 1.575 GHz | at most 5 dB | 4.25 dB | ss_hot | met |
| Worst S11, 1.559 to 1.606 GHz | at most -9 dB | -11.79 dB | ff_cold | met |
| IIP3, tones at 1.575 and 1.580 GHz | at least -10 dBm | -4.41 dBm | ss_cold | met, model |
| Wake-up to within 1 dB of the gain at the end of a 1.3 us run | at most 1 us | 0.51 us | ss_hot | met |
| Power-down current at 85 C | at most 5 uA | 0.92 uA | ff_cold | met |
| Supply power at tt | at most 21 mW | 18.97 mW | tt | met |
| Noise figure at tt (stretch), series form / L2 at 0.5 ohm / every coil at 0.5 ohm | at most 3.5 dB | 3.44 / 3.36 / 3.67 dB | tt | met in the series form and with L2 at 0.5 ohm, missed with every coil at 0.5 ohm |
| IIP3 (stretch) | at least -5 dBm | -4.41 dBm | ss_cold | met, model |
| Least Rollett K, 10 MHz to 10 GHz | at least 1 | 4.80 | ff_cold | met |
| Reference current after start-up | at least 1 uA | 12.5 uA | ff_cold | met |
| Transient gain from zero supply | at least 11 dB | 13.22 dB | ff_cold | met (13.92 dB at tt) |
| S21 over 10 mismatch samples at tt | at least 11 dB | 13.52 dB | sample 1 | met |
| Worst S11 over 10 mismatch samples at tt | at most -9 dB | -13.00 dB | sample 7 | met |
| Model S21 against the extracted transistors | within 1 dB | 0.025 dB | tt | met |

The wake-up rows count to the gain over the last 100 ns of a 1.3 us run. At ss_hot in the series form that gain, 13.54 dB, is still 0.21 dB below S21 (13.75 dB), because the bias settles with a slow tail. Counted against S21, read from the same run's waveform, the wake-up there is 0.59 us.

The project's own rows in signoff/hohna.toml hold the same limits with real coils, and the budgets of the bias revision. The coils come in two forms, both stated conditions of every figure: the series form, where each coil's whole loss at 1.575 GHz (Q = 10) is a series resistance, so L2 carries 43.5 ohm of DC resistance; and the parallel form, where a coil has a DC resistance of its own (rdc_l1 to rdc_l4, any value from 0 to the whole loss) and the rest of its loss across it. The rows run L2 alone at 0.5 ohm, and every coil at 0.5 ohm.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| S21, L2 at 0.5 ohm / every coil at 0.5 ohm | at least 11 dB | 13.34 / 12.27 dB | ff_cold | met |
| Worst S11, L2 at 0.5 ohm / every coil | at most -9 dB | -11.50 / -10.93 dB | ff_cold | met |
| Least K, L2 at 0.5 ohm / every coil | at least 1 | 4.69 / 5.18 | ff_cold | met |
| Noise figure, L2 at 0.5 ohm / every coil | at most 5 dB | 4.13 / 4.42 dB | ss_hot | met |
| Wake-up, L2 at 0.5 ohm / every coil / after a 100 ns PD pulse, counted as above | at most 1 us | 0.37 / 0.38 / 0.39 us | ss_hot | met |
| Supply power at tt, L2 at 0.5 ohm / every coil | at most 21 mW | 19.73 / 19.87 mW | tt | met |
| Supply power budget at tt, every form | at most 20.5 mW | 19.87 mW | every coil at 0.5 ohm | met |
| Peak supply current after a release over its settled value, every form, both releases and a GS fall | at most 1.5 | 1.28 | ff_cold, L2 at 0.5 ohm, after a PD pulse | met |
| Noise figure budget, series form and L2 at 0.5 ohm | at most 4.2 dB | 4.25 dB | ss_hot, series | missed, pending |
| Worst S11 over 10 mismatch samples at ff_cold, both L2 forms | at most -9 dB | -9.41 dB | sample 7, L2 at 0.5 ohm | met |
| The same, budget | at most -10.5 dB | -9.41 dB | sample 7, L2 at 0.5 ohm | missed, pending |
| FCH once settled | at most 0.1 V | 1.2 mV | ss_hot, L2 at 0.5 ohm | met |
| Phase margin of the source loop, series form | at least 45 deg | 73.7 deg | ss_cold | met |
| Peak gain of the positive sensing loop | at most -3 dB | -4.38 dB | ff_cold, series | met |
| Phase margin of the reference's PG loop in the macro / NG loop in cgm_ref alone, VS held at VSS | at least 45 deg | 56.5 / 70.6 deg | ff_cold / ss_hot | met |
| Phase margin of M2's replica gate loop / source loop | at least 45 deg | 86.2 / 86.8 deg | ff_cold / tt | met |
| S12 at 1.575 GHz, bypass off | at most -30 dB | -34.5 dB | ff_cold | met |
| M1's current after a 20 us supply ramp with PD low, 30 samples at 1.62 V and -20 C, tt / ff | at least 1 mA | 1.93 / 1.43 mA | sample 11 / sample 11 | met |

The NG loop's row breaks it in cgm_ref alone with VS held at VSS. In the macro VS is driven by the source loop, which crosses far below the NG loop, so VS is not held there, and broken in the whole macro with VS live the NG loop's margin falls below the 45 deg budget at ss_cold. That budget is missed and stands in the pending list, since no bench of the project breaks the loop there yet. The loop is stable and settles at every corner, and no row of the specification is missed.

The bypass rows, also the project's own, hold the plan's budget for the gain step at every corner on the drawn cells:

| Row, GS high unless stated | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 1.575 GHz | -6 to -1 dB | -3.38 dB | -3.86 dB | -3.36 dB | -2.96 dB |
| Step from high gain | at least 15 dB | 17.28 dB | 17.61 dB | 17.43 dB | 16.21 dB |
| Worst S11 / S22, 1.559 to 1.606 GHz | at most -10 dB | -18.3 / -12.9 dB | -17.2 / -12.4 dB | -17.8 / -12.7 dB | -17.1 / -12.8 dB |
| NF less the path's loss, .noise / from the available gain | at most 0.5 dB | -0.42 / -0.15 dB | 0.00 / 0.29 dB | -0.79 / -0.53 dB | -0.87 / -0.50 dB |
| Supply current at 85 C | at most 5 uA | 0.61 uA | 0.45 uA | 0.45 uA | 0.98 uA |
| GS rise to within 1 dB of the bypass gain | at most 1 us | 0.006 us | 0.010 us | 0.009 us | 0.005 us |
| GS fall to within 1 dB of high gain, series / L2 at 0.5 ohm, counted as above | at most 1 us | 0.33 / 0.25 us | 0.51 / 0.37 us | 0.38 / 0.36 us | 0.21 / 0.20 us |
| Model bypass S21 less the transistors' | within 0.5 dB | 0.015 dB | 0.013 dB | 0.016 dB | 0.014 dB |

At tt in the series form the run gives S21 of 13.90 dB, NF of 3.44 dB, in-band S11 of -14.51 dB (Rin 37.7 ohm), S22 of -22.8 dB at 1.575 GHz, S12 of -35.9 dB, K of 6.05, 18.97 mW with M1 at 2.73 mA and M2 at 2.01 mA, and a wake-up of 0.33 us. Over fixed-seed mismatch samples M1's current spreads with a sigma of 6.9% at tt (30 samples, `signoff sim signoff/hohna.toml sparam --samples 30`) and 9.0% at ff_cold (100 samples, `make record-mismatch`), against the plan's 3% at tt; both were run on the design before the bypass, whose new devices reshuffle the fixed-seed draws. The power-down current is now 0.92 uA at ff, 85 C, most of it through RBLEED, the 2 Mohm bleed on the follower's source that holds it down in bypass. Noise comes from ngspice's .noise with the source referred to 290 K at every corner; its operating point converges by gmin stepping at every corner, with no transient fallback.

signoff/pending lists what is not met or not built, with its reason: the noise-figure budget of 4.2 dB at ss_hot (best 4.25 dB in the series form) and the S11 budget of -10.5 dB over the ff_cold mismatch samples (best -9.41 dB), each after three recorded attempts in doc/design_notes.md; M1's current sigma; the NG loop's margin in the whole macro; the bypass two-tone record, which its post refuses at three corners, and the bypass IIP3 at weak tones; the layout of cgm_ref, sf_buffer, pd_ctrl and vdd_decap; and the assembled macro. Over 100 fixed-seed samples on the design before the bypass (`make record-mismatch`, doc/records/mismatch_record.txt) every sample meets the specification's S11 and NF limits at ff_cold and ss_hot in both L2 forms; the worst S11 is -9.70 dB at ff_cold with 0.5 ohm, where 77% of the samples meet the -10.5 dB budget, and the worst NF 4.41 dB at ss_hot in the series form, where 25% meet the 4.2 dB budget.

`make record-noise` splits F - 1 by block on the schematic (the extracted core renumbers its devices) and reads M1's channel noise with the gamma bench. From doc/records/noise_record.txt:

| Figure at tt (ss_hot), schematic | Measured | Plan at tt |
|---|---|---|
| Noise figure | 3.52 dB (4.21 dB) | 3.2 dB |
| F - 1, whole macro | 1.25 (1.63) | 1.08 |
| M1 | 0.93 (1.24) | 0.55 |
| M2 | 0.03 (0.06) | 0.05 |
| Coils L1 to L4 | 0.12 (0.15) | 0.15 for the D1 and S2 network, 0.03 for L2 |
| D2 shunt RSH | 0.10 (0.10) | 0.25 for the D2 load with L3 |
| Follower | 0.06 (0.07) | 0.05 for the rest |
| M1's gamma, S_id / (4 k T gm) with flicker noise | 1.56 (1.67) | |

M1 dominates the noise, because Rin sits near 37 ohm at tt to leave room for the match at ff_cold. The other records in doc/records, each naming the command that wrote it, hold the transistors' two-tone IIP3 (-3.13 dBm at tt, -4.40 dBm at worst, ss_cold), their input P1dB (-14.8 dBm at tt, -16.0 dBm at ss_cold) and 1 dB blocking level at 1.75 GHz (-16.5 dBm at tt, -18.4 dBm at ff_cold), the peak device voltages under a 0 dBm blocker (M2's drain-source voltage reaches 3.38 V at ff_cold, so the largest safe input in high gain there is -44.9 dBm), the loop margins, the corner crossings, the DC-grounded source and the package sweeps. Every row of the crossings record is met except the tt stretch noise figure and the noise budget at the hot crossings (4.24 dB at tt, 85 C, 1.62 V), and the function run at ff_cold with res and cap high, whose gain still moved after 1.2 us, so that its post refused it; the bypass rows are met at every crossing.

In bypass the records give an input P1dB of +9.6 dBm at worst (ss_hot) and a 1 dB blocking level at 1.75 GHz of +6.9 dBm (ss_hot), both from `make record-compression` on the design before RBLEED, and a two-tone IIP3 of +17.0 dBm at ss_hot with -20 dBm a tone (`make record-twotone`), whose post refuses tt, ss_cold and ff_cold (design notes). Under a 0 dBm blocker at 1.75 GHz the stress run of `make record-blocker` reads the peak Vgs, Vgd and Vds of all 112 transistors of the macro from the run's own netlist: in bypass the worst is 2.05 V (M1's gate to D1, ff_cold), and powered down with GS low 2.02 V (MS1, ff_cold), both within the 2.1 V budget, so the largest safe input for a 200 ns burst is +4.2 dBm in bypass and +8.8 dBm in isolation at ff_cold.

## Model

hohna/model.py solves the whole signal path by nodal analysis, from a 50 ohm EMF through the input network, the coupled L1, L4 and C2, M2, the D2 load and the follower with its sink, Cout and the 50 ohm load, to the supply and ground bond wires. Its hand equations for the common-gate input follow the seed paper (Goda, Salama and Soliman, Noise analysis for low-voltage low-power CMOS RF LNA, section 2.2 and appendices A and B), with gmb carried through. Distortion comes from the method of nonlinear currents, with quadratic and cubic terms of M1, M2 and the follower fitted to DC sweeps. The model bench (`signoff sim signoff/hohna.toml model --corner tt`) runs the macro for its operating point, S-parameters and noise, simulates the kit devices of the signal path alone at their terminal voltages, writes model_params.json in its run folder and prints the model's figures beside the transistors'. `python3 -m hohna.model FILE` reads such a file again.

`make record-model` records the model at every corner (doc/records/model_record.txt) and its IIP3 against the transistor two-tone record (doc/records/model_iip3_error.txt). The model's S21 lies within 0.025 dB of the extracted transistors and its noise figure within 0.01 dB of .noise. Its IIP3 lies within 0.08 dB of the two-tone runs at ss_hot, ss_cold and ff_cold and 0.44 dB above them at tt (-2.69 against -3.13 dBm). In bypass its S21 lies within 0.02 dB of the drawn path at every corner (row model_bypass), from the switches' on and off admittances, RSH and the powered-down amplifier, each simulated alone at its bias. Its cubic terms read the input P1dB 1.9 to 2.6 dB later than transient runs of the extracted core, and the 1 dB blocking level 1.0 to 2.3 dB later (doc/records/compression_record.txt and `make datasheet`), so the datasheet takes both from the transistors.

The drawn core (`make layout`, 77,200 um^2 with its guard rings and supply plates; the picture is made by `make picture`):

![lna_core layout](doc/lna_core_layout.png)

The drawn bypass (7,481 um^2, most of it the DC block CB), with its own configuration signoff/bypass.toml (DRC, LVS, extraction and its S21 alone between 50 ohm ports, -3.06 dB at tt and -2.67 to -3.50 dB over the corners):

![bypass layout](doc/bypass_layout.png)

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the design machine, which the project needs and does not ship. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up from a fresh clone, with sky130A under PDK_ROOT, ngspice 45, xschem, Magic and Python 3.11 on the machine:

```
make signoff    # netlists the cells, draws and extracts the core, installs the Python packages, runs signoff run on every configuration
make test       # installs the Python packages and runs the tests
```

`.ci/run` does both from a clean tree and prints signoff/pending. On this machine's 8 cores, from a fresh clone with an empty HOME (`git clone . /tmp/x && cd /tmp/x && time bash .ci/run`), it took 10 min 7 s on 2026-12-25, exit status 0: 438 tests in 84 s, and in `signoff run` the spec rows of hohna took 425 s, with SIGNOFF OPEN for hohna (the two budget rows of the pending list) and SIGNOFF PASS for lna_core and the bypass.

lna_core is simulated from the project's merged extraction (layout/extract.tcl, `make layout`): Magic's `ext2spice merge aggressive` after a `flatten` joins parallel fingers into one card with `M=N`, and the script adds `mult=N`, since the kit scales mismatch by 1/sqrt(l w mult). signoff takes it through `extracted` in signoff/hohna.toml once it matches the schematic and keeps at least half of Magic's capacitance. `make record-extraction` compares it with signoff's own extraction at tt in the series form (doc/records/extraction_record.txt): M1 2.732 mA and M2 2.013 mA in both, S21 13.938 dB (13.942 dB from signoff's extraction), S11 -13.94 dB (-13.97 dB), NF 3.448 dB (3.448 dB), and M1's current sigma over ten samples 7.1% (8.4%). The samples are different draws, since signoff draws each device of the netlist in order and its own extraction holds 203 devices against 71, so the sigmas agree only as estimates from ten samples. Every bench stays within 5 core-minutes a corner over all its cases: in the run folders of that CI run the longest, the wake-up bench, took 208 to 221 core-seconds, and the start-up ramp with its 30 samples 135 to 136.

The start-up record was written by the final design. The blocker, two-tone, model and crossings records were written by the design before the start-up detector took MS6 and a 5 um MS2. The compression record was written with the bypass in place but before RBLEED, the follower's 2 Mohm bleed. The package sweeps and the noise, loop, DC-source, extraction and mismatch records were written by the design before the bypass, so they lack the bypass cell, the PDI enable and RBLEED, and the mismatch draws have since been reshuffled by the new devices.

`signoff sim signoff/hohna.toml BENCH --corner tt` runs one bench at one corner while designing. The records below write doc/records/FILE, each naming the command that wrote it, with the corners run side by side:

- `make sweep-bondwire` and `make sweep-ground` sweep the package's VDD bond wire (0.5 to 2 nH) and VSS inductance (0.05 to 0.3 nH) at every corner and record S21, S11 and K.
- `make record-noise` records the noise split by block and M1's gamma, on the schematic, since the extraction renumbers the devices.
- `make record-twotone` records the gain, IM3 and IIP3 of a transient two-tone run (-40 dBm per tone at 1.575 and 1.580 GHz).
- `make record-compression` records the gain of a 1.575 GHz tone from -30 to -5 dBm and that of a -40 dBm tone beside a 1.75 GHz blocker from -30 to -10 dBm, from transient runs, with the input P1dB and the blocker level for 1 dB of gain loss.
- `make record-blocker` records the peak terminal voltages of M1, M2, the follower and its sink under a 0 dBm blocker at 1.75 GHz, with the largest input power that keeps them all within 1.98 V.
- `make record-loops` records the loop gain and phase margin of the source and sensing loops, M2's replica loops and the reference's two loops, and gm R of the reference's units.
- `make record-dc-source` runs the sparam and noise benches with RFIN held at VSS by the source (1 mohm beside the board's DC block) against the DC block alone.
- `make record-crossings` runs the shortest bench of each block at the corner crossings in records/crossings.toml and records every figure with the locked row's verdict.
- `make record-extraction` compares the merged extraction with signoff's own at tt.
- `make record-startup` runs the start-up ramp with PD low over 30 fixed-seed samples at every crossing of 1.62 and 1.98 V with -20 and 85 C for tt, ss and ff transistors, then ramps of 10 us, 100 us and 1 ms and both coil forms at 1.62 V and -20 C, and records the least and greatest M1 current, reference current and DET level of each case.
- `make record-mismatch` runs 100 fixed-seed samples of the sparam and noise benches at ff_cold and ss_hot in both L2 forms and records the worst, mean and sigma of S11, M1's current and NF, with the share of samples within the specification's limits and the budgets (`python3 -m hohna.mismatch`).
- `make record-model` is described under Model. `make datasheet` runs the sparam, noise_sweep, wakeup, wakeup_pulse and model benches at every RF corner, draws the datasheet's plots in doc/plots and writes a Touchstone file of every corner in build/touchstone.

## Ports

| Port | Direction | Notes |
|---|---|---|
| RFIN | in | 50 ohm, DC at VSS through L2. A source that holds RFIN at VSS for DC is allowed: with 1 mohm beside the board's DC block every row holds, the worst being S11 of -10.68 dB at ff_cold and NF of 4.43 dB at ss_hot with every coil at 0.5 ohm (doc/records/dc_source_record.txt, `make record-dc-source`) |
| RFOUT | out | 50 ohm, AC coupled on chip |
| PD | in | CMOS level, high is power-down, no internal pull |
| GS | in | CMOS level, high selects the bypass and powers the amplifier down, no internal pull |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and package paddle |

| PD | GS | State |
|---|---|---|
| low | low | amplifier on, bypass off |
| low or high | high | amplifier powered down, bypass on |
| high | low | amplifier powered down, bypass off, RFIN isolated from RFOUT |

The benches feed VDD through a 1 nH, 0.3 ohm bond wire, tie chip VSS to board ground through 0.15 nH and 0.1 ohm, and couple RFIN through a 1 nF board capacitor, with both RF ports referred to board ground. The VSS inductance may be up to 0.3 nH, where K at ff_cold is still 2.55 and S11 -9.36 dB with every coil at 0.5 ohm (doc/records/ground_sweep.txt). The VDD bond wire may be anything from 0.5 to 2 nH, over which S21 stays above 12.30 dB and S11 below -10.65 dB (doc/records/bondwire_sweep.txt). The coils' DC resistance may be anything from 0 to each coil's whole loss at 1.575 GHz; the rows hold the series form, L2 at 0.5 ohm and every coil at 0.5 ohm.

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: lna_core, cgm_ref, sf_buffer, pd_ctrl, vdd_decap, bypass |
| layout/ | the Magic Tcl scripts that draw lna_core and the bypass, their merged extraction and the script for their pictures |
| macro/ | the hand-written SPICE macro hohna_lna and the coil models |
| benches/ | ngspice decks and the board fixture |
| hohna/ | the Python post-processing package (`python3 -m hohna.post BENCH`) and the model |
| signoff/ | the sign-off configurations (the macro, and the drawn core and bypass with DRC and LVS), the locked limits and the pending list |
| records/ | the configuration of the corner crossings, kept out of signoff/ so that CI does not run it |
| tests/ | pytest suite, with its test inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, design review, design notes, plots and records |
