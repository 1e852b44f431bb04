pass counter driven by the array-edge sequencer, 3 passes then 4 passes

.include $ROOT/build/kit/buffers.spice
.include $ROOT/benches/array_edge.spice

* supplies
vpixel vddp 0 {vdd}
vbuffers vbuf 0 {vdd}

* control inputs; the sequencer wakes at 100 ns and powers down after frame 2
vreset reset_source 0 pwl(0 0 100n 0 101n {vdd})
rreset reset_source rst_n 10k
vrequest request_source 0 pwl(0 0 20u 0 20.001u {vdd})
rrequest request_source pd_request 10k
vfast fast_source 0 0
rfast fast_source fast 10k

* comparator output, high over the count windows of steps 1, 5 and 9 of frame 1 and of
* steps 1, 5, 9 and 12 of frame 2 (the frames start at 125 ns and 13.15 us); its edges
* keep 7 ns away from clock edges to avoid a timestep collapse
ve e_source 0 pwl(0 0
+ 1.757u 0 1.759u {vdd} 2.357u {vdd} 2.359u 0
+ 5.757u 0 5.759u {vdd} 6.357u {vdd} 6.359u 0
+ 9.757u 0 9.759u {vdd} 10.357u {vdd} 10.359u 0
+ 14.782u 0 14.784u {vdd} 15.382u {vdd} 15.384u 0
+ 18.782u 0 18.784u {vdd} 19.382u {vdd} 19.384u 0
+ 22.782u 0 22.784u {vdd} 23.382u {vdd} 23.384u 0
+ 25.782u 0 25.784u {vdd} 26.382u {vdd} 26.384u 0)
re e_source e 10k

xedge rst_n pd_request fast edge sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost cmp_en cpre
+ count count_b frame_rst pd pd_b frame_done edge_latched vbuf 0 array_edge
xdut e count count_b frame_rst edge vddp 0 pass_counter

.option method=gear
.save v(edge) v(edge_latched) v(frame_done) v(pd) v(count) i(vpixel) i(vbuffers)

.control
set num_threads=1
tran 1n 28u
meas tran done_first when v(frame_done)=0.9 rise=1
meas tran done_second when v(frame_done)=0.9 rise=2
let t = done_first + 10n
meas tran edge_three_passes find v(edge) at=$&t
let t = done_first + 100n
meas tran latched_three_passes find v(edge_latched) at=$&t
let t = done_second - 2.9u
meas tran edge_after_third_pass find v(edge) at=$&t
let t = done_second + 10n
meas tran edge_four_passes find v(edge) at=$&t
let t = done_second + 100n
meas tran latched_four_passes find v(edge_latched) at=$&t
meas tran latched_in_power_down find v(edge_latched) at=27.5u
meas tran pd_after_frame find v(pd) at=27.5u
let t = done_second - 13u
meas tran counter_current avg i(vpixel) from=$&t to=done_second
meas tran buffer_current avg i(vbuffers) from=$&t to=done_second
let counter_supply_current = -counter_current
let buffer_supply_current = -buffer_current
echo "counter_supply_current = $&counter_supply_current"
echo "buffer_supply_current = $&buffer_supply_current"
.endc

.end
