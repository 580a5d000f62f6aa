Shunt capacitor between the ports, both sweeps
vs1 src 0 dc 0 ac 1
rs1 src p1 50
vs2 src2 0 dc 0 ac 0
rs2 src2 p2 50

* One pole at 1 / (2 pi 25 ohm 1 pF), 6.37 GHz
rw p1 p2 1e-6
c1 p2 0 1p

.control
set wr_singlescale
set wr_vecnames
ac dec 50 100meg 20g
wrdata shunt_fwd.dat v(p1) v(p2)
alter vs1 ac = 0
alter vs2 ac = 1
ac dec 50 100meg 20g
wrdata shunt_rev.dat v(p1) v(p2)
.endc
.end
