# Ashlit pixel datasheet

Ashlit is a pixel macro for an always-on vision sensor that wakes its host only when the scene holds edges. Each pixel makes one binary edge decision per 13 us frame from the photocurrents of its four diagonal neighbours, at 10 to 350 nA, and sleeps between frames. It is built in SKY130 on nfet_01v8 and pfet_01v8 devices from one 1.8 V supply.

## Operation

A frame is a reset step and twelve mask steps of 1 us. In each mask step the pixel samples the current of corner A into a voltage-boosted two-step switched-current memory, then connects corner B to the same node X. X then carries I_A + I_th - I_B, and a current comparator sets e high when X falls, that is when I_B exceeds I_A by more than the 20 nA threshold I_th. Both currents pass through the same storage transistor, so the mismatch of a mirror pair never enters the difference. A dynamic two-bit pass counter counts the passes of the twelve compares and sets a sticky flag, the edge bit, on the fourth.

The masks take the six diagonal pairs in both orders. Each mask is given as (A, B), and a step passes when I_B - I_A exceeds I_th.

| Step | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | NW | SW | NE | SE | NW | NE | SW | SE | NW | SE | NE | SW |
| B | SW | NW | SE | NE | NE | NW | SE | SW | SE | NW | SW | NE |

Every pixel sends its own photocurrent to the neighbour on the side opposite the corner that it reads, so one pair of select lines serves the whole array and every photocurrent always has a sink at some neighbour's X.

The reset step holds every memory in reset with step 1's select bits for the whole microsecond, so that every line and photodiode is driven from a low impedance after power-down. After step 12 the sequencer raises frame_done, the array edge latches the edge bits, and only then may pd rise. pd clamps edge low. The first frame after power-down release is valid.

## Blocks

| Block | Cell | Function |
|---|---|---|
| Switch unit | switch_unit | common-gate nfet that holds the own photodiode at a fixed voltage, and CMOS pass gates that send its current to one neighbour and bring one neighbour's current to X |
| Current memory | memory | pfet storage device with a cascode, charge-compensated samp1 and samp2 switches around a charge divider, an nfet boost capacitor, and a reset sink |
| Comparator | comparator | class-AB current-input inverter joined to X through the cmp_en switch, a preset that diode-connects the first stage while X is joined so that it balances at zero net current, a bias leg of its own for the presets, a complementary feedback clamp that holds X in its window, and an output stage with e high on a pass |
| Threshold mirror | threshold_mirror | cascoded mirror of the 20 nA iref: a 1:1 threshold leg into the comparator input, never switched, and the legs that set vcas, vcasp, vreset, vbn and vbp |
| Power-down stage | power_down | pfet header from vdd to vddp (L = 0.5 um), bias-hold devices that park each bias node at the rail from which its own devices restore it, and the edge clamp |
| Pass counter | pass_counter | dynamic pass-transistor two-bit counter with a sticky flag on the fourth pass |

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | vddp is the gated internal supply |
| photo | in | 10 to 350 nA | the pixel's own photodiode (sky130_fd_pr__photodiode, 20 by 20 um, about 80 to 100 fF) |
| nw, ne, sw, se | inout | 10 to 350 nA | one line for each diagonal pair, used in both directions |
| iref | in | 20 nA drawn out of the pixel | sunk by an nfet mirror leg at the array edge |
| sel1, sel1_b, sel0, sel0_b | in | logic | corner select: NW is 11, NE 01, SW 10, SE 00 (sel1 sel0) |
| mreset, samp1, samp2, boost | in | logic | memory phases |
| cmp_en, cpre | in | logic | comparator input switch, comparator preset |
| count, count_b, frame_rst | in | logic | pass counter clock and frame reset |
| pd, pd_b | in | logic | power-down, high to sleep |
| edge | out | logic | valid from the end of step 12 until pd |

The phase lines come from the sequencer at the array edge through sky130_fd_sc_hd__buf_2 buffers and 16-pixel row lines.

## Timing

The sequencer runs on a 40 MHz phase clock (25 ns tick). The 1 MHz step is 40 ticks and the fast step (input fast high) is 20 ticks from a table of its own. Each entry below gives the ticks of a step in which the line is high.

