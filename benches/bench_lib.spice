* array-edge and neighbour parts shared by the benches

* phase line: kit buffer on its own supply, then half a 16-pixel row (estimate: 320 um of metal1
* and the gates of 7 other pixels)
.subckt line_driver in out vbuf vss
xbuf in vss vss vbuf vbuf mid sky130_fd_sc_hd__buf_2
rline mid out 300
cline out vss 40f
.ends

* array-edge reference leg that sinks the pixel's 20 nA from iref, with the line of the farthest
* pixel of a row (estimate: 640 um of metal1 at 0.1 fF/um); the pair is long because its
* mismatch is the pixel's threshold spread
.subckt iref_sink iref vdd vss
isrc vdd diode 20n
cline iref vss 64f
xdiode diode diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg iref diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* load stub: what a neighbour's X offers a line, a memory held in sampling (its storage pfet
* and cascode, diode-connected through the closed switches)
.subckt load_stub line vcasp vreset vddp vss
xstore drain line vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode line vcasp drain vddp sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* neighbour stub: photodiode and switch unit of a neighbour, its own X parked on a load stub
.subckt neighbour_stub nw ne sw se photo sel1 sel1_b sel0 sel0_b vcas vcasp vreset vddp vss iph=10n
xpd vss photo sky130_fd_pr__photodiode area=400 perim=80
iph photo vss {iph}
xsu photo nw ne sw se park sel1 sel1_b sel0 sel0_b vcas vddp vss switch_unit
xpark park vcasp vreset vddp vss load_stub
* the neighbour's half of each diagonal line, as in the pixel netlist
cwire_nw nw vss 2.5f
cwire_ne ne vss 2.5f
cwire_sw sw vss 2.5f
cwire_se se vss 2.5f
.ends
