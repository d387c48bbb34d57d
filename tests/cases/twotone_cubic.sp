Memoryless cubic between 50 ohm ports, two tones of -40 dBm at 1.575 and 1.580 GHz
* The input is matched, so v(in) is half the EMF, A = 3.162 mV per tone. With
* vout = a1 v + a3 v^3, a1 = 4 and a3 = -533.33, IIP3 = 4 a1 / (3 |a3|) / (2 Rs)
* = -10.000 dBm by extrapolation. The measured tone carries the compression
* a1 + 9/4 a3 A^2, which gives a gain of 12.015 dB and IIP3 of -10.013 dBm.
* Time step, tolerance and window are those of benches/twotone.sp.
.param ptone = -40
.param emf_amplitude = {sqrt(8 * 50 * 1e-3) * pow(10, ptone / 20)}
Vlow emf tone 0 sin(0 {emf_amplitude} 1.575g)
Vhigh tone 0 0 sin(0 {emf_amplitude} 1.580g)
Rs emf in 50
Rin in 0 50
Bcubic rfout 0 V = 4 * v(in) - 533.33 * v(in) * v(in) * v(in)
RL rfout 0 50
.options reltol=1e-4
.save v(rfout) v(emf)
.control
set wr_singlescale
set wr_vecnames
tran 10p 600n 190n 10p
wrdata twotone.txt v(rfout) v(emf)
.endc
.end
