* Ashlit pixel: the six leaf cells joined, with estimated wire loads

.subckt pixel photo nw ne sw se iref sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost thr_en
+ cmp_en cpre count count_b frame_rst pd pd_b edge vdd vss

xpower pd pd_b vdd vddp vbp vcasp vbn vcas vreset edge vss power_down
xbias iref x thr_en vcas vcasp vreset vbn vbp vddp vss threshold_mirror
xswitch photo nw ne sw se x sel1 sel1_b sel0 sel0_b vcas vddp vss switch_unit
xmemory x x mreset samp1 samp2 boost vcasp vreset vddp vdd vss memory
* the first stage output and the clamp gate meet on clamp, where comparator_loop opens the loop
xcompare x cmp_en cpre e clamp clamp vbn vddp vss comparator
xcount e count count_b frame_rst edge vddp vss pass_counter

* wire loads, estimates for a 40 um pixel before layout
cwire_x x vss 2f
cwire_e e vss 1f
cwire_edge edge vss 2f
cwire_vbp vbp vss 1f
cwire_vbn vbn vss 1f
cwire_vcas vcas vss 1f
cwire_vcasp vcasp vss 1f
cwire_vreset vreset vss 1f
cwire_vddp vddp vss 5f

* half of each diagonal line (57 um of metal2 between two pixels)
cwire_nw nw vss 2.5f
cwire_ne ne vss 2.5f
cwire_sw sw vss 2.5f
cwire_se se vss 2.5f
.ends
