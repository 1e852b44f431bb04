memory_error: stored current of the memory after a 450 ns sample
.include $ROOT/build/kit/buffers.spice
.include $ROOT/benches/bench_lib.spice
.option method=gear reltol=1e-4 abstol=1e-14

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vmem vdd vddp_mem 0
xref iref vdd 0 iref_sink

* control lines through array-edge buffers
vmreset mreset_in 0 pulse(0 {vdd} 1n 0.2n 0.2n 49.6n 1u)
vsamp1 samp1_in 0 pulse(0 {vdd} 1n 0.2n 0.2n 199.6n 1u)
vsamp2 samp2_in 0 pulse(0 {vdd} 1n 0.2n 0.2n 449.6n 1u)
vboost boost_in 0 pulse(0 {vdd} 226n 0.2n 0.2n 774.6n 1u)
vhigh high_in 0 {vdd}
vlow low_in 0 0
xd1 mreset_in mreset vbuf 0 line_driver
xd2 samp1_in samp1 vbuf 0 line_driver
xd3 samp2_in samp2 vbuf 0 line_driver
xd4 boost_in boost vbuf 0 line_driver
xd5 high_in sel1 vbuf 0 line_driver
xd6 low_in sel1_b vbuf 0 line_driver
xd7 high_in sel0 vbuf 0 line_driver
xd8 low_in sel0_b vbuf 0 line_driver
xd9 low_in thr_en vbuf 0 line_driver
xd10 low_in cmp_en vbuf 0 line_driver
xd11 low_in cpre vbuf 0 line_driver

* device under test: memory with the blocks that share its X
xmem x x mreset samp1 samp2 boost vcasp vreset vddp_mem 0 memory
xbias iref x thr_en vcas vcasp vreset vbn vbp vdd 0 threshold_mirror
xcmp x cmp_en cpre e vbn vbp vdd 0 comparator
xsu photo line_nw line_ne line_sw line_se x sel1 sel1_b sel0 sel0_b vcas vdd 0 switch_unit
xpd 0 photo sky130_fd_pr__photodiode area=400e-12 perim=80e-6
iph photo 0 {iin}
ce e 0 3f
vinput input_level 0 {iin}

* sel 11 reads the NW neighbour, whose own current leaves on its se line
xnw far_nw far_ne far_sw line_nw photo_nw sel1 sel1_b sel0 sel0_b vcas vcasp vreset vdd 0 neighbour_stub iph={iin}
xsink line_se vcasp vreset vdd 0 load_stub

* diagonal wires (estimates: 57 um of metal2 each)
cw1 line_nw 0 5f
cw2 line_ne 0 5f
cw3 line_sw 0 5f
cw4 line_se 0 5f
cw5 far_nw 0 5f
cw6 far_ne 0 5f
cw7 far_sw 0 5f

.tran 0.5n 3u
.control
set num_threads=1
save i(vmem) v(x) v(photo_nw) v(input_level)
run
let imem = i(vmem)
meas tran i_samp1 avg imem from=2196n to=2200n
meas tran i_boost avg imem from=2245n to=2250n
meas tran i_450 avg imem from=2446n to=2450n
meas tran i_stored avg imem from=2460n to=2490n
meas tran vx_reset find v(x) at=2052n
meas tran vphoto_dc avg v(photo_nw) from=1900n to=2000n
meas tran vphoto_max max v(photo_nw) from=2000n to=2500n
meas tran vphoto_min min v(photo_nw) from=2000n to=2500n
let excursion = max(abs(vphoto_max - vphoto_dc), abs(vphoto_min - vphoto_dc))
meas tran iin_value avg v(input_level) from=0 to=10n
echo "iin = $&iin_value"
echo "stored_at_samp1 = $&i_samp1"
echo "stored_after_boost = $&i_boost"
echo "stored_at_450ns = $&i_450"
echo "stored = $&i_stored"
echo "vx_after_reset = $&vx_reset"
echo "photo_excursion_v = $&excursion"
rusage time
.endc
.end
