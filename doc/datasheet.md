# Hohna: 1.575 GHz low-noise amplifier on SKY130

Hohna is the low-noise amplifier hard macro of a wrist-worn satellite-positioning receiver, built on sky130A. It amplifies the antenna signal at 1.575 GHz by about 14 dB with a noise figure of 3.45 dB at typical, drives a 50 ohm port, draws 19.0 mW from 1.8 V, and wakes from power-down in under 1 us, so the duty-cycled receiver can switch it off between fixes. For strong signals, such as a phone transmitter next to the wrist, a bypass selected by the GS pin powers the amplifier down and carries RFIN to RFOUT through a switched pad of about 3.4 dB.

The core is a low-voltage modified cascode. RFIN drives M1 at its source, so the match is set by gm + gmb and the body effect helps. M1's drain coil L1 is magnetically coupled to L4 at the source of M2, and C2 joins the two nodes, so no two devices stack between the rails. A source follower drives RFOUT through an on-chip DC block. A constant-gm reference made of M1's own fingers floats on VS, which a sense amplifier holds at RFIN's DC level, so M1 runs at the reference's current density whatever L2's DC resistance; M2's replica floats on SR, held at S2's DC level by a second amplifier. A clamp ties VS to RFIN after a power-down release until the sense amplifier has taken over.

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

 bypass (GS high):  RFIN --MS1-- MID --MS2-- CB -- RFOUT, MID --MSH, RSH-- VSS
