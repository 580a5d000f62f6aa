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
* The source resistor sits at 290 K for the noise figure, and the load is noiseless because it
* stands for the receiver that follows.
.subckt test_ports source p1 in out p2 supply
Rsource source p1 50 temp=16.85
Xblock p1 in dc_block
Xtee out p2 supply bias_tee
Rload p2 0 50 noisy=0
.ends test_ports
