6 dB pi pad of standard resistors, both sweeps and a 1 GHz tone
vs1 src 0 dc 0 ac 1 sin(0 1 1g)
rs1 src p1 50
vs2 src2 0 dc 0 ac 0
rs2 src2 p2 50

* An exact pad takes 37.5 ohm, whose S11 of zero has no level in dB. The standard 37.4 ohm leaves S11 near -67 dB.
r1 p1 0 150
r2 p1 p2 37.4
r3 p2 0 150

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100meg 20g
wrdata pad_fwd.dat v(p1) v(p2)
alter vs1 ac = 0
alter vs2 ac = 1
ac dec 20 100meg 20g
wrdata pad_rev.dat v(p1) v(p2)
tran 20p 6n
wrdata pad_tone.dat v(src) v(p2)
.endc
.end
