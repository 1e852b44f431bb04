memory_error: stored current of the memory after a 450 ns sample, phase lines from the sequencer
.include $ROOT/build/kit/buffers.spice
.include $ROOT/benches/bench_lib.spice
.include $ROOT/benches/array_edge.spice
.include $ROOT/pixel/pixel.spice
.option method=gear reltol=1e-4 abstol=1e-14

* NW sits at the other end of the range, so step 1's compare leaves X at a clamp level
.param iextreme = {iin < 100e-9 ? 350e-9 : 10e-9}

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
xref iref vdd 0 iref_sink
vinput input_level 0 {iin}

* power-down released right after reset
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
vpdreq pd_request 0 pwl(0 {vdd} 32n {vdd} 42n 0)
vfast fast 0 0
xedge rst_n pd_request fast edge sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost cmp_en
+ cpre count count_b frame_rst pd pd_b frame_done edge_latched vbuf 0 array_edge

* device under test, the drawn pixel once it is drawn
xdut photo line_nw line_ne line_sw line_se iref sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost
+ cmp_en cpre count count_b frame_rst pd pd_b edge vdd 0 pixel
xpd 0 photo bench_photodiode
iph photo 0 {iin}

* one more bias block stands in for the neighbours' own
xstubbias iref_stub stub_th vcas_stub vcasp_stub vreset_stub vbn_stub vbp_stub vdd 0 threshold_mirror
xrefstub iref_stub vdd 0 iref_sink

* NW and SW corners, with every line that does not face the DUT ending in a load stub
xnw far_nw1 far_nw2 far_nw3 line_nw photo_nw sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph={iextreme}
xsw far_sw1 line_sw far_sw2 far_sw3 photo_sw sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph={iin}
xl1 far_nw1 vcasp_stub vreset_stub vdd 0 load_stub
xl2 far_nw2 vcasp_stub vreset_stub vdd 0 load_stub
xl3 far_nw3 vcasp_stub vreset_stub vdd 0 load_stub
xl4 far_sw1 vcasp_stub vreset_stub vdd 0 load_stub
xl5 far_sw2 vcasp_stub vreset_stub vdd 0 load_stub
xl6 far_sw3 vcasp_stub vreset_stub vdd 0 load_stub

* the DUT's own current leaves on se (reading NW) or ne (reading SW)
xl7 line_ne vcasp_stub vreset_stub vdd 0 load_stub
xl8 line_se vcasp_stub vreset_stub vdd 0 load_stub

* replica of the storage pfet outside the pixel: its gate, source and drain follow the pixel's nodes,
* so the current in vreplica is the held current, on the schematic and on the drawn pixel alike
ereplica_g replica_g 0 xdut.xmemory.g 0 1
ereplica_s replica_s 0 xdut.vddp 0 1
ereplica_d replica_d 0 xdut.xmemory.d1 0 1
vreplica replica_s replica_source 0
xreplica replica_d replica_g replica_source replica_source sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 2n 2.6u
.control
set num_threads=1
save i(vreplica) v(xdut.x) v(photo_sw) v(input_level) v(mreset) v(samp1) v(samp2) v(boost) v(sel0)
run
let imem = i(vreplica)

* edges counted from the frame start, step 2 sampling SW
meas tran t_reset1 when v(mreset)=0.9 fall=1
meas tran t_step2 when v(boost)=0.9 fall=1
meas tran t_reset when v(mreset)=0.9 fall=2
meas tran t_samp1 when v(samp1)=0.9 fall=2
meas tran t_boost when v(boost)=0.9 rise=2
meas tran t_samp2 when v(samp2)=0.9 fall=2
meas tran t_select when v(sel0)=0.9 rise=2

* a window ends 1 ns before an edge because the switch kick reaches the storage current
* before the line crosses mid-rail
let samp1_from = t_samp1 - 5n
let samp1_to = t_samp1 - 1n
let boost_from = t_boost + 20n
let boost_to = t_boost + 25n
let samp2_from = t_samp2 - 5n
let samp2_to = t_samp2 - 1n
let held_from = t_samp2 + 10n
let held_to = t_select - 2n
let dc_from = t_reset1 - 100n
meas tran i_samp1 avg imem from=samp1_from to=samp1_to
meas tran i_boost avg imem from=boost_from to=boost_to
meas tran i_450 avg imem from=samp2_from to=samp2_to
meas tran i_stored avg imem from=held_from to=held_to
meas tran vx_reset find v(xdut.x) at=t_reset

* SW photodiode against its level at the end of the reset step
meas tran vphoto_dc avg v(photo_sw) from=dc_from to=t_reset1
meas tran vphoto_max max v(photo_sw) from=t_step2 to=t_select
meas tran vphoto_min min v(photo_sw) from=t_step2 to=t_select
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