| Line | 1 MHz step | Fast step | Function |
|---|---|---|---|
| sel1, sel0 | corner A at 0 to 18, corner B at 19 to 39 | A at 0 to 9, B at 10 to 19 | corner select |
| mreset | 0 to 1 | 0 | memory reset to the reset level |
| samp1 | 0 to 7 | 0 to 4 | first (coarse) step |
| boost | 9 to 39 | 6 to 19 | boost step after samp1 opens |
| samp2 | 0 to 17, open at 450 ns | 0 to 8, open at 225 ns | second (fine) step through the divider |
| cmp_en | 20 to 39 | 11 to 19 | comparator input, with the threshold leg, on X |
| cpre | 0 to 24 | 0 to 12 | comparator preset; from tick 20 (fast 11) it holds with X joined |
| count_b | 0 to 35 | 0 to 16 | counter refresh phase |
| count | 37 to 38 | 18 | counter evaluates e |

In the reset step mreset, samp1, samp2, cpre, count_b and frame_rst are high and the select lines hold step 1's corner A. A frame at 1 MHz is 13 us.

| Sequencer port | Direction | Description |
|---|---|---|
| clk | in | 40 MHz phase clock |
| rst_n | in | asynchronous reset, low active; the sequencer then holds the array in power-down |
| pd_request | in | sampled at the end of a frame: high powers the array down after frame_done and the edge latch |
| fast | in | selects the 2 MHz table for the next frame |
| edge_in | in | the array edge's edge line |
| phase lines | out | as in the table above |
| frame_done | out | high for one tick after step 12 |
| edge_latched | out | the edge bit latched at frame_done, held through power-down |

## Electrical characteristics

Every figure below comes from one `.ci/run` on a clean clone at commit 4ae64ff, which ran `signoff run signoff/ashlit.toml` at tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C, passives high) and ff_hot (1.9 V, 70 C, passives low). Every drawn cell was simulated from its extracted layout (capacitance only), and the array-edge buffers from the kit's layout. Every bench feeds the pixel from the bench photodiode of benches/bench_lib.spice, the kit photodiode's junctions of 20 by 20 um (about 80 fF at 0.5 V reverse). A row marked missed stands in signoff/pending with its reason.

| Row | Limit | Figure | Worst at | Netlist | Bench | Status |
|---|---|---|---|---|---|---|
| stored_current_error | at most 1 of limit | 4.40 of limit (4.25 at tt, 3.98 at ss_cold, all at 10 nA) | ff_hot, 10 nA | extracted pixel | memory_error | missed |
| memory_loop_stability | at least 45 deg | 86.2 deg | ff_hot, 10 nA | extracted cells | memory_loop | met |
| comparator_loop_stability | at least 45 deg | 48.5 deg | ff_hot, 350 nA | extracted cells | comparator_loop | met |
| main_function_tt | 0 wrong | 0 of 12 | | extracted pixel | frames | met |
| edge_bits | 0 wrong | 0 of 36 | | extracted pixel | frames | met |
| wakeup | at most 2 us | 1.45 us at every corner at 350 nA; no figure at 10 nA | 10 nA | extracted pixel | wakeup | missed |
| powerdown_current | at most 1 nA | 0.071 nA | ff_hot | extracted pixel | powerdown | met |
| active_current | at most 2 uA | 1.22 uA, line-buffer share included (note below the table) | tt | extracted pixel | active | met |
| active_current_stretch | at most 1 uA | 1.22 uA, line-buffer share included | tt | extracted pixel | active | missed (stretch) |
| edge_bits_2mhz (stretch) | 0 wrong | 2 of 4 at every corner | | extracted pixel | frames_2mhz | missed (stretch) |
| threshold_sigma | at most 2 nA | 1.38 nA over 30 samples (trips 14.8 to 20.2 nA, mean 18.2 nA) | tt | extracted cells, schematic mismatch | comparator_threshold | met |
| model_agreement | at most 0.3 nA | 0.125 nA (0.064 at tt, 0.060 at ff_hot) | ss_cold | model against the extracted pixel | model_agreement | met |
| spurious_edges | at most 3 pixels | 0 and 3 | tt, samples 1 and 2 | model, spread from extracted block runs | array_model | met |
| sequencer_bench | 0 checks | 0 | | RTL | sequencer_bench | met |
| sequencer_reset | 0 outputs | 0 | | RTL | sequencer_reset | met |
| sequencer_route | 0 violations | 0 | | routed sky130hd | sequencer_flow | met |
| sequencer_slack_slow | at least 0 ns | 0.973 ns (hold) | ss, 100 C, 1.60 V | routed sky130hd | sequencer_flow | met |
| sequencer_slack_fast | at least 0 ns | 0.303 ns (hold) | ff, -40 C, 1.95 V | routed sky130hd | sequencer_flow | met |
| sequencer_derate | at least 5% | 5% | | routed sky130hd | sequencer_flow | met |

