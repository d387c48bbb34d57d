# Hohna

Hohna is the 1.575 GHz low-noise amplifier hard macro of a wrist-worn satellite-positioning receiver, on SKY130 (sky130A). It takes the antenna signal at a 50 ohm input and drives a 50 ohm port, runs from 1.62 to 1.98 V over -20 to 85 C, and has a power-down pin so that the duty-cycled receiver can switch it off and wake it in well under a microsecond.

The core is a low-voltage modified cascode. The input drives M1 at its source, so the match is set by gm + gmb and the body effect helps. M1's drain coil L1 is magnetically coupled to L4 at the source of M2, and C2 joins the two nodes, so no two devices stack between the rails. A source follower drives the output through an on-chip DC block and a 30 ohm series resistor, which brings the output near 50 ohm and trades 3 dB of gain for linearity. A level detector ends the fast charge of the gate decoupling after a power-down release.

The bias holds M1's gm whatever the DC resistance of the input coil L2. A constant-gm reference made of M1's own 5 um fingers (K = 15) has the sources of its core units, its resistor and every NG-gated device on a net VS, and a two-stage amplifier in the core holds VS at the DC level of RFIN, sensed through a 10 kohm resistor. M1 takes the reference's NG as its gate, so it always sees a core unit's gate-source voltage and runs at the units' current density, whether L2 carries 0.5 or 43.5 ohm. With the resistor-side units deep in weak inversion, M1's gm + gmb moves by 8% over the corners, and the input resistance runs from about 30 ohm (ff_cold) to 40 ohm (ss_hot). M2 takes its gate from a replica of two of its fingers in a small loop that holds the replica's drain 0.25 V below VDD.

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

 PD --> pd_ctrl --PDB, FCH--> lna_core, cgm_ref, sf_buffer
 RFIN --RSN--> source amplifier --MN--> VS --> cgm_ref core sources
 cgm_ref --NG--> RG1, CG1 --> VG      cgm_ref --IBC--> M2 replica --RG2, CG2--> VG2
 cgm_ref --IBB--> follower sink       cgm_ref --IBD--> level detector on VG - VS
