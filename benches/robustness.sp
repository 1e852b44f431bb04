robustness: whole pixel through a frame of bad inputs or a mode change, then a frame it must get right
.include $ROOT/build/kit/buffers.spice
.include $ROOT/benches/bench_lib.spice
.include $ROOT/benches/array_edge.spice
.include $ROOT/pixel/pixel.spice
.option method=gear reltol=5e-4 abstol=1e-14

* scenario 1 all corners dark, 2 all at 1 uA, 3 NW at 1 uA beside three at 10 nA, then pattern 1;
* 4 pd requested in mid-frame and 5 rst_n pulsed in mid-frame, pattern 10 throughout
.param first_nw = {scenario == 1 ? 0 : scenario <= 3 ? 1u : 10n}
.param first_ne = {scenario == 1 ? 0 : scenario == 2 ? 1u : scenario == 3 ? 10n : 60n}
.param first_sw = {scenario == 1 ? 0 : scenario == 2 ? 1u : 10n}
.param first_se = {scenario == 1 ? 0 : scenario == 2 ? 1u : scenario == 3 ? 10n : 60n}
.param next_nw = {scenario <= 3 ? 200n : 10n}
.param next_ne = {scenario <= 3 ? 20n : 60n}
.param next_sw = {scenario <= 3 ? 200n : 10n}
.param next_se = {scenario <= 3 ? 20n : 60n}
.param first_expected = {scenario == 4 ? 1 : 0}

* pd_request falls at release and rises in the last frame; scenario 4 also holds it high from 16 us
* to 25 us, over the end of the first frame
.param pd_between = {scenario == 4 ? vdd : 0}
.param pd_last = {scenario == 5 ? 28.5u : 30u}
.param reset_pulse = {scenario == 5 ? 16u : 2}
.param read_first = {scenario == 5 ? 16.5u : scenario == 4 ? 24u : 23.5u}
.param read_next = {scenario == 5 ? 29.6u : scenario == 4 ? 38.6u : 36.6u}
.param stop_time = {read_next + 0.2u}

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
xref iref vdd 0 iref_sink

vrst rst_n 0 pwl(0 0 200n 0 201n {vdd} {reset_pulse} {vdd} {reset_pulse + 1n} 0 {reset_pulse + 50n} 0
+ {reset_pulse + 51n} {vdd})
vpdreq pd_request 0 pwl(0 {vdd} 10.007u {vdd} 10.017u 0 16u 0 16.01u {pd_between} 25.007u {pd_between}
+ 25.017u 0 {pd_last} 0 {pd_last + 10n} {vdd})
vfast fast 0 0
xedge rst_n pd_request fast edge sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost cmp_en
+ cpre count count_b frame_rst pd pd_b frame_done edge_latched vbuf 0 array_edge

* device under test, its own photocurrent taken equal to its NW corner
xdut photo line_nw line_ne line_sw line_se iref sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost
+ cmp_en cpre count count_b frame_rst pd pd_b edge vdd 0 pixel
xpd 0 photo bench_photodiode
iph photo 0 pwl(0 {first_nw} 23.1u {first_nw} 23.11u {next_nw})

xstubbias iref_stub stub_th vcas_stub vcasp_stub vreset_stub vbn_stub vbp_stub vdd 0 threshold_mirror
xrefstub iref_stub vdd 0 iref_sink

* corners, their currents changed in the reset step of the second frame
xnw far_nw1 far_nw2 far_nw3 line_nw photo_nw sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph=0
xne far_ne1 far_ne2 line_ne far_ne3 photo_ne sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph=0
xsw far_sw1 line_sw far_sw2 far_sw3 photo_sw sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph=0
xse line_se far_se1 far_se2 far_se3 photo_se sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph=0
ist_nw photo_nw 0 pwl(0 {first_nw} 23.1u {first_nw} 23.11u {next_nw})
ist_ne photo_ne 0 pwl(0 {first_ne} 23.1u {first_ne} 23.11u {next_ne})
ist_sw photo_sw 0 pwl(0 {first_sw} 23.1u {first_sw} 23.11u {next_sw})
ist_se photo_se 0 pwl(0 {first_se} 23.1u {first_se} 23.11u {next_se})

xl1 far_nw1 vcasp_stub vreset_stub vdd 0 load_stub
xl2 far_nw2 vcasp_stub vreset_stub vdd 0 load_stub
xl3 far_nw3 vcasp_stub vreset_stub vdd 0 load_stub
xl4 far_ne1 vcasp_stub vreset_stub vdd 0 load_stub
xl5 far_ne2 vcasp_stub vreset_stub vdd 0 load_stub
xl6 far_ne3 vcasp_stub vreset_stub vdd 0 load_stub
xl7 far_sw1 vcasp_stub vreset_stub vdd 0 load_stub
xl8 far_sw2 vcasp_stub vreset_stub vdd 0 load_stub
xl9 far_sw3 vcasp_stub vreset_stub vdd 0 load_stub
xl10 far_se1 vcasp_stub vreset_stub vdd 0 load_stub
xl11 far_se2 vcasp_stub vreset_stub vdd 0 load_stub
xl12 far_se3 vcasp_stub vreset_stub vdd 0 load_stub

vread_first read_first 0 {read_first}
vread_next read_next 0 {read_next}
vfirst_expected first_expected 0 {first_expected}

.tran 2n {stop_time} 0 10n
.control
set num_threads=1
save v(edge) v(edge_latched) v(frame_done) v(pd) v(xdut.x) v(photo_nw) v(photo_ne) v(photo_sw) v(photo_se)
+ v(read_first) v(read_next) v(first_expected)
run
meas tran supply_level avg v(pd) from=1u to=9u
meas tran t_first avg v(read_first) from=0 to=1u
meas tran t_next avg v(read_next) from=0 to=1u
meas tran want_first avg v(first_expected) from=0 to=1u
meas tran latched_first find v(edge_latched) at=t_first
meas tran latched_next find v(edge_latched) at=t_next
meas tran edge_first find v(edge) at=t_first
meas tran edge_next find v(edge) at=t_next
meas tran x_low min v(xdut.x) from=10.5u to=t_next
meas tran x_high max v(xdut.x) from=10.5u to=t_next
foreach corner photo_nw photo_ne photo_sw photo_se
  meas tran bottom min v($corner) from=10.5u to=t_next
  echo "lowest_v_$corner = $&bottom"
end
echo "supply = $&supply_level"
echo "edge_latched_v_1 = $&latched_first"
echo "edge_expected_1 = $&want_first"
echo "edge_latched_v_2 = $&latched_next"
echo "edge_expected_2 = 1"
echo "edge_at_first_read_v = $&edge_first"
echo "edge_at_next_read_v = $&edge_next"
echo "x_low_v = $&x_low"
echo "x_high_v = $&x_high"
rusage time
.endc
.end
