frames: whole pixel on transistors, one frame after power-down release, sequencer in the loop
.include $ROOT/build/kit/buffers.spice
.include $ROOT/benches/bench_lib.spice
.include $ROOT/benches/array_edge.spice
.include $ROOT/pixel/pixel.spice
.include $ROOT/benches/patterns.spice
.param pattern_number = {pattern}
* at reltol 1e-3 one Newton step flipped the pass counter's flag latch with every input still (ff_hot, pattern 8)
.option method=gear reltol=5e-4 abstol=1e-14

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
xref iref vdd 0 iref_sink

* 10 us of power-down, release, one frame, power-down again after frame_done
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vpdreq pd_request 0 pwl(0 {vdd} 10.007u {vdd} 10.017u 0 15.007u 0 15.017u {vdd})
vfast fast 0 0
xedge rst_n pd_request fast edge sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost cmp_en
+ cpre count count_b frame_rst pd pd_b frame_done edge_latched vbuf 0 array_edge

* device under test, its own photocurrent taken equal to its NW corner
xdut photo line_nw line_ne line_sw line_se iref sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost
+ cmp_en cpre count count_b frame_rst pd pd_b edge vdd 0 pixel
xpd 0 photo bench_photodiode
iph photo 0 {inw}

* neighbour biases come from their own pixels; here one more bias block stands in for them
xstubbias iref_stub stub_th vcas_stub vcasp_stub vreset_stub vbn_stub vbp_stub vdd 0 threshold_mirror
xrefstub iref_stub vdd 0 iref_sink

* the four corners; each line that does not face the pixel under test ends in a load stub
xnw far_nw1 far_nw2 far_nw3 line_nw photo_nw sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph={inw}
xne far_ne1 far_ne2 line_ne far_ne3 photo_ne sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph={ine}
xsw far_sw1 line_sw far_sw2 far_sw3 photo_sw sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph={isw}
xse line_se far_se1 far_se2 far_se3 photo_se sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph={ise}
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
vexpected expected 0 {edge_expected}
vlevel_nw level_nw 0 {inw}
vlevel_ne level_ne 0 {ine}
vlevel_sw level_sw 0 {isw}
vlevel_se level_se 0 {ise}

* replica of the storage pfet outside the pixel: its gate, source and drain follow the pixel's nodes,
* so the current in vreplica is the held current, on the schematic and on the drawn pixel alike
ereplica_g replica_g 0 xdut.xmemory.g 0 1
ereplica_s replica_s 0 xdut.vddp 0 1
ereplica_d replica_d 0 xdut.xmemory.d1 0 1
vreplica replica_s replica_source 0
xreplica replica_d replica_g replica_source replica_source sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the step limit of 10 ns (ngspice otherwise takes the 2 ns print step) moves a held current by under 0.1 nA
.tran 2n 24u 0 10n
.control
set num_threads=1
save v(edge) v(edge_latched) v(frame_done) v(pd) v(expected) v(photo_nw) v(photo_ne) v(photo_sw) v(photo_se)
+ v(xdut.x) v(samp2) v(level_nw) v(level_ne) v(level_sw) v(level_se)
+ i(vreplica)
run
meas tran t_done when v(frame_done)=0.9 rise=1
meas tran t_pd when v(pd)=0.9 rise=2
let t11 = t_done - 1.02u
let t12 = t_done - 0.02u
meas tran edge_step11 find v(edge) at=t11
meas tran edge_step12 find v(edge) at=t12
meas tran latched find v(edge_latched) at=23.95u
meas tran edge_after_pd find v(edge) at=23.95u
meas tran want avg v(expected) from=0 to=1u
meas tran supply_level avg v(pd) from=1u to=9u

* corner currents of the pattern
foreach corner nw ne sw se
  meas tran level avg v(level_$corner) from=0 to=1u
  let level_na = level*1e9
  echo "corner_na_$corner = $&level_na"
end

* held current after samp2 opens, and x over the compare window, every step
let stored = i(vreplica)
foreach step 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran t_open when v(samp2)=0.9 fall=$step
  let held_from = t_open + 5n
  let held_to = t_open + 20n
  meas tran held avg stored from=held_from to=held_to
  let compare_from = t_open + 75n
  let compare_to = t_open + 475n
  meas tran x_low min v(xdut.x) from=compare_from to=compare_to
  meas tran x_high max v(xdut.x) from=compare_from to=compare_to
  let held_na = held*1e9
  echo "stored_na_$step = $&held_na"
  echo "x_low_v_$step = $&x_low"
  echo "x_high_v_$step = $&x_high"
end

* each photodiode over the twelve steps
foreach corner photo_nw photo_ne photo_sw photo_se
  meas tran dc_level find v($corner) at=11u
  meas tran top max v($corner) from=11u to=t12
  meas tran bottom min v($corner) from=11u to=t12
  let swing = max(abs(top - dc_level), abs(bottom - dc_level))
  echo "excursion_$corner = $&swing"
  echo "lowest_v_$corner = $&bottom"
end
echo "frame_done_us = $&t_done"
echo "edge_after_step11_v = $&edge_step11"
echo "edge_after_step12_v = $&edge_step12"
echo "edge_after_pd_v = $&edge_after_pd"
echo "supply = $&supply_level"
echo "edge_latched_v_1 = $&latched"
echo "edge_expected_1 = $&want"
rusage time
.endc
.end
