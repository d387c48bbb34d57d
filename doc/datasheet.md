# Hohna: 1.575 GHz low-noise amplifier on SKY130

Hohna is the low-noise amplifier hard macro of a wrist-worn satellite-positioning receiver, built on sky130A. It amplifies the antenna signal at 1.575 GHz by about 17 dB with a noise figure of 3.5 dB at typical, drives a 50 ohm port, draws 18.8 mW from 1.8 V, and wakes from power-down in about 0.2 us, so the duty-cycled receiver can switch it off between fixes.

The core is a low-voltage modified cascode. RFIN drives M1 at its source, so the match is set by gm + gmb and the body effect helps. M1's drain coil L1 is magnetically coupled to L4 at the source of M2, and C2 joins the two nodes, so no two devices stack between the rails. A source follower drives RFOUT through an on-chip DC block. The bias holds the gm of M1 and M2 over process and temperature, through a constant-gm reference made of M1's own fingers and a replica loop for each device.

```
                 VDD              VDD                VDD
                  |                |                  |
                 L1 ....k....     L3 || RSH          M3 (follower)
                  |         :      |                  |
 RFIN --+-- M1 -- D1 --C2-- S2 -- M2 -- D2 --------- gate     source --||-- RFOUT
        |   |gate           |     |gate                        |      Cout
       L2   VG             L4    VG2                          sink
        |                   |
       VSS                 VSS

 PD --> pd_ctrl --PDB, FCH--> lna_core, cgm_ref, sf_buffer
 cgm_ref --IBC--> core mirror and replicas --RG1, CG1--> VG, --RG2, CG2--> VG2
 cgm_ref --IBB--> follower sink      cgm_ref --IBD--> VG level detector
```

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | in | 50 ohm antenna input. It sits at VSS through L2 and must be AC coupled on the board (1 nF is assumed). |
| RFOUT | out | 50 ohm output, AC coupled on chip by Cout (11 pF) |
| PD | in | CMOS level power-down, high is off. There is no internal pull, so it must be driven. |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and package paddle |

## Operating conditions and package

| Condition | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Signal frequency | 1.559 to 1.606 GHz |
| Source and load | 50 ohm |

The figures assume the package of every testbench: a VDD bond wire of 1 nH and 0.3 ohm, a ground connection of 0.15 nH and 0.1 ohm from VSS to board ground, and a 1 nF DC block at RFIN on the board. The VSS inductance, counted per ground pin, must be 0.15 nH or less. At 0.2 nH Rollett K at ff_cold falls to 1.04, and at 0.3 nH it is 0.59 with S11 at -8.0 dB (doc/records/ground_sweep.txt, `make sweep-ground`). The VDD bond wire may lie anywhere from 0.5 to 2 nH (doc/records/bondwire_sweep.txt, `make sweep-bondwire`). The four coils L1 to L4 are outside the drawn core, as lumped models with a Q of 10 at 1.575 GHz and a coupling of 0.8 between L1 and L4 (L1 16 nH, L2 44 nH, L3 7 nH, L4 3 nH).

## Figures

Every transistor figure below comes from `signoff run signoff/hohna.toml`, which simulates the extracted layout of lna_core with the other blocks from their schematics and the coils as lumped models. The spec table that this run writes (build/signoff/hohna/spec/table.md) holds the same numbers. Model figures come from the model bench in the same run, which takes its parameters from that netlist at the same corner. Noise figures come from ngspice's .noise, with the source referred to 290 K at every corner. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, passives high), ss_cold (1.62 V, -20 C, passives high) and ff_cold (1.98 V, -20 C, passives low).

