Asymmetric resistive L section, both sweeps
vs1 src 0 dc 0 ac 1
rs1 src p1 50
vs2 src2 0 dc 0 ac 0
rs2 src2 p2 50

* Port 1 sees 30 + 100 || 50 ohm, port 2 sees 100 || 80 ohm
r1 p1 p2 30
r2 p2 0 100

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100meg 20g
wrdata lpad_fwd.dat v(p1) v(p2)
alter vs1 ac = 0
alter vs2 ac = 1
ac dec 20 100meg 20g
wrdata lpad_rev.dat v(p1) v(p2)
.endc
.end
