wakeup: power-down release to the first stored current, whole pixel with the sequencer
.include $ROOT/build/kit/buffers.spice
.include $ROOT/benches/bench_lib.spice
.include $ROOT/benches/array_edge.spice
.include $ROOT/pixel/pixel.spice
.option method=gear reltol=1e-4 abstol=1e-14

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
xref iref vdd 0 iref_sink
vinput input_level 0 {iin}

* 10 us of power-down, release, five steps of the frame
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vpdreq pd_request 0 pwl(0 {vdd} 10.007u {vdd} 10.017u 0)
vfast fast 0 0
xedge rst_n pd_request fast edge sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost cmp_en
+ cpre count count_b frame_rst pd pd_b frame_done edge_latched vbuf 0 array_edge

* device under test, its own photocurrent taken equal to its NW corner
xdut photo line_nw line_ne line_sw line_se iref sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost
+ cmp_en cpre count count_b frame_rst pd pd_b edge vdd 0 pixel
xpd 0 photo bench_photodiode
iph photo 0 {iin}

* neighbour biases come from their own pixels; here one more bias block stands in for them
xstubbias iref_stub stub_th vcas_stub vcasp_stub vreset_stub vbn_stub vbp_stub vdd 0 threshold_mirror
xrefstub iref_stub vdd 0 iref_sink

* the four corners; each line that does not face the pixel under test ends in a load stub
xnw far_nw1 far_nw2 far_nw3 line_nw photo_nw sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph={iin}
xne far_ne1 far_ne2 line_ne far_ne3 photo_ne sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph={iin}
xsw far_sw1 line_sw far_sw2 far_sw3 photo_sw sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph={iin}
xse line_se far_se1 far_se2 far_se3 photo_se sel1 sel1_b sel0 sel0_b vcas_stub vcasp_stub vreset_stub vdd 0 neighbour_stub iph={iin}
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

* replica of the storage pfet outside the pixel: its gate, source and drain follow the pixel's nodes,
* so the current in vreplica is the held current, on the schematic and on the drawn pixel alike
ereplica_g replica_g 0 xdut.xmemory.g 0 1
ereplica_s replica_s 0 xdut.vddp 0 1
ereplica_d replica_d 0 xdut.xmemory.d1 0 1
vreplica replica_s replica_source 0
xreplica replica_d replica_g replica_source replica_source sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* a 10 ns step limit keeps the stored current within 0.03 nA of a 1 ns limit at a third of the cost
.tran 2n 15.85u 0 10n
.control
set num_threads=1
save v(pd) v(input_level) v(photo_nw) i(vreplica)
+ v(xdut.vbp) v(xdut.vbn) v(xdut.vcas) v(xdut.vcasp) v(xdut.vreset)
run
meas tran t_release when v(pd)=0.9 fall=1

let stored = i(vreplica)
let from1 = t_release + 1.46u
let to1 = t_release + 1.49u
meas tran stored_first avg stored from=from1 to=to1
let from2 = t_release + 2.46u
let to2 = t_release + 2.49u
meas tran stored_second avg stored from=from2 to=to2
meas tran photo_at_release find v(photo_nw) at=t_release
meas tran input_value avg v(input_level) from=0 to=1u
echo "iin = $&input_value"
echo "stored_1 = $&stored_first"
echo "stored_2 = $&stored_second"
echo "sample_end_us_1 = 1.45"
echo "sample_end_us_2 = 2.45"
echo "photo_nw_at_release_v = $&photo_at_release"

* bias levels in the middle of tick 30 of steps 1 to 5, where every step draws the same kickback;
* step 5 stands for the operating point. vbp and vbn must come within 1% of a unit's current,
* 0.5 mV and 0.4 mV at up to 20 and 25 per volt of transconductance over current
let steps = 5
compose tolerances values 0.5m 0.4m 2m 2m 2m
let index = 0
foreach node vbp vbn vcas vcasp vreset
  let tolerance = tolerances[index]
  let index = index + 1
  let level = vector(steps)
  let k = 0
  while k lt steps
    let at_tick = t_release + (k + 1)*1u + 762.5n
    meas tran sample find v(xdut.$node) at=at_tick
    let level[k] = sample
    let k = k + 1
  end
  let final = level[steps - 1]
  let settled = steps
  let k = steps - 1
  while k ge 0
    if abs(level[k] - final) gt tolerance
      break
    end
    let settled = k + 1
    let k = k - 1
  end
  let settle_us = settled + 0.7625
  let level_step1 = level[0]
  echo "settle_us_$node = $&settle_us"
  echo "level_step1_$node = $&level_step1"
  echo "final_$node = $&final"
end
rusage time
.endc
.end
