Series resistor for noise figure checks
V1 emf 0 dc 0 ac 1
Rsource emf in 50 noisy=0
Rseries in out 25
Rload out 0 1g
.temp 16.85
.control
noise v(out) V1 lin 11 1g 2g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_resistor.txt inoise_spectrum onoise_spectrum
.endc
.end
