Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan, and a second review of the plan followed. Each row
below is a failing case that they showed, the fix taken into the design, and
the test or run that covers it. "Open" rows are also in the pending list of
the sign-off configuration.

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
       1.1 pF MIM trim. The corners with cap high or low give S21 of 15.5
       to 18.7 dB, but the cap corner has not been run on its own yet.
     - Rows s21 and function at every corner (met on the schematic, least
       S21 at ss_hot). The recorded run at both cap corners before the core
       is drawn comes with the corner work.
   * - R2
     - 1 nH of supply bond wire with 30 pF of decoupling resonates at
       919 MHz and closes a loop from the follower back into D2.
     - blocker
     - vdd_decap holds 435 pF, 150 pF direct and 285 pF behind 3 ohm of
       res_high_po. Every bench feeds VDD through 1 nH and 0.3 ohm.
     - Row stability, and doc/records/bondwire_sweep.txt
       (``make sweep-bondwire``, 0.5 to 2 nH, K and S21 at every corner).
       The model part of the fix comes with the model.
   * - R3
     - The seed paper's transfer stops at D2, so a model built from it
       misses S21 by several dB and leaves out the follower.
     - blocker
     - The model will give S21 from a 50 ohm EMF by nodal analysis of the
       whole signal path and the supply network.
     - Row model_gain. Open: the model is not built yet.
   * - R4
     - The noise budget left out the D2 load term, and NF reaches 4.5 to
       4.8 dB at ss_hot before extraction.
     - major
     - M2 runs at 2.6 mA, which lowered its own noise share, and the noise
       bench writes every device's contribution beside the figure.
     - Rows nf and nf_typical (met on the schematic, 4.96 dB at ss_hot), and
       doc/records/noise_record.txt (``make record-noise``) with M1's gamma
       and the split of F - 1 at every corner.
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
     - The planted fault draws the replica at a third of its width.
     - The [[fault]] entry. Open: the planted faults are not built yet.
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
     - The replica has a res_high_po of 28 times L2's resistance in its
       source.
     - The sparam bench prints m1_id_ma and m1_vs_mv at every corner.
   * - R10
     - A 0 dBm phone blocker at 1.75 GHz can take Vds of M1 and M2 near 3 V
       at ff_cold.
     - minor
     - A recorded blocker transient that reports peak Vds and Vgd.
     - Open: the blocker run comes with the corner work.
   * - R11
     - Raising the interstage current gain for noise lowers IIP3.
     - minor
     - The gain split is one budget line shared by noise and IIP3.
     - Rows iip3 and iip3_stretch. Open: the model is not built yet.
   * - R12
     - Every bench grounded VSS ideally. 0.3 nH from chip VSS to board
       ground carries the output current, and CG1 ties M1's gate to chip
       VSS, so the bounce adds to M1's Vgs. On this design K fell to 1.01 at
       tt and to 0.64 at ff_cold with 0.3 nH.
     - major
     - Every bench has a stated VSS inductance of 0.15 nH with ports
       referred to board ground, and ``make sweep-ground`` records S21, S11
       and K from 0.05 to 0.3 nH.
     - Row stability and doc/records/ground_sweep.txt. Open: K is below 1
       at ff_cold with 0.15 nH, and above 1 there only at 0.1 nH or less.
   * - R13
     - Cubic terms fitted to DC sweeps miss the follower's main distortion,
       where the load current must come out of the sink's bias current, so
       the iip3 row could pass falsely.
     - major
     - The model's follower cubic is to be fitted with 50 ohm returned to
       the quiescent output voltage, and the model's IIP3 checked against
       transistor two-tone runs at tt and ss_cold within a stated error.
     - Rows iip3 and model_gain. Open: the model is not built yet.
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
     - Row wakeup (met on the schematic at every corner).