| Figure | Limit | Worst | Worst corner | Typical (tt) | Source |
|---|---|---|---|---|---|
| S21 at 1.575 GHz | at least 11 dB | 16.7 dB | ss_hot | 17.1 dB | extracted layout |
| Noise figure at 1.575 GHz | at most 5 dB | 4.50 dB | ss_hot | 3.53 dB | extracted layout |
| Noise figure at tt (stretch) | at most 3.5 dB | | | 3.53 dB, missed | extracted layout |
| Worst S11, 1.559 to 1.606 GHz | at most -9 dB | -9.92 dB | ff_cold | -13.7 dB | extracted layout |
| IIP3, tones at 1.575 and 1.580 GHz | at least -10 dBm | -8.5 dBm | ff_cold | -6.9 dBm | model |
| IIP3 (stretch) | at least -5 dBm | -8.5 dBm, missed | ff_cold | -6.9 dBm | model |
| Model S21 against the transistors | within 1 dB | 0.02 dB | tt | 0.02 dB | model and extracted layout |
| Wake-up to within 1 dB of final gain | at most 1 us | 0.35 us | ss_hot | 0.21 us | extracted layout |
| Power-down current at 85 C | at most 5 uA | 0.067 uA | ff_cold | | extracted layout |
| Supply power at tt | at most 21 mW | | | 18.8 mW | extracted layout |
| Least Rollett K, 10 MHz to 10 GHz | at least 1 | 1.48 | ff_cold | 2.05 | extracted layout |
| Reference current after start-up | at least 1 uA | 16.2 uA | ss_cold | | extracted layout |
| Gain in a transient from zero supply | at least 11 dB | 16.6 dB | ss_hot | 17.1 dB | extracted layout |
| S21 over 10 mismatch samples at tt | at least 11 dB | 16.6 dB | sample 5 | | extracted layout |
| Worst S11 over 10 mismatch samples at tt | at most -9 dB | -13.2 dB | sample 4 | | extracted layout |

The following figures have no limit. They come from benches of the same configuration, recorded in doc/records: the S-parameters and input resistance by `make sweep-ground` (its 0.15 nH rows, ground_sweep.txt), the model figures by `make record-model` (model_record.txt), the two-tone IIP3 by `make record-twotone` (twotone_record.txt), input compression and blocking by `make record-compression` (compression_record.txt) and the safe input by `make record-blocker` (blocker_record.txt).

| Figure | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|
| S22 at 1.575 GHz | -5.7 dB | -8.4 dB | -7.8 dB | -4.2 dB | extracted layout |
| S12 at 1.575 GHz | -33.0 dB | -34.0 dB | -33.8 dB | -31.5 dB | extracted layout |
| Input resistance at 1.575 GHz | 39 ohm | 47 ohm | 46 ohm | 28 ohm | extracted layout |
| Input 1 dB compression | -18.4 dBm | -18.4 dBm | -19.4 dBm | -19.9 dBm | extracted layout, transient |
| Input 1 dB compression, model | -16.5 dBm | -17.0 dBm | -17.7 dBm | -18.1 dBm | model |
| Model's input P1dB less the transistors' | 2.0 dB | 1.4 dB | 1.7 dB | 1.8 dB | model and extracted layout |
| 1.75 GHz blocker for 1 dB of gain loss | -19.6 dBm | -17.8 dBm | -18.9 dBm | -22.9 dBm | extracted layout, transient |
| 1.75 GHz blocker for 1 dB of gain loss, model | -18.1 dBm | -17.0 dBm | -18.0 dBm | -21.6 dBm | model |
| Model's blocking level less the transistors' | 1.5 dB | 0.8 dB | 1.0 dB | 1.3 dB | model and extracted layout |
| Gain lost under a -30 dBm 1.75 GHz blocker | 0.06 dB | 0.05 dB | 0.06 dB | 0.14 dB | model |
| IIP3 from a transient two-tone run | -7.1 dBm | -7.5 dBm | -8.1 dBm | -8.6 dBm | extracted layout |
| Largest safe input at 1.75 GHz | -21.6 dBm | -13.9 dBm | -14.0 dBm | -42.4 dBm | extracted layout |

## Linearity

The model gives IIP3 from the quadratic and cubic terms of M1, M2 and the follower with its sink, each fitted to DC sweeps of the kit devices at their operating point. The follower is fitted with 50 ohm returned to its quiescent output, so its load current comes out of the sink's bias as it does in the amplifier. The follower sets IIP3 at every corner (about -6.4 dBm on its own at tt, against +4.6 dBm for M1 and +7.5 dBm for M2). The model agrees with a transient two-tone run of the extracted core (`make record-twotone`, -40 dBm per tone) within 0.2 dB at every corner (doc/records/model_iip3_error.txt).

