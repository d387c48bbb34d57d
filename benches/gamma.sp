* M1's channel noise factor gamma from .noise, at 3.3 mA and Vds = 1.7 V
* A copy of M1 has its source held at RF ground by a bench capacitor, and the
* drain noise current is read across 1 ohm. A 1 kohm resistor gives 4 k T.
XM1 d g s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=140 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7 nrd=0.00207 nrs=0.00207
Vg g 0 dc 0.9 ac 1
Is s 0 3.3m
Cs s 0 1u
RL d dd 1 noisy=0
Vd dd 0 1.7

* thermometer
It t 0 dc 0 ac 1
Rt t 0 1k

.control
op
let gm = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let gmb = @m.xm1.msky130_fd_pr__nfet_01v8[gmbs]
set gm_value = $&gm
set gmb_value = $&gmb

noise v(d) Vg lin 1 1.575e9 1.575e9
setplot noise1
let drain_psd = onoise_spectrum ^ 2
set drain_value = $&drain_psd

noise v(t) It lin 1 1.575e9 1.575e9
setplot noise2
let four_kt = onoise_spectrum ^ 2 / 1000
let gamma_m1 = $drain_value / (four_kt * $gm_value)
let m1_gm_ms = 1e3 * $gm_value
let m1_gmb_ms = 1e3 * $gmb_value
echo "gamma_m1 = $&gamma_m1"
echo "m1_gm_ms = $&m1_gm_ms"
echo "m1_gmb_ms = $&m1_gmb_ms"
.endc
.end
