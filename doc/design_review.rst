Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan, and a second review of the plan followed. The
revision that holds M1's gm rather than its current was reviewed too (R15 to
R19), and the bias built for it was then given to one reviewer who had only
the specification and the change (R20 to R24). The revision that refers the
bias to M1's own source, with the margin step and the gain step, was reviewed
in the same way (R25 to R30), and the bias built for it was given to one
reviewer who had only the specification, that revision and the change (V1 to
V6). The revision after the bias landed, with benches that fit CI and real
coils, was reviewed in the same way (R31 to R35), and the bypass built for the
gain step was given to one reviewer who had only the specification, the plan and
the change (B1 to B4). Each row below is a failing
case that was shown, the fix taken into the design, and the test or run that
covers it. "Open" rows are also in the pending list of the sign-off
configuration. Figures named "extracted" come from the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - With L3 alone loading D2 the loaded Q is about 9, and the 12% MIM
       corner detunes the tank to 1.50 GHz. The res_high_po corner then
       lowers gm, and S21 lands near 9.7 dB at ss_hot.
     - blocker
     - D2 carries a res_high_po shunt (RSH) for a loaded Q near 3, with a
       1.1 pF MIM trim, and the constant-gm bias removes most of the gm
       loss at res high.
     - Rows s21 and function at every corner (extracted, least S21 16.7 dB
       at ss_hot). The kit ties the cap corner to the res corner, so the
       crossings with passives against transistors stand in for the cap
       corners alone: ff at -20 C with res and cap high, and ss at 85 C with
       res and cap low, in doc/records/crossings_record.txt
       (``make record-crossings``). Closed.
   * - R2
     - 1 nH of supply bond wire with 30 pF of decoupling resonates at
       919 MHz and closes a loop from the follower back into D2.
     - blocker
     - vdd_decap holds 435 pF, 150 pF direct and 285 pF behind 3 ohm of
       res_high_po. Every bench feeds VDD through 1 nH and 0.3 ohm.
     - Row stability, and doc/records/bondwire_sweep.txt
       (``make sweep-bondwire``, 0.5 to 2 nH, K and S21 at every corner).
       The model carries the bond wire and the decoupling, and row
       model_gain holds it within 0.02 dB of the extracted transistors
       (doc/records/model_record.txt). Closed.
   * - R3
     - The seed paper's transfer stops at D2, so a model built from it
       misses S21 by several dB and leaves out the follower.
     - blocker
     - The model gives S21 from a 50 ohm EMF by nodal analysis of the
       input network, the coupled L1, L4 and C2, M2, the D2 load, the
       follower with its sink, Cout, the 50 ohm load, and the supply and
       ground bond wires, with each device's small-signal parameters taken
       from the extracted netlist at the same corner.
     - Row model_gain (0.02 dB at worst, at every corner, in
       ``signoff run``), and the model's hand-solved matched case in
       tests/test_model.py. Closed.
   * - R4
     - The noise budget left out the D2 load term, and NF reaches 4.5 to
       4.8 dB at ss_hot before extraction.
     - major
     - M2's gm is held with M1's, and C2 went from 0.4 to 0.29 pF, which
       cut M2's share of F - 1 at ss_hot from 0.57 to 0.06. M1's own
       channel noise is now about three quarters of F - 1 at every corner.
     - Rows nf and nf_typical (extracted, 4.50 dB at ss_hot and 3.53 dB at
       tt), and doc/records/noise_record.txt (``make record-noise``, on the
       schematic, because the extracted core renumbers its devices) with
       M1's gamma and the split of F - 1 at every corner. Closed.
   * - R5
     - A common-gate input is not 1/(gm + gmb). With Z_D1 near 275 ohm and a
       short M1 the plan's sizes gave about 48 ohm.
     - major
     - M1 is sized with its load term. At L = 0.15 um its low ro lets Z_D1
       lift Rin to about 33 ohm at 3.3 mA.
     - Rows s11 and s11_mismatch. The sparam bench prints M1's drain current
       and source voltage, and Rin at 1.575 GHz (rin_ohm, 32.8 ohm at tt).
   * - R6
     - A replica drawn twice as wide halves M1's current, S11 improves, and
       the planted fault catches nothing.
     - major
     - The planted fault draws M1's replica with one 5 um finger instead of
       three. M1's current rises by about 60%, and supply power at tt goes
       from 18.8 to 21.5 mW.
     - The [[fault]] entry replica_third_width, caught by spec:power at tt
       (21.55 mW against 21 mW). Closed.
   * - R7
     - The fast-charge pulse did not scale with the charge it delivers, and
       at ss_cold the gates settled through RG and CG after it ended.
     - major
     - FCH ends on a level detector at VG in pd_ctrl, so its width follows
       the charge at every corner.
     - Row wakeup at every corner (met on the schematic, worst at ss_cold).
   * - R8
     - A one-shot that is not re-armed gives no pulse after a short PD pulse,
       and none at power-up with PD held low.
     - major
     - The detector is reset while PD is high, and FCH needs PDB and the
       reference current, not a PD edge.
     - The wakeup bench takes the worse of a release from settled power-down
       and a release after a 100 ns PD pulse. The function bench prints
       t_settle_us after power-up with PD low.
   * - R9
     - L2's loss resistance lifts M1's source by tens of millivolts while the
       replica's source sits on VSS.
     - minor
     - First a res_high_po in the replica's source copied L2's resistance.
       That copy is gone: the reference now floats on VS, which lna_core
       holds at RFIN's sensed DC level (R26).
     - The sparam bench prints m1_id_ma and m1_vs_mv at every corner, and
       the rows of our own repeat the rows with 0.5 ohm in L2.
   * - R10
     - A 0 dBm phone blocker at 1.75 GHz can take Vds of M1 and M2 near 3 V
       at ff_cold.
     - minor
     - A recorded blocker transient that reports peak Vds, Vgs and Vgd of
       M1, M2, the follower and its sink, and the largest input that keeps
       them within 1.98 V. The fix belongs to the gain step that follows
       this macro.
     - doc/records/blocker_record.txt (``make record-blocker``). At 0 dBm
       M2's Vds peaks at 3.13 V at tt and 3.37 V at ff_cold. The largest
       safe input is -21.6 dBm at tt and -13.9 dBm at ss. At ff_cold M2's
       quiescent Vds is already within 20 mV of 1.98 V, so the record gives
       -42 dBm there. Recorded, and stated for the datasheet.
   * - R11
     - Raising the interstage current gain for noise lowers IIP3.
     - minor
     - The gain split is one budget line shared by noise and IIP3.
     - Rows iip3 and iip3_stretch. The model prints alpha, the current gain
       from M1 into M2, at every corner (2.17 to 2.28), with IIP3 of each
       stage alone. The follower sets IIP3 (-6.4 dBm alone at tt, against
       +7.5 dBm for M2 alone and +4.6 dBm for M1 alone). IIP3 is -6.9 dBm
       at tt and -8.5 dBm at worst (ff_cold),
       met, and the -5 dBm stretch is missed (doc/records/model_record.txt,
       ``make record-model``). Closed.
   * - R12
     - Every bench grounded VSS ideally. 0.3 nH from chip VSS to board
       ground carries the output current, and CG1 ties M1's gate to chip
       VSS, so the bounce adds to M1's Vgs. On this design K fell to 1.01 at
       tt and to 0.64 at ff_cold with 0.3 nH.
     - major
     - Every bench has a stated VSS inductance of 0.15 nH with ports
       referred to board ground, and ``make sweep-ground`` records S21, S11
       and K from 0.05 to 0.3 nH.
     - Row stability (extracted, least K 1.48 at ff_cold with 0.15 nH) and
       doc/records/ground_sweep.txt. With M1's gm held, K at ff_cold stays
       above 1 up to 0.2 nH (1.04) and falls to 0.59 at 0.3 nH, where S11
       there is also -8.0 dB, so the package must keep the VSS inductance
       at 0.15 nH or less. No separate ground for the output stage was
       needed. Closed.
   * - R13
     - Cubic terms fitted to DC sweeps miss the follower's main distortion,
       where the load current must come out of the sink's bias current, so
       the iip3 row could pass falsely.
     - major
     - The follower and its sink are fitted with 50 ohm returned to the
       quiescent output voltage, with the return voltage also stepped, so
       their output current is known in both the gate and the output
       voltage. A fit along the single load line read IIP3 1.2 dB high,
       because Cout blocks the load at the tone spacing.
     - Rows iip3 and model_gain, and doc/records/model_iip3_error.txt
       (``make record-model``): the model's IIP3 lies within 0.19 dB of the
       transistor two-tone record at every corner (0.19 dB at tt, 0.05 dB at
       ss_cold). Closed.
   * - R14
     - At ss_cold a fast-charge pulse of twice the needed width keeps adding
       charging current after the gates are charged, and a wake-up time taken
       from the first crossing or from the end of a short run reads 0.7 us.
     - major
     - The extra current stops when the level detector sees VG near its
       target, and the gain overshoots its settled value by 0.25 dB at most
       (ff_cold, none at ss_cold). t_wake is the last time the
       gain is outside 1 dB of the settled gain of a separate run with PD
       low throughout.
     - Row wakeup (extracted, worst 0.35 us at ss_hot).
   * - R15
     - With gm held to 1/R, Rin centred on 50 ohm at tt becomes about
       57 ohm at ss_hot, and the noise figure there about 6 dB.
     - blocker
     - Rin is held near 39 ohm at tt (20 input fingers), not centred on
       50 ohm. It runs from 28 ohm at ff_cold to 47 ohm at ss_hot.
     - Rows nf and s11 at every corner (extracted, 4.50 dB at ss_hot and
       -9.9 dB at ff_cold) and doc/records/crossings_record.txt.
   * - R16
     - The window between S11 at ff_cold and the noise figure at ss_hot is
       narrower than the res corners alone, because mismatch, supply and
       extraction also move Rin.
     - major
     - The noise margin at ss_hot came from C2 (0.29 pF), which takes M2's
       share of F - 1 there from 0.57 to 0.06, not from Rin. The D1 load
       term still widens the spread: Rin at ss_hot is 1.67 times Rin at
       ff_cold, against 1.36 for the resistor corners alone.
     - Rows nf and s11, s11_mismatch (worst -13.1 dB at tt), the crossings
       record, and doc/design_notes.md for the steps.
   * - R17
     - A minimum-length reference core of single fingers amplifies offset
       and supply, and its drain follows VDD.
     - major
     - The reference core is four 5 um fingers of M1's own model bin on the
       diode side and four on the resistor side at a quarter of the current
       (K = 4), and two PMOS common-gate loops hold both core drains about
       0.3 V below VDD, where M1's drain sits. gm x R of the diode side is
       4.03 at tt, 4.03 at ss_hot, 3.98 at ss_cold and 4.32 at ff_cold.
     - Rows startup (least 16.2 uA, ss_cold, also after a forced collapse
       with the supply up), s11, stability and s11_mismatch, and
       doc/records/loop_record.txt (``make record-loops``): the PG loop has
       at least 68 degrees of phase margin, and the NG loop at least 66 in
       cgm_ref alone with VS held at VSS. In the whole macro the source
       loop drives VS and crosses far below the NG loop, whose margin
       there falls below the 45 degree budget at ss_cold, so that budget
       is missed. No bench of the project breaks the NG loop there yet.
   * - R18
     - A level-shifted replica diode parks its drain at a fixed voltage, so
       M1's current still follows VDD.
     - major
     - Each replica sits in a loop that holds its drain at VT, about 0.25 V
       below VDD, and its current is a ratio of matched resistor units times
       a mirrored current.
     - doc/records/loop_record.txt: the replica loops have about 35 dB or more of
       loop gain and 83 degrees or more of phase margin, with and without
       FCH forced high. The power and S-parameter figures at 1.62 and
       1.98 V are in the crossings record.
   * - R19
     - A reference of M1's unit fingers at M1's density draws about 0.5 mA,
       and the bias about 1.5 mA in all.
     - minor
     - The budget carries it. The resistor-side branch carries a quarter of
       the diode-side current, so the reference costs 1.25 times its diode
       current.
     - Row power (extracted, 18.8 mW at tt).
   * - R20
     - The first constant-gm reference (2.5 um single fingers, drains at
       Vgs) gave M1 24% more gm at ff_cold than the resistor corner allows,
       so S11 at ff_cold was -8.2 dB and K 0.92 on the schematic.
     - blocker
     - 5 um fingers in M1's model bin, and both core drains held near VDD
       (R17). M1's gm at ff_cold is now 19% above tt, of which the resistor
       corner and its temperature coefficient give 17%.
     - Rows s11 and stability at ff_cold (extracted, -9.9 dB and 1.48).
   * - R21
     - Mismatch spread M1's current by about 10% (one sigma) at tt, against
       the plan's 3%, and the noise figure at ss_hot over seeds reached
       5.0 dB on the schematic.
     - major
     - The larger 5 um core units bring it to 5.9% over ten samples at tt.
       Reaching 3% would take about four times the reference's and the
       replicas' area and current, which the power row does not allow.
     - Rows s21_mismatch and s11_mismatch at tt, and
       s11_mismatch_ff_cold. Without the old source degeneration the
       sigma is 9.2% at tt (V2). Open in the pending list
       (m1_current_sigma), with three attempts in the design notes. The
       noise figure is not run over mismatch in CI.
   * - R22
     - RS1 copied L2 in parallel with the bench's 50 ohm source, so the bias
       depended on the DC resistance of whatever drives RFIN: -21% of M1's
       current with a DC-blocked source, +75% and 21.1 mW with a
       DC-grounded one.
     - major
     - The board fixture of every bench has a 1 nF DC block. Since the bias
       now senses RFIN's own DC level, a DC-grounded 50 ohm source moves
       M1's current by 0.5% at tt (schematic, bench fixture with the block
       shorted), so the block is no longer needed by the bias.
     - Every row through benches/fixture.spice, and the startup and
       core_bias benches with their own DC blocks.
   * - R23
     - The fast-charge pulse never ended at ff_cold, where the held gm takes
       VG below the detector's trip, and at ss the NMOS switches across RG1
       and RG2 hardly conduct at 0.88 V with a 1.62 V gate.
     - minor
     - The detector device was 1.5 um wide and IBD 5 uA, which tripped at
       every corner. With its source on VS it is now one of M1's 5 um
       fingers (R30). The switches are 12 um wide, but at ss they still
       leave RG1 and RG2 in the path, and the replica loops charge the
       gates through them in about 0.1 us. A boosted switch gate was not
       built.
     - Row wakeup (extracted, worst 0.35 us at ss_hot).
   * - R24
     - MBT, which sinks the level-shift current, runs near its saturation
       edge at ss, -20 C and 1.62 V, and carries about 4% less than its
       diode.
     - minor
     - MPT, MPC1 and MPC2 sit in wells on their own sources and are 40 um
       wide, which lifts VB to about 0.31 V. The remaining error lowers M1's
       current at ss_cold by a few percent, inside the margin of every row
       there.
     - Rows at ss_cold and the crossing ss at -20 C and 1.98 V.
   * - R25
     - A low-gain mode that loads D1 or D2 cannot meet its IIP3, blocking or
       gate-oxide budgets, since M1 passes the whole input current whatever
       follows it.
     - blocker
     - The gain step is a bypass: GS powers the amplifier down through the
       same path as PD (pd_ctrl's PDI), and a series-shunt-series path of
       nfet_01v8 switches with a res_high_po T pad carries RFIN to RFOUT.
       The switches' gates ride on 45 kohm feeds, so their Vgs stays near
       the supply under a 0 dBm swing.
     - Rows bypass_s21, bypass_step, bypass_s11, bypass_s22, bypass_nf,
       bypass_nf_passive, bypass_current, gs_enter, gs_leave,
       gs_leave_l2_dc, gs_leave_surge, s12 and model_bypass at every corner
       (extracted), the fault bypass_shunt_phase, and the bypass runs of
       ``make record-twotone``, ``make record-compression`` and
       ``make record-blocker``. In the records every bypass figure meets the plan's budget at every
       corner: input P1dB at least +9.6 dBm and the 1 dB blocking level at
       least +6.9 dBm (ss_hot), and peak Vgs and Vgd at most 2.05 V under
       0 dBm (M1's gate to D1 at ff_cold). The two-tone IIP3 is +17.0 dBm
       at ss_hot with -20 dBm a tone, but since RBLEED the post refuses the
       other corners, and with -40 dBm tones the kit's switch model read
       IIP3 below +10 dBm. Both stay pending (bypass_twotone_record and
       bypass_iip3_weak_tones). Open.
   * - R26
     - A bias that follows RFIN's DC level closes a positive loop through
       M1 and L2 (0.57 at DC with 43.5 ohm), stretches its time constants
       and removes the source degeneration that divided the replica's
       mismatch by about three.
     - major
     - The reference's core, R1 and every NG-gated NMOS sit on VS, which a
       two-stage amplifier holds at RFIN's level sensed through RSN (10 k)
       and CSN (0.2 pF, ten times faster than the 50 ns gate feed). M1 takes
       NG as its gate. A replica source held at RFIN could not sink its
       current at 1.3 mV (design notes).
     - Rows sense_loop_gain (peak -4.3 dB at worst, positive feedback
       below unity), source_loop_margin (74 degrees at worst),
       reference_pg_margin, wakeup and wakeup_l2_dc (0.44 us at worst),
       s11_mismatch_ff_cold (-10.3 dB at worst) and the noise split.
   * - R27
     - A tap at D2 alone cannot bring IIP3 to -5 dBm at ff_cold.
     - major
     - A 30 ohm series resistor after Cout, and a supply feed into the sink
       mirror that holds the sink between 4.4 and 4.8 mA. The tap was tried
       and left out. M1 at a higher inversion level at ff_cold did not
       come, because K = 15 lowers the density there (R28).
     - Rows iip3 and iip3_stretch (model, -4.3 dBm at worst, ss_cold), the
       two-tone record within 1 dB of the model, and S22 in band of -15 dB
       or less (sparam).
   * - R28
     - No temperature law fits both cold corners into the Rin window, and
       M1 sits near weak inversion at ff_cold.
     - major
     - The spread of 4 (gm/I) dV does not shrink with density (6 to 7.5%
       between ff_cold and ss_cold from 60 to 400 uA a finger), so higher
       inversion is no fix. K = 15 puts the resistor-side units in weak
       inversion, and M1's gm + gmb then moves by 8% from ss_hot to
       ff_cold, against 36% with K = 4. Two other causes were found and
       fixed: IBC ran 12% high at ff_cold (output cascodes) and the
       level-shift current fell there (a PG mirror).
     - Rows s11 and nf at every corner, and the crossings record.
   * - R29
     - A lower Rin at tt overspends the power budget.
     - major
     - The replica of M1 and its loop (0.54 mA) went with the floating
       reference, which paid for 21 input fingers and the follower's
       larger sink.
     - Rows power and power_l2_dc (extracted).
   * - R30
     - The fast-charge detector trips at a fixed VG, which moves by about
       0.1 V with L2's DC resistance.
     - minor
     - The detector's source is on VS, so it compares VG - VS, M1's own
       Vgs, with one of M1's fingers.
     - Row fch_settled at both ends of L2's DC resistance (about 1 mV).
   * - V1
     - The drawn core still had the old devices when the review started,
       so no extracted row could run. M1's bias partners, the core units,
       now sit in cgm_ref, which is not drawn.
     - blocker
     - lna_core redrawn with the new devices and pins, and its supplies
       strapped on metal 4 and 5 below 1 ohm from every supply terminal.
       cgm_ref is drawn with the rest of the blocks after the gain step,
       its units placed beside M1.
     - lna_core's configuration (DRC, LVS, extraction, m1_current) and
       every row of hohna on the extracted core. cgm_ref undrawn is open
       with the rest of the blocks.
   * - V2
     - M1's current spreads with a sigma of 9.2% at tt and about 11% at
       ff_cold, and the worst of ten samples at ff_cold reaches -9.4 dB of
       S11.
     - major
     - The reference dominates (6.4% in its unit current). Larger cores
       were tried: 16 + 16 units meet 3% but break the power limit.
     - Open in the pending list (m1_current_sigma), with three attempts in
       the design notes. Row s11_mismatch_ff_cold holds.
   * - V3
     - No row held the new loops, the reference loops were read with VS at
       VSS, and the margin printed 418 degrees where the unwrapped phase
       had gained a turn.
     - major
     - Rows for the source loop, the sensing loop, the PG loop in the whole
       macro, the NG loop and M2's replica loop. The margin is read as a
       lag of 0 to 360 degrees at the crossing. Broken at NG in the macro,
       the sensing path through M1 stays closed, so the NG loop is read in
       cgm_ref alone; closed-loop kicks at four corners settled.
     - Rows source_loop_margin, sense_loop_gain, reference_pg_margin,
       reference_ng_margin, replica_loop_margin, a test of the lost turn in
       tests/test_loop.py, and doc/records/loop_record.txt.
   * - V4
     - With 0.5 ohm at ss_hot the amplifier's second stage saturates, MN is
       a 2.5 ohm switch and VS ends 0.36 mV above RFIN (0.5 mV at
       ss_hot_rclow), not the 0.1 mV the schematic claimed.
     - minor
     - The claim now states 0.1 to 0.5 mV. The error moves M1's current by
       about 1%.
     - Rows at 0.5 ohm.
   * - V5
     - Power at tt with 0.5 ohm (20.7 mW), Rin at tt (34.7 and 33.1 ohm)
       and S21 at ff_cold missed the plan's budgets with 22 fingers.
     - minor
     - 21 fingers and a rebalanced sink: 20.6 mW, Rin 36.2 and 34.6 ohm,
       S21 13.3 dB at ff_cold (extracted).
     - Rows power_l2_dc and s21.
   * - V6
     - The coil model took a DC resistance above the coil's whole loss and
       put a negative resistance across it without a word.
     - minor
     - Such a value now divides by zero in the coil file, which stops the
       run, and the model bench fails on it.
     - tests/test_model_bench.py.
   * - R31
     - With every coil at 0.5 ohm M2 carried 15% more current at tt and the
       supply reached 21.1 mW: L4's DC drop lifts S2, which MR2, with its
       source on VSS, did not see. A replica drain held at D2's level
       starves MPC2.
     - blocker
     - MR2's source sits on SR, held at S2's sensed level (RSS and CSS) by
       a PMOS-input amplifier and the sink MNR; the replica's drain stays
       0.25 V below VDD. RD2A and RD2B at L = 11 put M2 near 2.0 mA at tt.
     - Rows with every coil at 0.5 ohm (s21, s11, stability, nf and
       wakeup_coils_dc at every corner, power_coils_dc and
       power_budget_coils_dc at tt: 19.85 mW), row
       replica_source_loop_margin (86.8 degrees at tt), and the replica
       fault patch tests/faults/m2_replica_one_finger.patch, rebased and
       caught by row power. Closed.
   * - R32
     - Three macro copies a deck on a 203-transistor extraction took CI
       past 163 core-minutes and the wake-up runs past signoff's
       30-minute time-out.
     - blocker
     - lna_core is simulated from the project's merged extraction
       (layout/extract.tcl, ``mult`` beside ``M``); one copy a deck, the
       wake-up and PD-pulse wake-up as separate benches with their
       settled gain from the run's last 100 ns; the function run a 200 ns
       ramp and a 1.3 us end.
     - Bench times in the design notes (at most 167 core-seconds a
       corner), the CI time in the README from a clean-clone run. Closed.
   * - R33
     - After a release VS floated up until MN's gate had slewed; at
       ff_cold with 0.5 ohm the supply current peaked at 4.4 times its
       settled value.
     - major
     - MCL clamps VS to RFIN while X is low, gated through the inverter
       MCI with the long pull-up MPCL; it lets go once X passes about
       0.45 V.
     - Rows wakeup_surge, wakeup_surge_l2_dc, wakeup_surge_coils_dc,
       wakeup_pulse_surge and wakeup_pulse_surge_l2_dc (at most 1.5, worst
       1.23 at ss_cold with 0.5 ohm), and rows wakeup, wakeup_l2_dc,
       wakeup_coils_dc and wakeup_pulse (worst 0.57 us at ss_hot). Closed.
   * - R34
     - The macro netlist holds the coils and five ports, so it cannot be
       the LVS source, and an extracted cgm_ref renumbers the devices
       that the reference's loop benches break.
     - major
     - To be built with the blocks' layout: a nine-port hohna_lna as the
       LVS source with a bench wrapper for the coils, and loop benches
       that select devices by gate and drain net.
     - Not built: macro_assembly and layout_cgm_ref in the pending list.
       Open.
   * - R35
     - Fixed-seed mismatch depends on W, L and count only, so placement
       does not reduce M1's sampled sigma, and more reference current
       breaks the power budget.
     - major
     - Contributors ranked one mismatch group at a time on 30 samples at
       ff_cold (diode-side units 8.3%, mirror 5.3%); the PMOS mirrors at
       L = 1 and twice the width took the sigma from 11% to 9.5%. Sixteen
       resistor-side units were tried and raised M1's current at ff_cold.
     - Row s11_mismatch_ff_cold (-9.82 dB, met); ``make record-mismatch``
       (doc/records/mismatch_record.txt: over 100 samples at ff_cold S11
       reaches -9.70 dB, all within -9 dB, 77% within -10.5 dB with 0.5
       ohm; NF at ss_hot 4.41 dB, all within 5 dB, 25% within 4.2 dB in
       the series form); s11_mismatch_budget and m1_current_sigma pending.
       The record runs on the macro with only lna_core drawn. Open.
   * - B1
     - With PD high and GS low the path was open and the amplifier off, so
       RFIN was unterminated and swung to 0.62 V under a 0 dBm blocker at
       ff_cold. M1 conducted on the troughs, D1 overshot to 2.31 V and M1's
       Vgd reached 2.31 V, and the supply drew 0.2 mA.
     - major
     - MS1 follows PDI, so it closes whenever the amplifier is off, and in
       isolation MSH terminates RFIN in about 20 ohm. MS2 stays open, so
       RFOUT is still isolated.
     - The isolation run of ``make record-blocker`` (blocker_isolation): peak
       Vgs and Vgd of every transistor at most 2.02 V under 0 dBm (MS1 at
       ff_cold), and the largest safe input +8.8 dBm there. Closed.
   * - B2
     - The bypass noise row read .noise, which gave 3.91 dB at ss_hot where
       the path's available gain at 85 C gives 4.27 dB (Bosma). A lone
       switch between 50 ohm ports reads 0.97 dB from .noise against a
       1.18 dB bound, so the kit's channel noise at zero drain bias is low.
     - major
     - The bypass post computes the noise figure from the available gain
       at the circuit temperature as well, and both figures are rows.
     - Rows bypass_nf and bypass_nf_passive at every corner; post tests of
       the passive figure at 290 and 580 K.
   * - B3
     - R25's coverage did not exist yet: no record ran the bypass for
       IIP3, compression, blocking or the peak gate voltages, while the
       margins of MS1's Vgd were 41 to 56 mV at ff under 0 dBm.
     - major
     - Bypass runs at every corner in the two-tone, compression and
       blocker records, the last reading the peak Vgs, Vgd and Vds of
       every transistor of the macro from the run's own netlist.
     - ``make record-twotone``, ``make record-compression`` and
       ``make record-blocker`` (doc/records). The stress run finds
       all 112 transistors of the macro itself. A blocker held for
       milliseconds pumps the follower's source, which RBLEED now holds
       (design notes). The two-tone part stays open with R25.
   * - B4
     - In bypass RFOUT had a DC path to VSS through MS2 and RSH, so a next
       stage that biases its input through 1 kohm was pulled from 0.9 V to
       55 mV, against RFOUT's promise of an on-chip DC block.
     - minor
     - A 10.8 pF MIM (CB, like Cout) between MS2 and RFOUT. The T pad was
       re-centred with it.
     - Rows bypass_s21, bypass_s22 and bypass_step with CB in place.
       Closed.
   * - R36
     - A 20 us ramp to 1.62 V with PD low left 7 of 30 samples at tt,
       -20 C, held low by a half-on kick.
     - major
     - DET compares copies of an MP1 finger and a core unit.
     - Rows startup_ramp_tt and startup_ramp_ff; ``make record-startup``.