Input compression and blocking come from transient runs of the extracted core (`make record-compression`, doc/records/compression_record.txt), because the model's cubic terms read both too late. The compression bench drives one tone at 1.575 GHz from -30 to -5 dBm, and the blocking bench a -40 dBm tone at 1.575 GHz beside a 1.75 GHz blocker from -30 to -10 dBm, both through the board fixture. The levels lie 1 dB apart near the 1 dB points and 2.5 dB apart elsewhere. Each level is a run of its own that starts from the operating point and settles for 320 cycles of the tone. The gain is then read from a spectrum of the last 72 cycles, which are also 80 cycles of the blocker, so every mixing product falls on a line. Each 1 dB point is interpolated between levels and counted from the gain at the lowest level. The time step is 1/64 of the blocker's cycle, which at tt reads every gain within 0.014 dB of a step half as long. The test suite runs the same step and window on a tank and a cubic of known response and reads every gain within 0.02 dB. A corner takes about 19 minutes of CPU for both benches.

The model reads the input P1dB 1.4 to 2.0 dB later than the transistors, and the blocking level 0.8 to 1.5 dB later, so its figures stand beside the transistors' in the table and as dashed lines in the plot. The dashed lines stop once the model has lost 3 dB, since its cubic terms hold only a few dB past the 1 dB point. Note that the model counts its loss from -40 dBm and the record from -30 dBm, where the gain at tt is already about 0.04 dB below S21. Counted from S21, the transistors' input P1dB at tt would read about 0.1 dB lower.

The largest safe input is the 1.75 GHz blocker level that keeps every terminal pair of M1, M2, the follower and its sink within 1.98 V, from a transient run with a 0 dBm blocker scaled down (`make record-blocker`). M2's drain swings furthest. At ff_cold its quiescent drain-source voltage is already within 20 mV of 1.98 V, so the figure there is -42 dBm. A phone transmitter next to the wrist can exceed these levels, and the gain step that follows this macro must keep it in range.

## Power-down and wake-up

With PD high, the reference, the replica loops and the follower's sink are off, and the gates of M1 and M2 are pulled to VSS. The supply current is then 0.067 uA at ff, 85 C. The kit's models have no gate tunnelling, so this figure leaves out gate leakage.

After PD falls, the reference restarts and a fast-charge pulse bypasses the gate filters RG1 and RG2 until a level detector sees VG near its target. The gain is within 1 dB of its final value 0.21 us after release at tt and 0.35 us at ss_hot. Each figure is the later of two releases, one from settled power-down and one after a 100 ns PD pulse.

## Noise

Noise figure comes from ngspice's .noise on the extracted core, with the source's noise referred to 290 K and the load noiseless. The kit's models have rgatemod = 0, so gate resistance adds no noise in these runs, and the layout keeps M1's gate fingers at 5 um. M1's channel noise is about three quarters of F - 1 at every corner (doc/records/noise_record.txt). The model's noise figure, from the same device noise solved in its own network, agrees with .noise within 0.02 dB.

## Plots

The plots are made by `make datasheet`, which runs the sparam, noise_sweep, wakeup and model benches at every corner on the extracted core and writes them with hohna/datasheet.py. It also writes a Touchstone file of every corner, build/touchstone/hohna_CORNER.s2p, for system simulation. The compression plot takes the transistors' gain from doc/records/compression_record.txt, so `make record-compression` must have run on the same design.

![S21 at every corner](plots/sparam_s21.png)

![S11 at every corner](plots/sparam_s11.png)

![S22 at every corner](plots/sparam_s22.png)

![Noise figure at every corner](plots/noise_figure.png)

![Wake-up after power-down release](plots/wakeup.png)

![Gain against input level and against a 1.75 GHz blocker, transient runs of the extracted core and the model](plots/gain_compression.png)

The drawn core, 39,000 um^2 (`make picture`):

![lna_core layout](lna_core_layout.png)
