powerdown: supply current of the pixel and its line-buffer share after 10 us of power-down
.include $ROOT/build/kit/buffers.spice
.include $ROOT/benches/bench_lib.spice
.include $ROOT/benches/array_edge.spice
.include $ROOT/pixel/pixel.spice
.option method=gear reltol=1e-4 abstol=1e-14

vdd vdd 0 {vdd}
vdut vdd vdd_dut 0
vbuf vbuf 0 {vdd}
xref iref vdd 0 iref_sink

* 10 us of power-down, release, one frame, power-down again after frame_done
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vpdreq pd_request 0 {vdd}
vfast fast 0 0
xedge rst_n pd_request fast edge sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost cmp_en
+ cpre count count_b frame_rst pd pd_b frame_done edge_latched vbuf 0 array_edge

* device under test, its own photocurrent taken equal to its NW corner
xdut photo line_nw line_ne line_sw line_se iref sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost
+ cmp_en cpre count count_b frame_rst pd pd_b edge vdd_dut 0 pixel
xpd 0 photo bench_photodiode
iph photo 0 100n

* neighbour biases come from their own pixels; here one more bias block stands in for them
xstubbias iref_stub stub_th vcas_stub vcasp_stub vreset_stub vbn_stub vbp_stub vdd 0 threshold_mirror
xrefstub iref_stub vdd 0 iref_sink

* the four corners; each line that does not face the pixel under test ends in a load stub
xnw far_nw1 far_nw2 far_nw3 line_nw photo_nw sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph=100n
xne far_ne1 far_ne2 line_ne far_ne3 photo_ne sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph=100n
xsw far_sw1 line_sw far_sw2 far_sw3 photo_sw sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph=100n
xse line_se far_se1 far_se2 far_se3 photo_se sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph=100n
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

.tran 5n 10u 0 10n
.control
set num_threads=1
save i(vdut) i(vbuf)
run
meas tran pixel_a avg i(vdut) from=9u to=10u
meas tran buffers_a avg i(vbuf) from=9u to=10u
* vdut reads the pixel's draw as positive, vbuf the buffers' as negative
let pixel_na = pixel_a*1e9
let share_na = -buffers_a*1e9/16
let idd = pixel_na + share_na
echo "pixel_na = $&pixel_na"
echo "buffer_share_na = $&share_na"
echo "idd_na = $&idd"
rusage time
.endc
.end
