comparator_threshold: drawn current at which e rises, threshold mirror and comparator, bisection over compares
.include $ROOT/build/kit/buffers.spice
.include $ROOT/benches/bench_lib.spice
.option method=gear reltol=1e-4 abstol=1e-14
.param idraw = 20n

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
xref iref vdd 0 iref_sink

* one compare as a frame makes it: x starts from the memory's reset level, joins the comparator
* 25 ns after the reset opens, the preset releases 125 ns later (five ticks), and e is read 300 ns
* after that, as the counter reads it
vhigh high_in 0 {vdd}
vlow low_in 0 0
vreset reset_in 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vjoin join_in 0 pwl(0 0 45n 0 45.2n {vdd})
vpreset preset_in 0 pwl(0 {vdd} 170n {vdd} 170.2n 0)
xd1 reset_in mreset vbuf 0 line_driver
xd2 high_in samp1 vbuf 0 line_driver
xd3 high_in samp2 vbuf 0 line_driver
xd4 low_in boost vbuf 0 line_driver
xd5 high_in sel1 vbuf 0 line_driver
xd6 low_in sel1_b vbuf 0 line_driver
xd7 high_in sel0 vbuf 0 line_driver
xd8 low_in sel0_b vbuf 0 line_driver
xd9 join_in cmp_en vbuf 0 line_driver
xd10 preset_in cpre vbuf 0 line_driver

* the blocks on x; the memory holds no current (its gate side on vdd) and adds its load, and the
* neighbour path is dark, so the drawn current is the only one that x sees besides the threshold leg
xbias iref in vcas vcasp vreset vbn vbp vdd 0 threshold_mirror
xcmp x in cmp_en cpre e clamp clamp vbp vdd 0 comparator
ce e 0 3f
xmem x hold mreset samp1 samp2 boost vcasp vreset vdd vdd 0 memory
vhold hold 0 {vdd}
xsu photo line_nw line_ne line_sw line_se x sel1 sel1_b sel0 sel0_b vcas vdd 0 switch_unit
xpd 0 photo bench_photodiode
iph photo 0 10n
xnw far_nw far_ne far_sw line_nw photo_nw sel1 sel1_b sel0 sel0_b vcas vcasp vreset vdd 0 neighbour_stub iph=1p
xsink line_se vcasp vreset vdd 0 load_stub
cw1 line_nw 0 2.5f
cw2 line_ne 0 2.5f
cw3 line_sw 0 2.5f
cw4 line_se 0 2.5f
idraw x 0 {idraw}

.control
set num_threads=1
* bisection between 5 and 45 nA: a pass (e high) lowers the upper bound
set low = 5e-9
set high = 45e-9
repeat 10
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam idraw = $middle
  reset
  tran 1n 480n
  meas tran e_level find v(e) at=470n
  if e_level gt 0.9
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let threshold_na = ($low + $high)/2*1e9
let step_na = ($high - $low)*1e9
echo "ith_na = $&threshold_na"
echo "resolution_na = $&step_na"
rusage time
.endc
.end
