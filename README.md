# Hohna

Hohna is the 1.575 GHz low-noise amplifier hard macro of a wrist-worn satellite-positioning receiver, on SKY130 (sky130A). It takes the antenna signal at a 50 ohm input and drives a 50 ohm port, runs from 1.62 to 1.98 V over -20 to 85 C, and has a power-down pin so that the duty-cycled receiver can switch it off and wake it in well under a microsecond.

The core is a low-voltage modified cascode. The input drives M1 at its source, so the match is set by gm + gmb and the body effect helps. M1's drain coil L1 is magnetically coupled to L4 at the source of M2, and C2 joins the two nodes, so no two devices stack between the rails. A source follower drives the output through an on-chip DC block. A constant-gm reference sets the bias, a replica of each common-gate device sets its gate, and a level detector ends the fast charge of the gate decoupling after a power-down release.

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

## Results

The figures below come from `signoff run signoff/hohna.toml` on 2026-12-24 (its spec table, build/signoff/hohna/spec/table.md). Every block is simulated as transistors from its schematic with estimated wire loads. The core is not drawn yet, so no figure is from an extracted layout, although the rows are written for one.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| S21 at 1.575 GHz | at least 11 dB | 15.5 dB | ss_hot | met, schematic |
| Noise figure at 1.575 GHz | at most 5 dB | 4.96 dB | ss_hot | met, schematic |
| Worst S11, 1.559 to 1.606 GHz | at most -9 dB | -6.2 dB | ff_cold | missed, schematic |
| IIP3, tones at 1.575 and 1.580 GHz | at least -10 dBm | | | not measured, no model yet |
| Wake-up to within 1 dB of final gain | at most 1 us | 0.164 us | ss_cold | met, schematic |
| Power-down current at 85 C | at most 5 uA | 0.070 uA | ff_cold | met, schematic |
| Supply power at tt | at most 21 mW | 19.3 mW | tt | met, schematic |
| Noise figure at tt (stretch) | at most 3.5 dB | 3.31 dB | tt | met, schematic |
| Least Rollett K, 10 MHz to 10 GHz | at least 1 | 0.73 | ff_cold | missed, schematic |
| Reference current after start-up | at least 1 uA | 14.5 uA | ss_cold | met, schematic |
| Transient gain from zero supply | at least 11 dB | 15.4 dB | ss_hot | met, schematic (17.1 dB at tt) |
| S21 over 10 mismatch samples at tt | at least 11 dB | 16.3 dB | sample 7 | met, schematic |
| Worst S11 over 10 mismatch samples at tt | at most -9 dB | -11.9 dB | sample 1 | met, schematic |

Against the plan's typical targets the same run gives S21 of 17.1 dB (target near 14.5 dB), NF of 3.31 dB (near 3.2 dB), in-band S11 of -12.4 dB (below -15 dB was the target), K of 1.97 (above 1.2), 19.3 mW (near 18 mW), a wake-up of 0.10 us (below 0.5 us) and 0.070 uA in power-down at ff, 85 C (below 1.5 uA). Noise comes from ngspice's .noise with the source referred to 290 K at every corner. The noise bench splits F - 1 by block, and the gamma bench reads M1's channel noise at 3.3 mA. The table below is from doc/records/noise_record.txt, which `make record-noise` writes with `signoff sim` of both benches at every corner:

| Figure at tt (ss_hot) | Measured | Plan at tt |
|---|---|---|
| F - 1, whole macro | 1.14 (2.14) | 1.08 |
| M1 | 0.73 (1.11) | 0.55 |
| M2 | 0.18 (0.62) | 0.05 |
| Coils L1 to L4 | 0.13 (0.21) | 0.15 for the D1 and S2 network, 0.03 for L2 |
| D2 shunt RSH | 0.08 (0.13) | 0.25 for the D2 load with L3 |
| Follower | 0.03 (0.06) | 0.05 for the rest |
| M1's gamma, S_id / (4 k T gm) with flicker noise | 1.56 (1.67) | |

Rows that are not met, and the parts not built yet, are listed in signoff/pending.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the design machine, which the project needs and does not ship. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up from a fresh clone, with sky130A under PDK_ROOT, ngspice 45, xschem and Python 3.11 on the machine:

```
make signoff    # netlists the cells, installs the Python packages, runs signoff run on every configuration
make test       # installs the Python packages and runs the tests
```

`signoff sim signoff/hohna.toml BENCH --corner tt` runs one bench at one corner while designing. `make sweep-bondwire` and `make sweep-ground` sweep the package's VDD bond wire (0.5 to 2 nH) and VSS inductance (0.05 to 0.3 nH) at every corner and record S21, S11 and K in doc/records. `make record-noise` records the noise split and M1's gamma there too.
`make record-twotone` records the gain, IM3 and IIP3 of a transient two-tone run (-40 dBm per tone at 1.575 and 1.580 GHz) at every RF corner.
`make record-blocker` records the peak terminal voltages of M1, M2, the follower and its sink under a 0 dBm blocker at 1.75 GHz at every RF corner, with the largest input power that keeps them all within 1.98 V.
`make record-crossings` runs the shortest bench of each block at the corner crossings in records/crossings.toml and records every figure with the locked row's verdict.

## Ports

| Port | Direction | Notes |
|---|---|---|
| RFIN | in | 50 ohm, DC at VSS through L2 |
| RFOUT | out | 50 ohm, AC coupled on chip |
| PD | in | CMOS level, high is power-down, no internal pull |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and package paddle |

The benches feed VDD through a 1 nH, 0.3 ohm bond wire and tie chip VSS to board ground through 0.15 nH and 0.1 ohm, with both RF ports referred to board ground. The stability row depends on that VSS inductance, which the package must not exceed.

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: lna_core, cgm_ref, sf_buffer, pd_ctrl, vdd_decap |
| macro/ | the hand-written SPICE macro hohna_lna and the coil models |
| benches/ | ngspice decks and the board fixture |
| hohna/ | the Python post-processing package (`python3 -m hohna.post BENCH`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest suite, with its test inputs in tests/cases |
| doc/ | design review, design notes and recorded sweeps |
