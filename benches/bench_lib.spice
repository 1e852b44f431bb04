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

* bench photodiode: the kit's sky130_fd_pr__photodiode of 20 by 20 um (area 400 um2, perimeter
* 80 um, the kit's units), about 80 fF at 0.5 V reverse bias. The bottom junction is the kit device
* itself. The sidewall junction is the kit card's sidewall (cjsw, mjsw, php, ctp, tphp, jsw), carried
* as a junction of its own, because ngspice 45 charges a sidewall biased forward beyond fc * php
* (0.267 V) with the bottom junction's F1 factor: with mj 0.49 against mjsw 0.2 that is a charge
* step of about 2 fC, and every run in which a photodiode leaves power-down's forward bias then
* crawls at that voltage in femtosecond steps. tests/photodiode.test holds this pair to the kit
* device: the same capacitance, and the same current within 0.5% forward, at 0, 27 and 70 C.
.subckt bench_photodiode a c
xbottom a c sky130_fd_pr__photodiode area=400 perim=0
dside a c photodiode_sidewall area=80 pj=80
.model photodiode_sidewall d level=3 tlevc=1
+ cj={8.1664e-16*sw_func_psd_nw_cj} mj=0.20024 pb=0.5348 cta=0.0008 tpb=0.001675
+ js=0 jsw=8.1115e-16 n=1.0791 eg=1.17 xti=1.0 tref=30
.ends

* neighbour stub: photodiode and switch unit of a neighbour, its own X parked on a load stub
.subckt neighbour_stub nw ne sw se photo sel1 sel1_b sel0 sel0_b vcas vcasp vreset vddp vss iph=10n
xpd vss photo bench_photodiode
iph photo vss {iph}
xsu photo nw ne sw se park sel1 sel1_b sel0 sel0_b vcas vddp vss switch_unit
xpark park vcasp vreset vddp vss load_stub
* the neighbour's half of each diagonal line, as in the pixel netlist
cwire_nw nw vss 2.5f
cwire_ne ne vss 2.5f
cwire_sw sw vss 2.5f
cwire_se se vss 2.5f
.ends