The comparator decides the sign of the net current on X. X joins it at tick 20 while its first stage is still diode-connected, so the preset takes the net current of X and settles the first stage at zero net current, whatever the level at which X sampled; the preset releases at tick 25, 300 ns before the count. The threshold leg feeds the comparator input and is never switched, and the presets of the class-AB gates go to a bias leg of the comparator's own. comparator_threshold starts X from the memory's reset level with the frame's timing, and at 300 nA in a frame the pixel trips at 17.9 and 19.0 nA where sel1 rises and at 22.1 and 23.5 nA where it falls (array_model, tt, means of the two samples), 4.1 to 4.4 nA apart. Every pattern is right at every corner, pattern 2 (10 against 50 nA), pattern 10 (10 against 60 nA) and pattern 11 (300 and 310 nA, no edge) included.

The stored current and the wake-up time miss for one reason that is understood: in the drawn pixel the storage settles slowly at low currents (design review R11). The reset of each step starts from the level at which the comparator held X in the compare before it, and since the comparator now holds X near its own balance level, lower than before, the reset lands far on the on side of 10 nA and the storage settles from there. 10 nA is held as 14.0 to 14.4 nA in memory_error and as 14.0 to 14.1 nA at the first sample in wakeup, 25 nA reads 1.17 to 1.43 of the limit and 60 nA at ss_cold 1.08, and 150 and 350 nA are met at every corner. In frames, where every step follows another step's history, the worst held current over the pattern set is 4.58 of the limit at tt, 4.24 at ss_cold and 4.76 at ff_hot. The model follows the transistors within 0.3 nA at every corner. The design failure log holds the measurements behind each.

The active-current figure is the pixel's supply (1.07 uA) plus 1/16 of the row buffers (0.15 uA). The comparator's bias leg and its two stages take about 0.6 uA of it, which lets the comparator decide a few nA within the 300 ns before the count. The bench's row lines carry 54.5 fF at each end, which allows 3 fF for each other pixel of the row, while each phase-line pin of the drawn pixel carries 13.5 to 19.9 fF of extracted wiring before any gate load (Magic extraction of the drawn pixel), so in a row of drawn pixels the buffers' share is larger than the bench's.

`signoff run signoff/pixel.toml` ends SIGNOFF PASS in the same run: every drawn cell has no DRC violation and matches its schematic in LVS, and the extracted pixel sets the edge for pattern 10 at tt.

| Cell | Area (um2) |
|---|---|
| memory | 176.4 |
| comparator | 248.4 |
| threshold_mirror | 217.7 |
| switch_unit | 151.5 |
| power_down | 108.3 |
| pass_counter | 185.5 |
| pixel | 1982.9 (48.60 by 41.10 um) |

## Pixel model

model/pixel_model.sv is a real-number SystemVerilog model of one pixel for Icarus, described in doc/pixel_model.md. It stores I_A plus samp2's step, a line in I_A whose slope changes below the highest settling current of the fit, plus the residue of the two-step settling at the sample time, computed from the phase edges that it is given, and it compares I_B against the stored current plus the threshold and comparator_offset, and rising_offset in steps where sel1 rises. The pass counter, its sticky flag and the power-down clamp are modelled too. The model's parameters are fitted in each model_agreement run from memory_error runs on the drawn pixel at 15 to 350 nA at the same corner, and the 10 nA run is held out of the fit.

| Corner | Transistors at 10 nA | Model at 10 nA | delta_na |
|---|---|---|---|
| tt | 14.25 nA | 14.18 nA | 0.064 |
| ss_cold | 13.98 nA | 13.86 nA | 0.125 |
| ff_hot | 14.40 nA | 14.34 nA | 0.060 |

The array model (doc/array_model.md) measures five extracted pixels under the sample's mismatch, each for the memory offset at 300 nA and for its trip in a step where sel1 rises and in one where it falls, with the phase lines of the sequencer's frame. It draws a 16x16 array of the pixel model from that spread inside a ring of lit dummy pixels and runs one frame under 300 nA light with a 5 nA pixel spread. A pixel whose four corners differ by at least 40 nA holds a real edge and is not counted.

| Figure | Sample 1 | Sample 2 |
|---|---|---|
| memory offset at 300 nA, mean and sigma | -3.17 nA, 4.40 nA | -0.62 nA, 6.62 nA |
| trip where sel1 rises, mean and sigma | 19.02 nA, 1.31 nA | 17.92 nA, 0.99 nA |
| trip where sel1 falls, mean and sigma | 23.45 nA, 0.88 nA | 22.07 nA, 0.85 nA |
| pixels holding a real edge | 0 | 0 |
| spurious edges | 0 | 3 |

The memory's spread at 300 nA, 4.4 and 6.6 nA sigma, is larger than the stored-current limit allows there at three sigma (6 nA). stored_current_error is judged without mismatch, so this stands as a listed item in signoff/pending.

