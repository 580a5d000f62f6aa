Noise of two matched pads and of a bare 50 ohm load behind a noiseless source
.options temp=16.85

* 6 dB pad into a noiseless load, so the noise figure equals its loss
vs1 src 0 dc 0 ac 1
rs1 src p1 50 noisy=0
r1 p1 0 150
r2 p1 p2 37.4
r3 p2 0 150
rl p2 0 50 noisy=0

* 10 dB pad, the same way
vs3 src3 0 dc 0 ac 1
rs3 src3 t1 50 noisy=0
rt1 t1 0 96.248
rt2 t1 t2 71.151
rt3 t2 0 96.248
rtl t2 0 50 noisy=0

* Bare noisy load, so the noise figure is 3.01 dB
vs2 src2 0 dc 0 ac 1
rs2 src2 q2 50 noisy=0
rq q2 0 50

.control
set wr_singlescale
set wr_vecnames
noise v(p2) vs1 lin 3 0.9g 1.1g
setplot noise1
wrdata noise_pad.dat inoise_spectrum
noise v(t2) vs3 lin 3 0.9g 1.1g
setplot noise3
wrdata noise_pad10.dat inoise_spectrum
noise v(q2) vs2 lin 1 1g 1g
setplot noise5
wrdata noise_load.dat inoise_spectrum
.endc
.end
