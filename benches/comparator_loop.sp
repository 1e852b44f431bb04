comparator_loop: loop gain of the comparator's clamp loop, clamped at the input current
.include $ROOT/build/kit/buffers.spice
.include $ROOT/benches/bench_lib.spice
.option method=gear reltol=1e-4 abstol=1e-14

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* the comparator with every block on x, held in its compare phase (preset released, input switch
* closed, threshold leg on its input); the memory holds no current (its gate side on vdd) and adds its load
.subckt clamp_fixture o1 fg vdd vbuf drawn=1p pushed=1p
xref iref vdd 0 iref_sink
vhigh high_in 0 {vdd}
vlow low_in 0 0
xd1 low_in mreset vbuf 0 line_driver
xd2 high_in samp1 vbuf 0 line_driver
xd3 high_in samp2 vbuf 0 line_driver
xd4 low_in boost vbuf 0 line_driver
xd5 high_in sel1 vbuf 0 line_driver
xd6 low_in sel1_b vbuf 0 line_driver
xd7 high_in sel0 vbuf 0 line_driver
xd8 low_in sel0_b vbuf 0 line_driver
xd9 high_in cmp_en vbuf 0 line_driver
xd10 low_in cpre vbuf 0 line_driver
xbias iref in vcas vcasp vreset vbn vbp vdd 0 threshold_mirror
xmem x hold mreset samp1 samp2 boost vcasp vreset vdd vdd 0 memory
vhold hold 0 {vdd}
xsu photo line_nw line_ne line_sw line_se x sel1 sel1_b sel0 sel0_b vcas vdd 0 switch_unit
xpd 0 photo bench_photodiode
iph photo 0 10n
xnw far_nw far_ne far_sw line_nw photo_nw sel1 sel1_b sel0 sel0_b vcas vcasp vreset vdd 0 neighbour_stub iph=10n
xsink line_se vcasp vreset vdd 0 load_stub
cw1 line_nw 0 2.5f
cw2 line_ne 0 2.5f
cw3 line_sw 0 2.5f
cw4 line_se 0 2.5f
xcmp x in cmp_en cpre e o1 fg vbp vdd 0 comparator
ce e 0 3f
* test current through kit mirrors, so that x cannot be forced past a rail: with the neighbour's
* 10 nA and the 20 nA threshold leg the clamp sources drawn - 10 nA, or sinks pushed + 10 nA
idraw vdd draw_diode {drawn}
xdraw1 draw_diode draw_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdraw2 x draw_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipush push_diode 0 {pushed}
xpush1 push_diode push_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpush2 x push_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* sourcing side (net current drawn from x) and sinking side (pushed into x); each loop opened
* between the first stage (o1) and the clamp gate (fg), Middlebrook's two injections
xsource o1_source fg_source vdd vbuf clamp_fixture drawn={iin + 10n}
xsinking o1_sink fg_sink vdd vbuf clamp_fixture pushed={max(iin - 10n, 1p)}
vz_source fg_source o1_source dc 0 ac 1
iz_source 0 fg_source dc 0 ac 0
vz_sink fg_sink o1_sink dc 0 ac 1
iz_sink 0 fg_sink dc 0 ac 0

.control
set num_threads=1
op
let x_source = v(xsource.x)
let x_sink = v(xsinking.x)
let gate_source = v(o1_source)
let gate_sink = v(o1_sink)
echo "x_v_source = $&x_source"
echo "x_v_sink = $&x_sink"
echo "clamp_gate_v_source = $&gate_source"
echo "clamp_gate_v_sink = $&gate_sink"
ac dec 40 1k 10g
let tv_source = -v(o1_source)/v(fg_source)
let tv_sink = -v(o1_sink)/v(fg_sink)
alter vz_source ac = 0
alter iz_source ac = 1
alter vz_sink ac = 0
alter iz_sink ac = 1
ac dec 40 1k 10g
foreach side source sink
  let ti = i(vz_$side)/(1 - i(vz_$side))
  let loop = (ac1.tv_$side*ti - 1)/(ac1.tv_$side + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac unity_hz when loop_mag=1 fall=1
  meas ac phase_at_unity find loop_phase at=unity_hz
  let dc_gain = loop_mag[0]
  let margin = 180 + phase_at_unity
  echo "loop_dc_gain_$side = $&dc_gain"
  echo "unity_gain_hz_$side = $&unity_hz"
  echo "phase_margin_deg_$side = $&margin"
end
rusage time
.endc
.end
