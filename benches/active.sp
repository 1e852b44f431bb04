active: supply current of the pixel over a frame, photocurrent excluded, and its line-buffer share
.include $ROOT/build/kit/buffers.spice
.include $ROOT/benches/bench_lib.spice
.include $ROOT/benches/array_edge.spice
.include $ROOT/pixel/pixel.spice
* reltol 1e-3 moves a held current by at most 0.2 nA against 1e-4 and saves a fifth of the time
.option method=gear reltol=1e-3 abstol=1e-14
.param light = 100n

vdd vdd 0 {vdd}
vdut vdd vdd_dut 0
vbuf vbuf 0 {vdd}
xref iref vdd 0 iref_sink

* 10 us of power-down, release, one frame, power-down again after frame_done
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vpdreq pd_request 0 pwl(0 {vdd} 10.007u {vdd} 10.017u 0 15.007u 0 15.017u {vdd})
vfast fast 0 0
xedge rst_n pd_request fast edge sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost cmp_en
+ cpre count count_b frame_rst pd pd_b frame_done edge_latched vbuf 0 array_edge

* device under test, its own photodiode behind an ammeter
xdut photo dut_nw dut_ne dut_sw dut_se iref sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost
+ cmp_en cpre count count_b frame_rst pd pd_b edge vdd_dut 0 pixel
* line ammeters: current leaving the pixel on each diagonal line
vout_nw dut_nw line_nw 0
vout_ne dut_ne line_ne 0
vout_sw dut_sw line_sw 0
vout_se dut_se line_se 0
vown photo photo_own 0
xpd 0 photo_own bench_photodiode
iph photo_own 0 {light}

* neighbour biases come from their own pixels; here one more bias block stands in for them
xstubbias iref_stub stub_th vcas_stub vcasp_stub vreset_stub vbn_stub vbp_stub vdd 0 threshold_mirror
xrefstub iref_stub vdd 0 iref_sink

* the four corners; each line that does not face the pixel under test ends in a load stub
xnw far_nw1 far_nw2 far_nw3 line_nw photo_nw sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph={light}
xne far_ne1 far_ne2 line_ne far_ne3 photo_ne sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph={light}
xsw far_sw1 line_sw far_sw2 far_sw3 photo_sw sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph={light}
xse line_se far_se1 far_se2 far_se3 photo_se sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph={light}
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
.tran 2n 23.2u 0 10n
.control
set num_threads=1
save i(vdut) i(vbuf) i(vown) i(vout_nw) i(vout_ne) i(vout_sw) i(vout_se) v(pd) v(frame_done)
run
meas tran t_start when v(pd)=0.9 fall=1
meas tran t_end when v(frame_done)=0.9 rise=1
meas tran pixel_a avg i(vdut) from=t_start to=t_end
meas tran buffers_a avg i(vbuf) from=t_start to=t_end
let lines = i(vout_nw) + i(vout_ne) + i(vout_sw) + i(vout_se)
meas tran lines_a avg lines from=t_start to=t_end
meas tran own_a avg i(vown) from=t_start to=t_end
* the own photocurrent enters on a line and leaves through the photo port, so the current that
* the pixel delivers to photodiodes is the net line current plus the photo port current
let delivered = lines_a + own_a
let pixel_ua = (pixel_a - delivered)*1e6
let share_ua = -buffers_a*1e6/16
let idd = pixel_ua + share_ua
echo "pixel_ua = $&pixel_ua"
echo "buffer_share_ua = $&share_ua"
echo "idd_ua = $&idd"
rusage time
.endc
.end
