* Ashlit pixel: the six leaf cells joined

.subckt pixel photo nw ne sw se iref sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost
+ cmp_en cpre count count_b frame_rst pd pd_b edge vdd vss

xpower pd pd_b vdd vddp vbp vcasp vbn vcas vreset edge vss power_down
xbias iref in vcas vcasp vreset vbn vbp vddp vss threshold_mirror
xswitch photo nw ne sw se x sel1 sel1_b sel0 sel0_b vcas vddp vss switch_unit
xmemory x x mreset samp1 samp2 boost vcasp vreset vddp vdd vss memory
* the first stage output and the clamp gate meet on clamp, where comparator_loop opens the loop
xcompare x in cmp_en cpre e clamp clamp vbp vddp vss comparator
xcount e count count_b frame_rst edge vddp vss pass_counter
.ends
