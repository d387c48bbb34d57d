# Two corners and the benches that hohna.datasheet reads, for its tests
include = "tests/cases/datasheet.limits.toml"

[library]
cells = ["lna", "lna_core", "bypass"]

[[bench]]
name = "sparam"
deck = "benches/sparam.sp"
post = "python3 -m hohna.post sparam"

[[bench]]
name = "bypass"
deck = "benches/bypass.sp"
post = "python3 -m hohna.post bypass"

[[bench]]
name = "noise_sweep"
deck = "benches/noise_sweep.sp"
post = "python3 -m hohna.post noise --file noise_sweep.txt"

[[bench]]
name = "wakeup"
deck = "benches/wakeup.sp"
post = "python3 -m hohna.post wakeup --pd 0 100e-9"

[[bench]]
name = "wakeup_pulse"
deck = "benches/wakeup_pulse.sp"
post = "python3 -m hohna.post wakeup --file wakeup_pulse.txt --pd 50e-9 150e-9"

[[bench]]
name = "blocker"
deck = "benches/blocker.sp"
post = "python3 -m hohna.post blocker"

[[bench]]
name = "blocker_bypass"
command = "python3 -m hohna.stress benches/blocker_bypass.sp --limit 2.1"
