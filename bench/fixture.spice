* Bench fixture

* Input DC block, off chip
.subckt dc_block port chip
C1 port chip 1n
.ends dc_block

* Output bias tee, off chip
.subckt bias_tee chip port supply
L1 supply chip 10u
C1 chip port 1n
.ends bias_tee

* 50 ohm source and load around the amplifier
* Both are noiseless. ngspice reads a source resistor given temp=16.85 at 317 K, so the noise
* measurement adds the 290 K source's own noise instead, and the load stands for the receiver
* that follows.
.subckt test_ports source p1 in out p2 supply
Rsource source p1 50 noisy=0
Xblock p1 in dc_block
Xtee out p2 supply bias_tee
Rload p2 0 50 noisy=0
.ends test_ports
