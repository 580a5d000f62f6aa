Reeline cell Y-parameters at the amplifier's bias
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/gate_resistance.spice
.include $ROOT/netlist/poly_resistor.spice
.include $ROOT/netlist/reeline_peaking.spice

* The runner writes the cells' wiring from the top netlist's own lines, and the drain line's DC
* resistance at the corner from the passives bench.
.include cells_wiring.spice
.include drain_line.spice

Vsupply vdd 0 {vdd}

* cells, peaking and VGB load as in the top, replica loop closed
Xamplifier g1 d1 g2 d2 g3 d3 g4 d4 vgb vgb_load vdd 0 xr xr reeline_cells

* current probe of the bias at VGB, beside its load
Vvgb_load vgb vgb_load 0
Ivgb 0 vgb dc 0 ac 0

* gate and drain ports, AC ground unless driven
* Y-parameters need each port held, so the ports are ideal sources here. The model puts the
* 50 ohm ends, the lines and the terminations back around the measured cells.
Vg1 g1 0 dc 0.9 ac 0
Vg2 g2 0 dc 0.9 ac 0
Vg3 g3 0 dc 0.9 ac 0
Vg4 g4 0 dc 0.9 ac 0
Vd1 d1 0 dc {vdd} ac 0
Vd2 d2 0 dc {vdd} ac 0
Vd3 d3 0 dc {vdd} ac 0
Vd4 d4 0 dc {vdd} ac 0

.control
set wr_singlescale
set wr_vecnames
save vdd vgb xamplifier.vcas g1 g2 g3 g4 d1 d2 d3 d4 i(vg1) i(vg2) i(vg3) i(vg4) i(vd1) i(vd2) i(vd3) i(vd4) i(vvgb_load)

* Set each drain from the DC drop of the drain line
* drain_rkj is the drop at dk per ampere that cell j draws, through the drain line from OUT, which
* the bias tee holds at VDD. The gates follow VGB, because the gate line carries no DC current.
op
set passes = 0
while 1
  let cell1 = -i(vd1)
  let cell2 = -i(vd2)
  let cell3 = -i(vd3)
  let cell4 = -i(vd4)
  let drain1 = v(vdd) - drain_r11 * cell1 - drain_r12 * cell2 - drain_r13 * cell3 - drain_r14 * cell4
  let drain2 = v(vdd) - drain_r21 * cell1 - drain_r22 * cell2 - drain_r23 * cell3 - drain_r24 * cell4
  let drain3 = v(vdd) - drain_r31 * cell1 - drain_r32 * cell2 - drain_r33 * cell3 - drain_r34 * cell4
  let drain4 = v(vdd) - drain_r41 * cell1 - drain_r42 * cell2 - drain_r43 * cell3 - drain_r44 * cell4
  let gate = v(vgb)

  * Find the largest move of any port
  let moved = abs(gate - v(g1))
  if abs(drain1 - v(d1)) > moved
    let moved = abs(drain1 - v(d1))
  end
  if abs(drain2 - v(d2)) > moved
    let moved = abs(drain2 - v(d2))
  end
  if abs(drain3 - v(d3)) > moved
    let moved = abs(drain3 - v(d3))
  end
  if abs(drain4 - v(d4)) > moved
    let moved = abs(drain4 - v(d4))
  end
  let count = $passes + 1
  set passes = "$&count"
  if moved < 1e-3
    break
  end
  if count > 20
    break
  end

  alter vd1 dc = drain1
  alter vd2 dc = drain2
  alter vd3 dc = drain3
  alter vd4 dc = drain4
  alter vg1 dc = gate
  alter vg2 dc = gate
  alter vg3 dc = gate
  alter vg4 dc = gate
  op
end

* Record the bias
let cell1_ma = -1000 * i(vd1)
let cell2_ma = -1000 * i(vd2)
let cell3_ma = -1000 * i(vd3)
let cell4_ma = -1000 * i(vd4)
let drain1_v = v(d1)
let drain2_v = v(d2)
let drain3_v = v(d3)
let drain4_v = v(d4)
let vgb_v = v(vgb)
let vcas_v = v(xamplifier.vcas)
let moved_mv = 1000 * moved
let passes = count
print passes moved_mv drain1_v drain2_v drain3_v drain4_v cell1_ma cell2_ma cell3_ma cell4_ma vgb_v vcas_v
wrdata cells_bias.dat drain1_v drain2_v drain3_v drain4_v cell1_ma cell2_ma cell3_ma cell4_ma vgb_v vcas_v passes moved_mv

* Sweep each cell's two-port, gate driven and then drain driven
foreach cell 1 2 3 4
  alter vg$cell acmag = 1
  ac dec 100 100meg 20g
  wrdata cell{$cell}_gate.dat i(vg$cell) i(vd$cell)
  alter vg$cell acmag = 0
  alter vd$cell acmag = 1
  ac dec 100 100meg 20g
  wrdata cell{$cell}_drain.dat i(vg$cell) i(vd$cell)
  alter vd$cell acmag = 0
end

* Drive the bias at VGB beside its load
alter ivgb acmag = 1
ac dec 100 100meg 20g
wrdata vgb_feed.dat v(vgb) i(vvgb_load)
.endc
.end