```

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | in | 50 ohm antenna input, at VSS through L2. A source that holds RFIN at VSS for DC is allowed: every row holds with it (doc/records/dc_source_record.txt, `make record-dc-source`, a 1 mohm path beside the board's 1 nF DC block); the worst figures are S11 of -10.68 dB at ff_cold and a noise figure of 4.43 dB at ss_hot, both with every coil at 0.5 ohm. |
| RFOUT | out | 50 ohm output, AC coupled on chip by Cout |
| PD | in | CMOS level power-down, high is off. There is no internal pull, so it must be driven. |
| GS | in | CMOS level gain step, high selects the bypass and powers the amplifier down whatever PD is. There is no internal pull, so it must be driven. |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and package paddle |

| PD | GS | State |
|---|---|---|
| low | low | amplifier on, bypass off |
| low or high | high | amplifier powered down, bypass on |
| high | low | amplifier powered down, bypass off, RFIN terminated by MS1 and MSH, RFOUT isolated |

## Operating conditions and package

| Condition | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Signal frequency | 1.559 to 1.606 GHz |
| Source and load | 50 ohm |
| VSS inductance to board ground | at most 0.3 nH |
| VDD bond wire | 0.5 to 2 nH |
| DC resistance of each coil | 0 to its whole loss at 1.575 GHz; the figures are given for the series form and for 0.5 ohm |

The figures assume the package of every testbench: a VDD bond wire of 1 nH and 0.3 ohm, a ground connection of 0.15 nH and 0.1 ohm from VSS to board ground, and a 1 nF DC block at RFIN on the board. With 0.3 nH of VSS inductance K at ff_cold is still 2.55 and S11 -9.36 dB with every coil at 0.5 ohm (doc/records/ground_sweep.txt, `make sweep-ground`). Over a VDD bond wire from 0.5 to 2 nH S21 stays above 12.30 dB, S11 below -10.65 dB and K above 4.51 in every coil form (doc/records/bondwire_sweep.txt, `make sweep-bondwire`).

The four coils L1 to L4 are outside the drawn core, as lumped models with a Q of 10 at 1.575 GHz and a coupling of 0.8 between L1 and L4 (L1 16 nH, L2 44 nH, L3 7 nH, L4 3 nH). Two forms are stated conditions of every figure. In the series form a coil's whole loss is a series resistance, so L2 has 43.5 ohm of DC resistance. In the parallel form a coil has a DC resistance of its own, rdc_l1 to rdc_l4 in macro/coils.spice, and the rest of its loss across it; the rows run L2 alone at 0.5 ohm and every coil at 0.5 ohm. The bias holds M1's current density at any DC resistance of L2, since the reference floats on RFIN's sensed DC level.

## Figures

Every transistor figure below comes from `signoff run signoff/hohna.toml` in the CI run named in the README, which simulates the project's merged extraction of the layouts of lna_core and the bypass with the other blocks from their schematics and the coils as lumped models (build/signoff/hohna/spec/table.md holds the same numbers). Model figures come from the model bench in the same run. Noise figures come from ngspice's .noise, with the source referred to 290 K at every corner. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, passives high), ss_cold (1.62 V, -20 C, passives high) and ff_cold (1.98 V, -20 C, passives low).

| Figure | Limit | Worst | Worst corner | Typical (tt) | Source |
|---|---|---|---|---|---|
| S21 at 1.575 GHz | at least 11 dB | 13.25 dB | ff_cold | 13.90 dB | extracted layout |
| S21, every coil at 0.5 ohm | at least 11 dB | 12.27 dB | ff_cold | | extracted layout |
| Noise figure at 1.575 GHz | at most 5 dB | 4.25 dB | ss_hot | 3.44 dB | extracted layout |
| Noise figure, L2 at 0.5 ohm / every coil at 0.5 ohm | at most 5 dB | 4.13 / 4.42 dB | ss_hot | 3.36 / 3.67 dB | extracted layout |
| Noise figure budget | at most 4.2 dB | 4.25 dB, missed | ss_hot | | extracted layout |
| Worst S11, 1.559 to 1.606 GHz | at most -9 dB | -11.79 dB | ff_cold | -14.51 dB | extracted layout |
| Worst S11, every coil at 0.5 ohm | at most -9 dB | -10.93 dB | ff_cold | | extracted layout |
| Worst S11 over 10 mismatch samples | at most -9 dB | -9.41 dB | ff_cold, L2 at 0.5 ohm | -13.00 dB | extracted layout |
| Worst S11 over 10 mismatch samples, budget | at most -10.5 dB | -9.41 dB, missed | ff_cold, L2 at 0.5 ohm | | extracted layout |
| IIP3, tones at 1.575 and 1.580 GHz | at least -10 dBm (stretch -5 dBm) | -4.41 dBm | ss_cold | -2.69 dBm | model |
| Model S21 against the transistors | within 1 dB | 0.025 dB | tt | 0.025 dB | model and extracted layout |
| Wake-up to within 1 dB of the gain at the end of a 1.3 us run | at most 1 us | 0.51 us | ss_hot | 0.33 us | extracted layout |
| Peak supply current after a release over its settled value | at most 1.5 | 1.28 | ff_cold, L2 at 0.5 ohm, after a PD pulse | 1.02 | extracted layout |
| Power-down current at 85 C | at most 5 uA | 0.92 uA | ff_cold | 0.60 uA | extracted layout |
| Supply power at tt | at most 21 mW (budget 20.5 mW) | 19.87 mW, every coil at 0.5 ohm | | 18.97 mW | extracted layout |
| Least Rollett K, 10 MHz to 10 GHz | at least 1 | 4.69 | ff_cold, L2 at 0.5 ohm | 6.05 | extracted layout |
| Reference current after start-up | at least 1 uA | 12.5 uA | ff_cold | | extracted layout |
| M1's current after a 20 us supply ramp with PD low, 30 mismatch samples at 1.62 V and -20 C | at least 1 mA | 1.43 mA | ff, sample 11 | 1.93 mA | extracted layout |
| Gain in a transient from zero supply | at least 11 dB | 13.22 dB | ff_cold | 13.92 dB | extracted layout |
| S21 over 10 mismatch samples at tt | at least 11 dB | 13.52 dB | sample 1 | | extracted layout |

The stretch noise figure of 3.5 dB at tt is met in the series form (3.44 dB) and with L2 alone at 0.5 ohm (3.36 dB), and missed with every coil at 0.5 ohm (3.67 dB). The wake-up figures count to the gain over the last 100 ns of a 1.3 us run, which at ss_hot is still below the settled gain (see Power-down and wake-up).

The following figures have no limit. The S-parameters and input resistance come from the same run's sparam bench (series form), the model figures from `make record-model` (doc/records/model_record.txt), the two-tone IIP3 from `make record-twotone` (twotone_record.txt), input compression and blocking from `make record-compression` (compression_record.txt) and the safe input from `make record-blocker` (blocker_record.txt).

| Figure | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|
| S22 at 1.575 GHz | -24.1 dB | -24.4 dB | -30.3 dB | -14.7 dB | extracted layout |
| S12 at 1.575 GHz, bypass off | -35.9 dB | -36.9 dB | -36.4 dB | -34.5 dB | extracted layout |
| Input resistance at 1.575 GHz | 37.7 ohm | 41.8 ohm | 39.6 ohm | 31.6 ohm | extracted layout |
| M1 / M2 current | 2.73 / 2.01 mA | 2.96 / 2.19 mA | 2.53 / 1.83 mA | 1.72 / 1.25 mA | extracted layout |
| IIP3 from a transient two-tone run | -3.13 dBm | -4.13 dBm | -4.40 dBm | -2.83 dBm | extracted layout |
| Model IIP3 less the two-tone run's | 0.44 dB | -0.08 dB | -0.02 dB | 0.08 dB | model and extracted layout |
| Input 1 dB compression | -14.8 dBm | -15.5 dBm | -16.0 dBm | -14.7 dBm | extracted layout, transient |
| Input 1 dB compression, model | -12.2 dBm | -13.6 dBm | -13.8 dBm | -12.4 dBm | model |
| Model's input P1dB less the transistors' | 2.61 dB | 1.86 dB | 2.18 dB | 2.31 dB | model and extracted layout |
| 1.75 GHz blocker for 1 dB of gain loss | -16.5 dBm | -15.3 dBm | -15.9 dBm | -18.4 dBm | extracted layout, transient |
| 1.75 GHz blocker for 1 dB of gain loss, model | -14.5 dBm | -14.3 dBm | -14.9 dBm | -16.2 dBm | model |
| Model's blocking level less the transistors' | 2.04 dB | 1.01 dB | 1.09 dB | 2.26 dB | model and extracted layout |
| Gain lost under a -30 dBm 1.75 GHz blocker | 0.03 dB | 0.03 dB | 0.03 dB | 0.04 dB | model |
| Largest safe input at 1.75 GHz, high gain | -22.0 dBm | -14.8 dBm | -15.1 dBm | -44.9 dBm | extracted layout |

## Linearity

The model gives IIP3 from the quadratic and cubic terms of M1, M2 and the follower with its sink, each fitted to DC sweeps of the kit devices at their operating point. The follower sets IIP3 at every corner (-1.6 dBm on its own at tt, against +5.4 dBm for M1 and +8.4 dBm for M2). The model agrees with a transient two-tone run of the extracted core (`make record-twotone`, -40 dBm per tone) within 0.08 dB at ss_hot, ss_cold and ff_cold, and reads 0.44 dB high at tt (doc/records/model_iip3_error.txt).

Input compression and blocking come from transient runs of the extracted core (`make record-compression`, doc/records/compression_record.txt), because the model's cubic terms read both too late. The compression bench drives one tone at 1.575 GHz from -30 to -5 dBm, and the blocking bench a -40 dBm tone at 1.575 GHz beside a 1.75 GHz blocker from -30 to -10 dBm, both through the board fixture. The levels lie 1 dB apart near the 1 dB points and 2.5 dB apart elsewhere. Each level is a run of its own that starts from the operating point and settles for 320 cycles of the tone. The gain is then read from a spectrum of the last 72 cycles, which are also 80 cycles of the blocker, so every mixing product falls on a line. Each 1 dB point is interpolated between levels and counted from the gain at the lowest level. The time step is 1/64 of the blocker's cycle. Both benches take about 11 minutes of ngspice run time a corner (the run folders of the record of 2026-12-25, taken while other records ran beside it).

The model reads the input P1dB 1.9 to 2.6 dB later than the transistors, and the blocking level 1.0 to 2.3 dB later (`make datasheet`, build/datasheet/figures.txt), so its figures stand beside the transistors' in the table and as dashed lines in the plot. The dashed lines stop once the model has lost 3 dB, since its cubic terms hold only a few dB past the 1 dB point. The model counts its loss from -40 dBm and the record from -30 dBm, where the gain is already a few hundredths of a dB below S21.

The largest safe input is the 1.75 GHz blocker level that keeps every terminal pair of M1, M2, the follower and its sink within 1.98 V, from a transient run with a 0 dBm blocker scaled down (`make record-blocker`). M2's drain-source voltage limits it at every corner: under a 0 dBm blocker it peaks at 3.14 V at tt and 3.38 V at ff_cold, where its quiescent drain-source voltage is already close to 1.98 V, so the figure there is -44.9 dBm. A phone transmitter next to the wrist can exceed these levels, so stronger signals are meant for the bypass.

## Bypass

With GS high, pd_ctrl powers the amplifier down through PDI, the same path as PD, and the bypass closes MS1 and MS2 and opens MSH. RFIN then reaches RFOUT through a T pad of the two switches (80 um, 11 ohm at tt) and RSH (168 ohm at tt), followed by the DC block CB (10.8 pF), so RFOUT stays AC coupled as in high gain. Most of the loss sits in RSH, whose low resistor corner adds loss at ff_cold, where high gain is lowest, and so holds the gain step there. The switches' gates are fed through 45 kohm and ride on the channel's swing, which keeps every Vgs and Vgd near the supply under a 0 dBm input. With GS low MS2 is open and MSH closed, and MS1 follows PDI, so whenever the amplifier is powered down RFIN is terminated in about 20 ohm. The rows below come from the CI run named in the README, on the drawn bypass and core.

| Figure, GS high | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| S21 at 1.575 GHz | -6 to -1 dB | -3.38 dB | -3.86 dB | -3.36 dB | -2.96 dB | extracted layout |
| Step from high gain | at least 15 dB | 17.28 dB | 17.61 dB | 17.43 dB | 16.21 dB | extracted layout |
| Worst S11, 1.559 to 1.606 GHz | at most -10 dB | -18.3 dB | -17.2 dB | -17.8 dB | -17.1 dB | extracted layout |
| Worst S22, 1.559 to 1.606 GHz | at most -10 dB | -12.9 dB | -12.4 dB | -12.7 dB | -12.8 dB | extracted layout |
| NF less the loss, .noise | at most 0.5 dB | -0.42 dB | 0.00 dB | -0.79 dB | -0.87 dB | extracted layout |
| NF less the loss, from the available gain at the circuit temperature | at most 0.5 dB | -0.15 dB | 0.29 dB | -0.53 dB | -0.50 dB | extracted layout |
| Supply current at 85 C | at most 5 uA | 0.61 uA | 0.45 uA | 0.45 uA | 0.98 uA | extracted layout |
| GS rise to within 1 dB of the bypass gain | at most 1 us | 0.006 us | 0.010 us | 0.009 us | 0.005 us | extracted layout |
| GS fall to within 1 dB of the gain at the end of a 1.3 us run | at most 1 us | 0.33 us | 0.51 us | 0.38 us | 0.21 us | extracted layout |
| Model S21 less the transistors' | within 0.5 dB | 0.015 dB | 0.013 dB | 0.016 dB | 0.014 dB | model |
| Input P1dB | at least 0 dBm | +11.2 dBm | +9.6 dBm | +11.0 dBm | +12.4 dBm | extracted layout, transient, before RBLEED |
| 1.75 GHz blocker for 1 dB of gain loss, -30 dBm tone | at least 0 dBm | +9.0 dBm | +6.9 dBm | +7.8 dBm | +7.8 dBm | extracted layout, transient, before RBLEED |
| Two-tone IIP3, -20 dBm a tone | at least +10 dBm | refused | +17.0 dBm | refused | refused | extracted layout, transient |
| Peak Vgs or Vgd of any transistor under 0 dBm at 1.75 GHz | at most 2.1 V | 1.86 V | 1.69 V | 1.69 V | 2.05 V | extracted layout, transient |
| Largest safe input at 1.75 GHz, 200 ns burst | | +6.6 dBm | +9.4 dBm | +8.6 dBm | +4.2 dBm | extracted layout, transient |

The noise figure is given twice, because the kit's channel noise of a switch at zero drain bias reads about a fifth low in .noise, while the path is passive at one temperature, so its noise figure follows from its available gain, F = 1 + (T / 290 K)(1 / Ga - 1). At 85 C that figure lies 0.29 dB above the loss at ss_hot, since a hot resistive pad adds more noise than its loss. The GS fall wakes the amplifier exactly as a PD release does, 0.37 us at ss_hot with L2 at 0.5 ohm, with a supply surge of at most 1.03 times the settled current.

The large-signal figures come from `make record-compression`, `make record-twotone` and `make record-blocker` (doc/records). The compression record was taken before RBLEED was added to the follower, which changes only the level of the follower's source in power-down. The two-tone post refuses tt, ss_cold and ff_cold, because the tones' amplitude drifts within its window while the follower's source settles under the tones over about 20 us (design notes), and the kit's switch model makes IM3 grow 2 dB per dB of tone level, so with -40 dBm tones the bypass read about +9.4 dBm at tt before RBLEED. Both stand in the pending list. The stress run reads the peak Vgs, Vgd and Vds of all 112 transistors of the macro from the run's own netlist. M1 sets the safe input in bypass at every corner, because its gate is held at VSS while its drain sits on VDD (2.05 V from gate to D1 under 0 dBm at ff_cold, with 2.22 V across its channel). Powered down with GS low the worst is 2.02 V (MS1 at ff_cold, safe input +8.8 dBm). A blocker held for milliseconds pumps the follower's source through Cout, which RBLEED holds near 1.55 V with peaks of 1.8 V on the sink's drain at ff_cold.

![Bypass S21, S11 and S22 at every corner](plots/bypass.png)

## Power-down and wake-up

With PD high, the reference, the replica loops, both amplifiers and the follower's sink are off, the gates of M1 and M2 are pulled to VSS, MPD7 holds the SR amplifier's output low and the wake-up clamp MCL is open. The supply current is then 0.92 uA at ff, 85 C, most of it M3's current into RBLEED. The kit's models have no gate tunnelling, so this figure leaves out gate leakage.

After PD falls, the reference restarts and a fast-charge pulse bypasses the gate filters RG1 and RG2 until a level detector sees VG near its target. From the release until the sense amplifier's output X passes about 0.45 V, MCL ties VS to RFIN, so the reference's current cannot lift VS, NG and VG, and the peak supply current stays within 1.28 times its settled value at every corner and coil form. Counted to within 1 dB of the gain at the end of a 1.3 us run, the gain recovers 0.33 us after release at tt and 0.51 us at ss_hot in the series form, and 0.39 us at ss_hot after a 100 ns PD pulse. In the series form the bias keeps a slow tail: RFIN's DC level settles with a time constant near 0.25 us through the board's 1 nF DC block and L2's 43.5 ohm, within the positive sensing loop, so at ss_hot the gain is still 0.3 dB short at 1.0 us and within 0.03 dB by 1.5 us (a 2.5 us run of the function deck on the design before the start-up change, described in the design notes). The wake-up figures count to the gain over the last 100 ns of the 1.3 us run, which at ss_hot is 13.54 dB, 0.21 dB below S21 (13.75 dB). Counted against S21, read from the same run's waveform, the wake-up at ss_hot is 0.59 us after a PD release and after a GS fall, so a schedule should allow for that figure.

The reference starts by itself whenever PD is low. Its start-up pulls PG and VBR down while a PMOS copy of one of MP1's fingers outruns a copy of one core unit, which happens only while the reference is collapsed or held low with its mirrors out of saturation. From a 20 us supply ramp with PD low, each of 30 fixed-seed samples reaches the right state at every crossing of 1.62 and 1.98 V with -20 and 85 C for tt, ss and ff transistors, with M1 at 1.37 mA or more, and so do ramps of 10 us, 100 us and 1 ms and both coil forms at 1.62 V and -20 C with tt and ff transistors (`make record-startup`, doc/records/startup_record.txt).

## Noise

Noise figure comes from ngspice's .noise on the extracted core, with the source's noise referred to 290 K and the load noiseless; its operating point converges by gmin stepping at every corner. The kit's models have rgatemod = 0, so gate resistance adds no noise in these runs, and the layout keeps M1's gate fingers at 5 um. The split of F - 1 by block on the schematic (`make record-noise`, doc/records/noise_record.txt):

| Share of F - 1 | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Noise figure, schematic | 3.52 dB | 4.21 dB | 3.14 dB | 3.02 dB |
| F - 1 | 1.25 | 1.63 | 1.06 | 1.00 |
| M1 | 0.93 | 1.24 | 0.80 | 0.68 |
| M2 | 0.03 | 0.06 | 0.04 | 0.04 |
| Coils L1 to L4 | 0.12 | 0.15 | 0.10 | 0.10 |
| D2 shunt RSH | 0.10 | 0.10 | 0.07 | 0.10 |
| Follower | 0.06 | 0.07 | 0.05 | 0.07 |
| M1's gamma | 1.56 | 1.67 | 1.67 | 1.58 |

M1 sets two thirds (ff_cold) to three quarters (ss_hot) of F - 1, and the most at ss_hot, where its gm is lowest (33.2 mS against 38.0 mS at tt). The model's noise figure, from the same device noise solved in its own network, agrees with .noise within 0.01 dB.

## Mismatch

Over 100 fixed-seed samples at ff_cold and ss_hot, in the series form and with L2 at 0.5 ohm (`make record-mismatch`, doc/records/mismatch_record.txt):

| Figure | Case | Worst | Mean | Sigma | Within the specification's limit | Within the project's budget |
|---|---|---|---|---|---|---|
| S11 | ff_cold, series | -10.02 dB | -11.49 dB | 0.78 dB | 100% (-9 dB) | 90% (-10.5 dB) |
| S11 | ff_cold, L2 at 0.5 ohm | -9.70 dB | -11.17 dB | 0.77 dB | 100% | 77% |
| S11 | ss_hot, series / L2 at 0.5 ohm | -15.77 / -14.63 dB | -16.77 / -15.75 dB | 0.49 / 0.53 dB | 100% | 100% |
| NF | ss_hot, series | 4.41 dB | 4.26 dB | 0.07 dB | 100% (5 dB) | 25% (4.2 dB) |
| NF | ss_hot, L2 at 0.5 ohm | 4.30 dB | 4.13 dB | 0.07 dB | 100% | 82% |
| NF | ff_cold, series / L2 at 0.5 ohm | 3.02 / 2.99 dB | 2.83 / 2.78 dB | 0.08 dB | 100% | 100% |
| M1's current | ff_cold, series | 2.11 mA (highest) | 1.74 mA | 0.157 mA (9.0%) | | |
| M1's current | ss_hot, series | 3.32 mA (highest) | 2.97 mA | 0.154 mA (5.2%) | | |

Over 30 samples at tt (`signoff sim signoff/hohna.toml sparam --samples 30`) M1's current spreads with a sigma of 6.9%. Ranked one group of devices at a time at ff_cold, the reference's diode-side core units set most of it (8.3%), then its PMOS mirror (5.3%), and M1 itself 2.0%. The record runs on the macro with only lna_core drawn; the other blocks are simulated from their schematics.

## Plots

The plots are made by `make datasheet`, which runs the sparam, noise_sweep, wakeup, wakeup_pulse, bypass and model benches at every corner on the extracted core and bypass and writes them with hohna/datasheet.py. It also writes a Touchstone file of every corner, build/touchstone/hohna_CORNER.s2p, for system simulation. The compression plot takes the transistors' gain from doc/records/compression_record.txt.

![S21 at every corner](plots/sparam_s21.png)

![S11 at every corner](plots/sparam_s11.png)

![S22 at every corner](plots/sparam_s22.png)

![Noise figure at every corner](plots/noise_figure.png)

![Wake-up after power-down release](plots/wakeup.png)

![Gain against input level and against a 1.75 GHz blocker, transient runs of the extracted core and the model](plots/gain_compression.png)

The drawn core, 77,200 um^2, and the drawn bypass, 7,481 um^2 (`make picture`):

![lna_core layout](lna_core_layout.png)

![bypass layout](bypass_layout.png)
