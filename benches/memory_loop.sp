memory_loop: loop gain of the memory sampling loop in its first step
.include $ROOT/build/kit/buffers.spice
.include $ROOT/benches/bench_lib.spice
.option method=gear reltol=1e-4 abstol=1e-14

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vmem vdd vddp_mem 0
xref iref vdd 0 iref_sink

* both sampling switches on, reset off: the first-step diode loop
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
xd9 low_in cmp_en vbuf 0 line_driver
xd10 high_in cpre vbuf 0 line_driver

* device under test: memory with the blocks that share its X
xmem x xs mreset samp1 samp2 boost vcasp vreset vddp_mem vdd 0 memory
xbias iref in vcas vcasp vreset vbn vbp vdd 0 threshold_mirror
xcmp x in cmp_en cpre e clamp clamp vbp vdd 0 comparator
xsu photo line_nw line_ne line_sw line_se x sel1 sel1_b sel0 sel0_b vcas vdd 0 switch_unit
xpd 0 photo bench_photodiode
iph photo 0 {iin}
ce e 0 3f

* sel 11 reads the NW neighbour, whose own current leaves on its se line
xnw far_nw far_ne far_sw line_nw photo_nw sel1 sel1_b sel0 sel0_b vcas vcasp vreset vdd 0 neighbour_stub iph={iin}
xsink line_se vcasp vreset vdd 0 load_stub

* the DUT's half of each diagonal line; the stub carries the other half
cw1 line_nw 0 2.5f
cw2 line_ne 0 2.5f
cw3 line_sw 0 2.5f
cw4 line_se 0 2.5f

* loop broken between the cascode drain (x) and the sampling switch input (xs), Middlebrook's
* two injections
vz xs x dc 0 ac 1
iz 0 xs dc 0 ac 0

.control
set num_threads=1
op
ac dec 40 1k 10g
let tv = -v(x)/v(xs)
alter vz ac=0
alter iz ac=1
ac dec 40 1k 10g
let ti = i(vz)/(1 - i(vz))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_mag=1 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let dc_gain = loop_mag[0]
let phase_margin = 180 + phase_at_unity
echo "loop_dc_gain = $&dc_gain"
echo "unity_gain_hz = $&unity_hz"
echo "phase_margin_deg = $&phase_margin"
rusage time
.endc
.end
