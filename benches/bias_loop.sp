* Hohna replica loop of M2: loop gain and phase margin, with and without the fast charge
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

* The loop gain comes from two impedances at the replica gate: as built, and with the replica's
* drain held at AC ground by a bench capacitor, which opens the loop (T = Zopen / Zclosed - 1).
* Grounding the drain also takes MPC's source degeneration away, so the low-frequency loop gain
* reads a little high, while the crossover, where the gate capacitance rules, is unaffected.
* The second half of the runs forces FCH high, which puts CG2 on the loop node as during a
* wake-up where MSW2 conducts. At ss it hardly does, and the two halves agree.
Vsup vsup 0 {vdd}
Vpd pdin 0 {vdd}
Rs rfin 0 50
RL rfout 0 50
xfix rfin rfout pdin vsup vsup hohna_fixture

Iinj2 0 xfix.xdut.xcore.vr2 dc 0 ac 1
Copen2 xfix.xdut.xcore.rd2 xfix.vdd 1
Rforce xfix.xdut.fch fchset 1e12
Vforce fchset 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
op
foreach fch 0 1
  if $fch = 1
    alter rforce r = 100
  end
  foreach open 0 1
    let copen = 1e-18 + $open
    alter copen2 c = $&copen
    ac dec 20 10k 10g
    let z = v(xfix.xdut.xcore.vr2)
    wrdata loop2_open{$open}_fch{$fch}.txt z
  end
end
.endc
.end
