frames_2mhz: whole pixel at a 2 MHz step clock, patterns 2, 6, 8 and 10 in four frames after release
.include $ROOT/build/kit/buffers.spice
.include $ROOT/benches/bench_lib.spice
.include $ROOT/benches/array_edge.spice
.include $ROOT/pixel/pixel.spice
* at reltol 1e-3 one Newton step flipped the pass counter's flag latch with every input still (ff_hot, pattern 8)
.option method=gear reltol=5e-4 abstol=1e-14

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
xref iref vdd 0 iref_sink

* 10 us of power-down, release, one frame, power-down again after frame_done
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vpdreq pd_request 0 pwl(0 {vdd} 10.007u {vdd} 10.017u 0 30.007u 0 30.017u {vdd})
vfast fast 0 {vdd}
xedge rst_n pd_request fast edge sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost cmp_en
+ cpre count count_b frame_rst pd pd_b frame_done edge_latched vbuf 0 array_edge

* corner currents of patterns 2, 6, 8 and 10, changed in the reset step of each 6.525 us frame

* device under test, its own photocurrent taken equal to its NW corner
xdut photo line_nw line_ne line_sw line_se iref sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost
+ cmp_en cpre count count_b frame_rst pd pd_b edge vdd 0 pixel
xpd 0 photo bench_photodiode
iph photo 0 10n

* neighbour biases come from their own pixels; here one more bias block stands in for them
xstubbias iref_stub stub_th vcas_stub vcasp_stub vreset_stub vbn_stub vbp_stub vdd 0 threshold_mirror
xrefstub iref_stub vdd 0 iref_sink

* the four corners; each line that does not face the pixel under test ends in a load stub
xnw far_nw1 far_nw2 far_nw3 line_nw photo_nw sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph=0
xne far_ne1 far_ne2 line_ne far_ne3 photo_ne sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph=0
xsw far_sw1 line_sw far_sw2 far_sw3 photo_sw sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph=0
xse line_se far_se1 far_se2 far_se3 photo_se sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph=0
* corner currents of patterns 2, 6, 8 and 10, changed in the reset step of each 6.525 us frame
ist_nw photo_nw 0 pwl(0 10n 16.85u 10n 16.8501u 10n 23.375u 10n 23.37501u 10n 29.9u 10n 29.901u 10n)
ist_ne photo_ne 0 pwl(0 10n 16.85u 10n 16.8501u 10n 23.375u 10n 23.37501u 10n 29.9u 10n 29.901u 60n)
ist_sw photo_sw 0 pwl(0 50n 16.85u 50n 16.8501u 10n 23.375u 10n 23.37501u 10n 29.9u 10n 29.901u 10n)
ist_se photo_se 0 pwl(0 50n 16.85u 50n 16.8501u 10n 23.375u 10n 23.37501u 50n 29.9u 50n 29.901u 60n)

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

* the step limit of 10 ns (ngspice otherwise takes the 2 ns print step) moves a held current by under 0.1 nA
.tran 2n 36.8u 0 10n
.control
set num_threads=1
save v(edge) v(edge_latched) v(frame_done) v(pd) v(photo_nw) v(photo_ne) v(photo_sw) v(photo_se)
run
meas tran supply_level avg v(pd) from=1u to=9u
echo "supply = $&supply_level"
let frame = 1
foreach want 1 0 0 1
  meas tran t_done when v(frame_done)=0.9 rise=$&frame
  let t_read = t_done + 0.1u
  meas tran latched find v(edge_latched) at=t_read
  echo "frame_done_us_$&frame = $&t_done"
  echo "edge_latched_v_$&frame = $&latched"
  echo "edge_expected_$&frame = $want"
  let frame = frame + 1
end
rusage time
.endc
.end
