# Two corners and the benches that hohna.datasheet reads, for its tests
include = "tests/cases/datasheet.limits.toml"

[[bench]]
name = "sparam"
deck = "benches/sparam.sp"
post = "python3 -m hohna.post sparam"

[[bench]]
name = "noise_sweep"
deck = "benches/noise_sweep.sp"
post = "python3 -m hohna.post noise --file noise_sweep.txt"

[[bench]]
name = "wakeup"
deck = "benches/wakeup.sp"
post = "python3 -m hohna.post wakeup --reference wake_ref.txt --run wake_settled.txt 0.1e-6 --run wake_pulse.txt 0.15e-6"