```

## Results

The figures below come from `signoff run signoff/hohna.toml` on 2026-12-24 (its spec table, build/signoff/hohna/spec/table.md). Every row simulates the extracted layout of lna_core, with the other blocks from their schematics and the coils as lumped models. The model rows come from the model bench of the same run, which takes its parameters from that netlist at the same corner. doc/datasheet.md gives every figure with its source, and the plots. signoff's own table calls such rows "met on the schematic", because not every block of the macro is drawn.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| S21 at 1.575 GHz | at least 11 dB | 16.7 dB | ss_hot | met, extracted core |
| Noise figure at 1.575 GHz | at most 5 dB | 4.50 dB | ss_hot | met, extracted core |
| Worst S11, 1.559 to 1.606 GHz | at most -9 dB | -9.92 dB | ff_cold | met, extracted core |
| IIP3, tones at 1.575 and 1.580 GHz | at least -10 dBm | -8.5 dBm | ff_cold | met, model |
| Wake-up to within 1 dB of final gain | at most 1 us | 0.35 us | ss_hot | met, extracted core |
| Power-down current at 85 C | at most 5 uA | 0.067 uA | ff_cold | met, extracted core |
| Supply power at tt | at most 21 mW | 18.8 mW | tt | met, extracted core |
| Noise figure at tt (stretch) | at most 3.5 dB | 3.53 dB | tt | missed, extracted core |
| IIP3 (stretch) | at least -5 dBm | -8.5 dBm | ff_cold | missed, model (-6.9 dBm at tt) |
| Least Rollett K, 10 MHz to 10 GHz | at least 1 | 1.48 | ff_cold | met, extracted core |
| Reference current after start-up | at least 1 uA | 16.2 uA | ss_cold | met, extracted core |
| Transient gain from zero supply | at least 11 dB | 16.6 dB | ss_hot | met, extracted core (17.1 dB at tt) |
| S21 over 10 mismatch samples at tt | at least 11 dB | 16.6 dB | sample 5 | met, extracted core |
| Worst S11 over 10 mismatch samples at tt | at most -9 dB | -13.2 dB | sample 4 | met, extracted core |
| Model S21 against the extracted transistors | within 1 dB | 0.02 dB | tt | met, model |

Against the plan's typical targets the same run gives S21 of 17.1 dB (target near 14.5 dB), NF of 3.53 dB (near 3.2 dB), in-band S11 of -13.7 dB (below -15 dB was the target), K of 2.05 (above 1.2), 18.8 mW (near 18 mW), a wake-up of 0.21 us (below 0.5 us) and 0.067 uA in power-down at ff, 85 C (below 1.5 uA). Over ten mismatch samples at tt M1's current spreads with a sigma of 5.8%, against the plan's 3%. Noise comes from ngspice's .noise with the source referred to 290 K at every corner.

`make record-noise` splits F - 1 by block on the schematic (the extracted core renumbers its devices) and reads M1's channel noise with the gamma bench. From doc/records/noise_record.txt:

| Figure at tt (ss_hot), schematic | Measured | Plan at tt |
|---|---|---|
| Noise figure | 3.57 dB (4.41 dB) | 3.2 dB |
| F - 1, whole macro | 1.27 (1.76) | 1.08 |
| M1 | 0.99 (1.39) | 0.55 |
| M2 | 0.03 (0.06) | 0.05 |
| Coils L1 to L4 | 0.12 (0.16) | 0.15 for the D1 and S2 network, 0.03 for L2 |
| D2 shunt RSH | 0.10 (0.11) | 0.25 for the D2 load with L3 |
| Follower | 0.03 (0.04) | 0.05 for the rest |
| M1's gamma, S_id / (4 k T gm) with flicker noise | 1.56 (1.67) | |

M1 dominates the noise, because Rin sits near 39 ohm at tt to leave room for the match at ff_cold. Other records in doc/records, each naming the command that wrote it, hold the two-tone IIP3 of the transistors (-7.1 dBm at tt, -8.6 dBm at worst, ff_cold), their input P1dB (-18.4 dBm at tt, -19.9 dBm at ff_cold) and 1 dB blocking level (-19.6 dBm at tt, -22.9 dBm at ff_cold), the blocker voltages, the loop margins, the corner crossings and the package sweeps.

## Model

hohna/model.py solves the whole signal path by nodal analysis, from a 50 ohm EMF through the input network, the coupled L1, L4 and C2, M2, the D2 load and the follower with its sink, Cout and the 50 ohm load, to the supply and ground bond wires. Its hand equations for the common-gate input follow the seed paper (Goda, Salama and Soliman, Noise analysis for low-voltage low-power CMOS RF LNA, section 2.2 and appendices A and B), with gmb carried through. Distortion comes from the method of nonlinear currents, with quadratic and cubic terms of M1, M2 and the follower fitted to DC sweeps. The model bench (`signoff sim signoff/hohna.toml model --corner tt`) runs the macro for its operating point, S-parameters and noise, simulates the kit devices of the signal path alone at their terminal voltages, writes model_params.json in its run folder and prints the model's figures beside the transistors'. `python3 -m hohna.model FILE` reads such a file again.

`make record-model` records the model at every corner (doc/records/model_record.txt) and its IIP3 against the transistor two-tone record (doc/records/model_iip3_error.txt). The model's S21 lies within 0.02 dB of the extracted transistors, its noise figure within 0.02 dB of .noise, and its IIP3 within 0.2 dB of the two-tone runs at every corner. Its cubic terms read the input P1dB 1.4 to 2.0 dB later than transient runs of the extracted core, and the 1 dB blocking level 0.8 to 1.5 dB later (doc/records/compression_record.txt), so the datasheet takes both from the transistors.

Rows that are not met are listed in signoff/pending.

The drawn core (`make layout`, 39,000 um^2; the picture is made by `make picture`):

![lna_core layout](doc/lna_core_layout.png)

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the design machine, which the project needs and does not ship. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up from a fresh clone, with sky130A under PDK_ROOT, ngspice 45, xschem, Magic and Python 3.11 on the machine:

```
make signoff    # netlists the cells, draws the core, installs the Python packages, runs signoff run on every configuration
make test       # installs the Python packages and runs the tests
```

`signoff sim signoff/hohna.toml BENCH --corner tt` runs one bench at one corner while designing. `make sweep-bondwire` and `make sweep-ground` sweep the package's VDD bond wire (0.5 to 2 nH) and VSS inductance (0.05 to 0.3 nH) at every corner and record S21, S11 and K in doc/records. `make record-noise` records the noise split and M1's gamma there too.
`make record-twotone` records the gain, IM3 and IIP3 of a transient two-tone run (-40 dBm per tone at 1.575 and 1.580 GHz) at every RF corner. `make datasheet` runs the sparam, noise_sweep, wakeup, wakeup_pulse and model benches at every RF corner, draws the datasheet's plots in doc/plots and writes a Touchstone file of every corner in build/touchstone.
`make record-compression` records, at every RF corner, the gain of a 1.575 GHz tone from -30 to -5 dBm and that of a -40 dBm tone beside a 1.75 GHz blocker from -30 to -10 dBm, from transient runs, with the input P1dB and the blocker level for 1 dB of gain loss. It takes about 19 minutes a corner, and `make datasheet` reads its record.
`make record-blocker` records the peak terminal voltages of M1, M2, the follower and its sink under a 0 dBm blocker at 1.75 GHz at every RF corner, with the largest input power that keeps them all within 1.98 V.
`make record-crossings` runs the shortest bench of each block at the corner crossings in records/crossings.toml and records every figure with the locked row's verdict.
`make record-loops` records the loop gain and phase margin of the replica loops and of the reference's two loops, and gm R of the reference's units.

## Ports

| Port | Direction | Notes |
|---|---|---|
| RFIN | in | 50 ohm, DC at VSS through L2. Must be AC coupled, because the bias copies the DC drop across L2 alone |
| RFOUT | out | 50 ohm, AC coupled on chip |
| PD | in | CMOS level, high is power-down, no internal pull |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and package paddle |

The benches feed VDD through a 1 nH, 0.3 ohm bond wire, tie chip VSS to board ground through 0.15 nH and 0.1 ohm, and couple RFIN through a 1 nF board capacitor, with both RF ports referred to board ground. The VSS inductance may be at most 0.15 nH: the output current returns through it and CG1 ties M1's gate to chip VSS, so at ff_cold 0.2 nH leaves K at 1.04 and S11 at -9.2 dB, and 0.3 nH gives K of 0.59 (doc/records/ground_sweep.txt). The VDD bond wire may be anything from 0.5 to 2 nH (doc/records/bondwire_sweep.txt).

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: lna_core, cgm_ref, sf_buffer, pd_ctrl, vdd_decap |
| layout/ | the Magic Tcl script that draws lna_core, and the script for its picture |
| macro/ | the hand-written SPICE macro hohna_lna and the coil models |
| benches/ | ngspice decks and the board fixture |
| hohna/ | the Python post-processing package (`python3 -m hohna.post BENCH`) |
| signoff/ | the sign-off configurations (the macro, and the drawn core with DRC and LVS), the locked limits and the pending list |
| records/ | the configuration of the corner crossings, kept out of signoff/ so that CI does not run it |
| tests/ | pytest suite, with its test inputs in tests/cases and the planted faults in tests/faults |
| doc/ | design review, design notes and recorded sweeps |
