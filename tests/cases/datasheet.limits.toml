kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "s21"
figure = "sparam.s21_db"
min = 11

[[spec]]
name = "s11"
figure = "sparam.s11_db"
max = -9

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 5

[[spec]]
name = "nf_typical"
figure = "noise.nf_db"
max = 3.5

[[spec]]
name = "wakeup"
figure = "wakeup.t_wake_us"
max = 1

[[spec]]
name = "bypass_s21"
figure = "bypass.s21_db"
min = -6
max = -1

[[spec]]
name = "bypass_s11"
figure = "bypass.s11_db"
max = -10