## Sequencer

rtl/sequencer.sv is checked by a self-checking testbench in Icarus around the sequencer and the pixel model, which checks every line at every tick of both tick tables, the mask order, the reset step, the order of frame_done, the edge latch and pd, the first frame after release, pd requested in mid-frame, a change of fast in mid-frame, and the edge bits of the twelve patterns in both tables. A reset test checks every output for x or z at every clock after reset. The stock OpenROAD flow takes the sequencer to a routed sky130hd layout, and OpenSTA times 6_final.odb with its extracted parasitics, one corner's Liberty at a time, with a 5% derate (set_timing_derate -early 0.95 -late 1.05).

| Setting | Value |
|---|---|
| clock | 25 ns (40 MHz) |
| input and output delay | 5 ns |
| input driver | sky130_fd_sc_hd__buf_2 |
| output load | 5 fF |
| slow corner | sky130_fd_sc_hd__ss_100C_1v60 |
| fast corner | sky130_fd_sc_hd__ff_n40C_1v95, hold margin 0.1 ns |

The input delays, driver and load are the project's choice for the array edge and are not set by the specification. The worst setup slack is 15.0 ns at the slow corner and 18.6 ns at the fast corner, and hold sets both worst figures in the table above.

## Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges: ss at 1.7 V and 0 C, ff at 1.7 V and 70 C, ss at 1.9 V and 70 C, ff at 1.9 V and 0 C, and tt with the passives at either extreme (doc/crossings.md). On the extracted pixel at commit 4ae64ff both loops keep at least 49.1 deg of phase margin, power-down current is at most 0.054 nA, and patterns 10 and 11 are right at every crossing. The stored-current error at 25 nA misses at five crossings (up to 1.64 of the limit at ss, 1.9 V and 70 C), and wakeup gives no figure at 10 nA at any crossing, for the reasons given above. An earlier run on the schematic met every row.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each fails a row or check that passes without it. The figures with the fault come from the fault runs of the same CI run.

| Fault | Slip | Caught by | Figure with the fault |
|---|---|---|---|
| tests/faults/header_well_on_vddp.patch | the header and hold pfets' n-well tied to vddp, in the schematic and the layout | powerdown_current (ff_hot) | 45.8 uA against 0.071 nA |
| tests/faults/samp2_dummy_full_width.patch | samp2's dummy drawn at the full width of its switch, in the schematic and the layout | spurious_edges, through the model's memory offset | 256 spurious edges in both samples, memory offset -87.8 and -86.4 nA |
| tests/faults/memory_gate_contact.patch | the storage gate's poly contact left out of the memory layout | LVS in signoff/pixel.toml | memory layout does not match its schematic |
| tests/faults/fast_samp2_late.patch | samp2 opening one tick late in the fast table, on the same edge as select B | sequencer_bench | 770 failed checks |

The samp2 dummy fault also moves the stored-current error at 350 nA from 0.24 to 14.0 of the limit (251.8 nA held; memory_error on the drawn pixel, tt, a copy with the patch applied, before the benches' photodiodes had their junction capacitance). Its entry on stored_current_error waits until that row is met, because signoff counts a fault only on an item that passes without it.

## Bad inputs and mode changes

`make robustness` runs five whole-pixel transients at tt on the extracted pixel, outside CI (doc/robustness.md, last run at commit 4ae64ff). With every corner at 0 nA, with every corner at 1 uA (above the specified range), with one corner at 1 uA beside three at 10 nA, with pd requested in mid-frame and with rst_n pulsed in mid-frame, the edge bit is right and the next frame is right.

## Plots

The plots are made by `make plots` (scripts/plots.tcl with gnuplot) from the output folder of the CI run named above. The frame is one run of the frames deck of that run again, with x, e and edge written out.

![stored-current error](plots/stored_error.png)

Stored current less input against input at the three corners (memory_error, extracted pixel), with the limit of the larger of 1 nA and 2% of the input.

![one frame](plots/frame.png)

x, the comparator output e and the edge bit over one frame of pattern 12 (150 against 190 nA) at tt on the extracted pixel. The passes of steps 1, 3, 9 and 11 raise e, and the edge bit sets on the fourth until pd clamps it after the edge latch.

![threshold distribution](plots/threshold.png)

The comparator's trip over 30 mismatch samples at tt (comparator_threshold, extracted cells with the schematic's mismatch).

![pixel layout](pixel_layout.png)

The drawn pixel, 48.60 by 41.10 um, rendered from build/layout/pixel.gds by `make doc/pixel_layout.png`.
