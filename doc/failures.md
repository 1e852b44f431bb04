# Design failures

Each entry is a circuit, bench or script that did not work when it was first simulated, with its cause and its fix. Entries that are still open say so. Every figure comes from the schematic, at tt unless a corner is named, in the run that each entry names. A scratch deck is a copy of a bench deck or a block on its own, run outside signoff and not committed.

## Memory divider capacitor wired as an off transistor

The first memory had its charge-divider capacitor drawn as an nfet with its drain, not its gate, on the divider node. The node then held only junction capacitance, and samp2's injection reached the storage gate almost unattenuated (85 nA of error at 350 nA without dummies). The device was turned round so that its gate is on the node.

## Memory first step too slow with a large divider

With 25 fF on the divider node, the joined node carried about 45 fF in the first step and the fine loop about 40 fF in the second. At 10 nA the stored current was still 4 nA high at 450 ns. The divider's own MOS capacitor was removed, so the boost capacitors and the coupling capacitor alone load the node, and the coupling capacitor was raised to 10 fF to raise the fine-loop gain to about 0.7. The 10 nA error fell to 0.7 nA at tt (memory_error, tt, schematic).

## Boost smaller than the smallest MIM capacitor

The boost needs about 0.5 to 0.7 fF of net coupling, a quarter of the smallest MIM capacitor (1 um by 1 um, about 2.6 fF). A single MIM overdrove the second step at 25 and 60 nA (up to 5 nA of error). The boost became the difference of two MIM capacitors driven in opposite directions, boost on one and its local complement on the other. That pair was later replaced (see the boost glitch below).

## Hot leakage in the memory's supply current

At ff_hot the minimum-length local inverters leaked about 1.8 nA, and the amount changed when samp2 switched, so the memory's supply current no longer showed its stored current. The inverters and the reset switch now have L = 0.5 um. The slower inverter edges moved the timing of samp2's dummy against its switch, and samp2's injection at ff_hot became -2.6% of the input (memory_error, ff_hot, schematic). The local edges were later redrawn (see the dummy entry below), and samp2 now moves the current by -0.23 nA at 25 nA at ff_hot.

## Loop gain with the wrong sign of the current ratio

The first memory_loop deck combined its two injections with the current ratio negated and printed a phase margin of 284 degrees. The formula was checked on a transconductor with two RC loads, whose loop gain is known, and the sign of the current ratio was corrected. The same deck then matched the known loop gain exactly.

## No place to break the memory's loop

The sampling loop runs from the cascode drain through samp2 back to the storage gate, all inside the memory cell, so a bench could not open it. The memory now has a second port, xs, for the sampling switch side of X. The pixel joins x and xs, and memory_loop inserts its injection sources between them.

## Switch unit capacitance on X

Eight independent paths of two transmission gates put 15 to 17 fF on X from the unit, the line and the neighbour's output path alone. Sharing the sel1 gate next to X between two paths, a tree of twelve gates, brought it to 10.6 to 12.5 fF.

## Pass-gate dead zone at ss_cold

At 1.7 V and 0 C neither device of a transmission gate is well on near mid-rail, and a path drops up to 194 mV at 350 nA. The current is unchanged, because the path is fed by a saturated common-gate stage, but the headroom of the neighbour's common-gate nfet shrinks. This is still open; the margin left is 0.57 V.

## Sequencer library not found by plain ngspice

`$ROOT` in a d_cosim model is replaced by signoff only. A plain ngspice run failed to load the library and still ran the transient with every sequencer output at 0. Scratch runs substitute the path; the committed decks run under signoff.

## Comparator second stage never tripped

The first comparator starved both stages from tails of 2 to 10 nA, and the second stage's trip point had no relation to the first stage's zero-current level. With the bias at its operating point, o1 sat at 0.56 to 0.95 V over every step and o2 at 0.01 V, so e was high throughout and patterns 1, 6 and 10 all set the edge (scratch copies of frames with the bias started at its operating point). The comparator was redrawn: a preset that diode-connects the first stage so that its input waits at its own trip level, a class-AB first stage whose pull-down gate follows the input through a 32 fF capacitor, and a second stage of two units of the first stage's input device against one unit of its pull-down, so that it trips 25 mV above the preset level and e rests low.

## Clamp loop at 10 nA with too little phase margin

With the first stage alone driving the clamp, the loop crossed unity near 5 MHz while the pole of x (the clamp's source conductance at 10 nA against about 30 fF) sat near 2 MHz, a margin of 25 to 35 degrees. Lowering the stage current or adding capacitance on o1 only moved the crossover by its square root and left the margin unchanged. A 10 fF capacitor across the clamp, from its gate to x, adds a zero near the pole, and comparator_loop reads 82 and 74 degrees at 10 nA and 56 and 60 degrees at 350 nA (tt, schematic).

## Wider devices are not scaled copies

A second-stage pfet drawn as W=4 carried only 1.4 times the current of the W=1 input device at the same gate voltage, and the same device with nf=4 carried 0.2 times, because the kit's models are binned by width (scratch deck of the comparator alone). The second stage then tripped 80 mV off its intended level. Ratioed devices in the comparator are now repeated instances of one unit.

## Preset switch charge offset the threshold

With equal nfet and pfet widths, the preset transmission gates pulled the coupled gates down by 18 to 26 mV when cpre fell, which moved the comparator's threshold by about 3 nA toward a pass (scratch deck of the comparator alone). The pfets of the preset gates were widened to 1.26 um, which leaves a step of about 1 mV on x.

## Floating coupled gates in the loop bench

The class-AB gates have no dc path while the preset is open, so the operating point of comparator_loop placed them where junction leakage balanced (0.9 V) and the loop was measured at a state the circuit never reaches. An off nfet from vbn to each coupled gate now sets its dc level. It is slower than any step by many orders of magnitude.

## Second operating point with a pushed test current

An ideal current source pushing 360 nA into x gave comparator_loop a dc solution with x at 2.28 V, held by forward-biased junctions of the pass gates. The test currents now come through kit current mirrors, which cannot drive x past a rail.

## Reference leg mismatch dominated the threshold

The array-edge leg that sinks iref was a W=1 L=2 nfet pair, whose mismatch alone is about 15% at 20 nA. comparator_threshold read a sigma of 2.97 nA over 30 samples at tt. The pair is now W=4 L=16 at the array edge, where area is cheap, and the sigma is 1.63 nA (tt, schematic).

## x unclamped in the guard tick

With cmp_en and thr_en low from tick 39 to the next reset, x had no clamp while corner B was still selected. At 150 and 350 nA x and the photodiode of corner B fell to about -0.14 V before the reset of the next step (memory_error). The sequencer now holds cmp_en and thr_en until the next step begins, so the reset takes x over directly from the clamp.

## Comparator input idled away from x

The comparator's input node idled at 0.34 V while cmp_en was open, and closing cmp_en dragged x from 0.85 V to 0.36 V until the preset restored it (frames, pattern 1). The sequencer now holds cpre high whenever the comparator is not evaluating, so the input waits at the first stage's trip level.

## Averaging windows on switching edges

The first windows of the new memory_error ended on sequencer edges and caught the switch kick, which reaches the supply current about 0.3 ns before the line crosses mid-rail (stored_at_samp1 read 222 nA for 10 nA, memory_error). Every window now ends 1 ns before its edge.

## Active current read from an unsaved vector

The active deck read i(iph), which the run did not save, and subtracted the delivered current with the wrong sign. The own photocurrent is now read from a 0 V source in series with the photodiode's current source.

## Bias network started 20 to 50 us after release

The reference leg's nfet cascode took its gate from vcas, and vcas came from a leg mirrored off vbp, so each waited for the other and power-down's all-zero state was stable. The first frame after release ran unbiased and the comparator never decided (frames, and a scratch deck of the threshold mirror and power-down stage alone). The threshold pair's gate is now the iref node itself, so no node of the reference leg is copied from it, and the other nodes are derived from it in order.

## Bias nodes rode up on vddp at release

Released together with the header, the bias holds let the 1 ns vddp ramp lift vbp and the pair gate above their operating points through the pfet gate capacitance, and they then settled from above at 20 nA (scratch deck of the threshold mirror and power-down stage alone). The holds are now released about 5 ns after the header turns on.

## Unheld pair gate and a latching start-up

Left free, the pair gate was kicked to about 1 V at release and vbn became slew-limited (0.6 us, same scratch deck). A start-up now holds it at vss until vcas is up. Its first version took its input from vbp, which gave a second stable state with the pair gate at 0.06 V and 6 uA in the threshold leg. The start-up input is now vcas, which makes that feedback negative. Fed from the middle of the vcasp stack, the start-up's pull-up left vcas 1.6 us late at ss_cold, so it is a long pfet from vddp.

## Hold delay device out of its model's range

An L=20 nfet in the delay of the bias holds failed the model's parameter check at ss, and a long nfet at the hold node bootstrapped it to 2.8 V (same scratch deck). The delay is now a short device at the hold node over an L=10 device, and the node peaks at vdd + 0.1 V.

## Print step used as the step limit

Without a step limit, ngspice kept every whole-pixel transient at the 2 ns print step, also through the 10 us of power-down. A 10 ns limit moves a held current by under 0.1 nA and cut a frames run of pattern 6 from 86 s to 50 s of analysis time (scratch copies of frames, run alone). The wakeup deck was checked against a 1 ns limit (within 0.03 nA).

## x above the cascode window on large no-pass currents

During the one preset tick after corner B is connected, the first stage can sink only its 13 nA, so a large current into x (I_A - I_B up to 340 nA) lifts x, and the preset captures the raised level. The class-AB stage then holds x near that level, up to 1.44 V at tt (pattern 5), where the memory cascode leaves saturation. The decision is still right, because x rising is a no-pass, and the memory is reset in the next step. This is still open.

## Dummy switched before its switch was off

With two local inverters, each sampling dummy's gate rose while its switch was still on, so the dummy's charge came from x and the compensation failed (+2.6 nA at 25 nA, memory_error). A third inverter now drives the dummy from the switch's own gate edge, so the dummy always turns on after the switch is off, whatever the line's edge.

## Pass-gate sampling switches split their charge

In each CMOS sampling gate the pfet half turned off first and shed its charge through the nfet half that was still on, so samp2's error moved by about 2 nA at 25 nA across corners (memory_error at tt, ss_cold and ff_hot). The sampling switches are now nfets with half-width dummies. The samp2 dummy has L=0.17 so that its charge matches the switch's share at high currents.

## samp1 injection into the divider

samp1's half charge on the divider node moved the storage gate by -12 to -16 mV through the divider (memory_error). A second samp1 dummy on the divider node now takes it.

## Boost glitch and a pfet boost at ff_hot

The inverted plate of the MIM boost pair fell before the other plate rose, which dipped the divider node and spiked the storage current to about 14 uA for a nanosecond (memory_error). A MOS boost with both devices then doubled its pfet part at ff_hot, because the pfet's channel depends on the level of x. The boost is now one nfet capacitor on the boost line, about 0.6 fC, which varies by about 8% over the corners (memory_error at the three corners) and loads the fine loop with under 1 fF.

## Leakage into x from idle switches

The threshold leg's thr_en switch (L=0.15) leaked 0.52 to 0.63 nA into x at ff_hot while off, which the memory stored as error (memory_error, ff_hot). It and the comparator's input switch now have L=0.5.


## Switch drivers dipped vddp as samp2 opened

In the pixel the memory held 333 nA for 350 nA, while memory_error, whose memory sat on its own ideal supply, held 348.6 nA (wakeup and memory_error at 350 nA). The memory's local switch drivers ran on vddp, and their edges dipped it by 40 mV just as samp2 opened, so the storage gate was captured against a low source. A 200 fF decoupling capacitor on vddp only halved the dip (23 mV, 341 nA held). The drivers now run on vdd, and the pixel holds 348.4 nA.

## Sinking clamp saturated at ss_cold

At ss_cold the first stage trips near 0.75 V, and the W=4 L=0.25 pfet clamp needed about 0.86 V from source to gate to sink 360 nA. Its gate sat at 8 mV, the first stage was saturated, and the loop gain at 350 nA was 0.31 (comparator_loop, no unity crossing). L=0.15 needs only 0.7 V but leaks 15 nA at ff_hot with its gate at its source. The clamp is now two W=4 L=0.18 units, which leak 0.13 nA each at ff_hot. At ss_cold 350 nA x then sits at 0.83 V, the loop gain is 9.9 and the phase margin 69.9 deg. This was the second recorded attempt on that row. The first was the single L=0.25 unit of the redrawn comparator.

## Second stage carried its decision into the next step

After a pass, o2 recovered only through the net 6 nA of M3A and M3B against M4, about 0.75 V/us, so at ff_hot it was still at 0.67 to 0.85 V when the next compare began and e was high through the preset. In no-pass steps with a large current into x, the first transient of the compare then pulled e up to 1.1 V (frames at ff_hot, pattern 8, with x, the comparator's stages, e and the counter saved). A pfet (W=0.42 L=0.5) now pulls o2 to vddp while cpre is high, so every compare starts with e low.

## Counter flag flipped by one Newton step

At reltol 1e-3 the pass counter's flag latch flipped within one 1.5 ns time step while count was low and every input was still, which set a false edge in pattern 8 at ff_hot (the last CI run, and a copy of that frame with the counter nodes saved). The same deck at reltol 5e-4, at 1e-4, or with a 5 ns or 2 ns step limit kept the flag low. The frame decks now run at reltol 5e-4, which costs about twice the analysis time (86 to 114 s a frame with three running at once).

## Boost too large for the fine step at ff_hot

With the W=0.64 boost, the stored current fell about 20% below the input after the boost at every corner, and at ff_hot the fine step (time constant about 110 ns at 25 nA) left 1.08 of the limit at 25 nA (memory_error, last CI run). This was the third recorded attempt on the row. A W=0.5 boost reads 0.48 of the limit at tt, 0.65 at ss_cold and 0.92 at ff_hot, worst over the five currents (memory_error, schematic). Two lengths of the samp2 dummy were tried with it and dropped: L=0.15 under-compensates at tt (1.25 of the limit at 350 nA), and L=0.16 at ss_cold (1.42 at 350 nA), so the dummy stays at L=0.17.

## Floating comparator gates coupled to the stage outputs

In the first drawing of the comparator, g4 (the second stage's class-AB gate, which floats during a compare) ran 1.0 fF beside o2 and took 0.28 fF from cpre against 0.06 fF from cpre_b, and g2 took 1.39 fF from o1. On the extracted comparator comparator_threshold read 35.9 nA at tt against 25.8 nA on the schematic. Removing single capacitors from the extracted netlist gave 32.1 nA without g4 to o2 and 30.0 nA without that and cpre to g4 (copies of comparator_threshold at tt). The redrawn comparator keeps o1 and o2 wiring off the floating gates (g4 to o2 0.31 fF, g2 to o1 0.54 fF) and reads 34.7 nA with the other drawn cells extracted.

## Switch unit nets coupled in one routing channel

The first switch unit ran its internal current nets and the four diagonal lines as eight adjacent metal2 tracks (out_low to sw 1.34 fF, in_low to ne and se 1.0 fF each). memory_error at ss_cold with the memory and the switch unit extracted stored 18.3 nA at samp1 for 25 nA and missed at 2.33 of the limit, against 0.28 with the memory alone extracted. Without the switch unit's capacitors between signal nets the same copy stored 24.7 nA.

## Sequencer tracks over the bias and input nets

The first drawn pixel ran the sequencer lines as metal4 tracks over the threshold mirror and past x. cmp_en coupled 2.1 fF into vbn, cpre 0.82 fF and cmp_en 0.58 fF into x, thr_en 0.73 fF into vcas, and count 2.06 fF into e (extracted pixel). At tt pattern 10 then gave no edge: in each passing step x fell too slowly for the first stage to trip within the compare. A copy of that frame without the pixel's capacitors to the sequencer lines set the edge, and so did the leaves extracted but joined without pixel wiring (frames, tt, pattern 10). The redrawn pixel runs the lower tracks over the top of the first row, above the mirror's metal3, on a vss metal3 shield that also covers the bias rows, keeps the sequencer lanes of the channel behind a vss lane, and places the power-down stage over the upper tracks. There cmp_en couples 0.11 fF into vbn, cmp_en 0.14 fF and cpre 0.18 fF into x, and thr_en 0.16 fF into vcas. count to e stays at 2.0 fF, almost all of it inside the pass counter. The edge bit is right at tt for patterns 5, 7 and 10.

The redrawn switch unit (out_low to sw now 0.51 fF, pairs not joined by a device at most 0.14 fF) brought memory_error at ss_cold and 25 nA from 6.03 to 3.59 of the limit with every drawn leaf extracted, but not under 1. Copies of that run with only the capacitors to vss removed, or with every capacitance on the current path scaled to a quarter, stored 24.0 and 23.6 nA, so the remaining miss is the total node capacitance on the path at 10 to 25 nA rather than coupling. This stays open.

## Comparator threshold set by the compare time

With its threshold leg at 20.7 nA, the schematic comparator trips at 25.8 nA of drawn current at tt when e is read 400 ns after the preset releases, as the counter reads it, and at 21.9 nA when it is read 900 ns after (copies of comparator_threshold). The trip hardly moves with M4 at 1.5 and 2 times its width, with M2 doubled, with C1 at 6 by 6 um, with the input switch at W=1, or with MP2 at 0.84 or 1.68 um (25.4 to 26.1 nA). The offset comes from how far x must move within the compare, so it grows with the drawn capacitance on x and in, to about 35 nA with the comparator drawn. On the extracted pixel at tt, pattern 2 (40 nA steps, with 10 nA held as 12 to 14 nA) still gives no edge. Moving count 25 ns later in the step did not change that frame (frames, tt, pattern 2, scratch copy of the sequencer). This stays open; the section 'Comparator threshold follows the level at which x samples' below traces the frame's miss further.

## Threshold leg dumped its drain charge into x

The threshold leg's switch sat between the leg's cascode and x. While thr_en was low the cascode drain rose to vddp, and when the switch closed at the start of the compare it dumped roughly 3 to 4 fC into x, in the no-pass direction. In a single-compare copy of comparator_threshold in which x starts from a set level and thr_en rises with cmp_en, as the sequencer drives them, the schematic comparator tripped at 42.7 nA with the leg switched and 34.4 nA with the leg on throughout (tt, x started at the comparator's preset level, 20 fF added on x and 10 fF on o1). Moving the switch to the leg's source side, between the mirror device MT1 and the cascode MT2, keeps the cascode's drain on x, so only the 0.13 V of the mirror's drain moves; the same copy then trips at 33.8 nA. That version was drawn and went through CI, and was reverted. The extracted pixel gave 3 wrong of 10 at tt (patterns 2, 7 and 9) and 9 wrong of 30 in edge_bits (the same three patterns at every corner): the charge had raised the trip at every current, and without it the trip at high currents falls below the 10 nA and 50 nA steps of patterns 7 and 9, while pattern 2 still gets no edge. stored_current_error at ss_cold also rose from 3.74 to 5.17 of the limit (25 nA), and at tt to 1.17 (25 nA). With the switch on the source side, the cascode's drain and the node between switch and cascode stay on x while the memory samples; that is the likely cause, not yet separated by a run. The leg keeps its drain-side switch until the comparator no longer depends on where x samples (below), and a drain-side fix must steer the leg's current rather than leave its drain at vddp.

## Comparator threshold follows the level at which x samples

x joins the comparator one tick (25 ns) before the preset ends. The preset loop pulls x towards the first stage's trip level with a time constant of C/gm, about 170 to 280 ns at the 13 nA first stage, so the compare starts with x still near the level at which the memory sampled: about 0.97 V for 10 nA and 0.78 V for 350 nA against a trip near 0.9 to 1.0 V (extracted pixel, frames, tt). The residue acts as an input offset that the net current must integrate away within the compare. In the single-compare copy above the schematic comparator's trip moved by about 5 nA for every 100 mV between x's start and the trip level (29.6, 34.4 and 39.3 nA with x 50 mV below, at and 50 mV above the trip, leg on throughout). This is why the extracted pixel misses pattern 2 (low currents, x above the trip) and, once the leg's charge is gone, pattern 7 (high currents, x below it).

One redesign was tried and not kept (attempt on main_function_tt and threshold_offset): a first stage of 44 nA (M2 W=1.68 L=1 straight from vbn), M1 at L=0.75, the preset held three ticks after x joins, a second stage balanced at the preset level with o2 preset near 1.1 V through a diode, and the clamp's nfet at L=0.15. In the single-compare copy the trip stayed within 17 to 27 nA for x starting anywhere from 0.75 to 1.0 V, the extracted comparator_threshold read 21.2 to 21.7 nA, and comparator_loop was met at every corner on the schematic (57 to 63 deg at 350 nA). The extracted pixel at tt then gave 5 wrong of 10 (patterns 2, 3, 5, 9 and 10 without an edge), with x, the stages, e and the counter saved: during the three preset ticks the net current flows through the diode-connected first stage and moves o1, so in a passing step the second stage is already driven the wrong way and o2 starts the compare at 1.5 to 1.7 V; without the class-AB gate on M4 it then takes longer than the compare to fall to e's trip. Keeping the class-AB gates instead let their preset switches kick vbn, which wandered over 100 to 140 mV in a frame (frames on the schematic, patterns 7 and 2). The next design has to hold the second stage neutral while x joins and keep every preset off vbn.

## Model settling at ss_cold

With the settling capacitance, divider share and boost averaged over the 15 and 25 nA fit runs, the pixel model stored 5.55 nA for 10 nA at ss_cold against 6.26 nA from the extracted cells, 0.71 nA apart where the limit is 0.3 nA (model_agreement). At ss_cold the reset leaves the storage below every input, and all three effective parameters of the one-pole description grow with the input. Taking only the capacitance as a line in the input overshot to 7.20 nA. The model now takes each of the three as a line in the input current, held above the highest fit current, and agrees within 0.17 nA at every corner (doc/pixel_model.md).

## Array model deck too slow with 16 of each

The first array_model deck held 16 memories and 16 comparators, each with its own bias block, and changed the drawn currents with alterparam. Every run of the bisection then parsed the whole deck again, the memory run took 226 s of analysis time, and each trip run about 90 s (tt, extracted, no mismatch), because every run evaluates every instance, idle or not, and the sequencer makes ngspice cut trtol to 1. The deck now holds eight of each, each memory shares the bias block of its comparator as in a pixel, the comparators wait in preset during the memory run, and the trip runs change the currents with alter, set xtrtol back to 7 and take steps of up to 10 ns. The trip of a comparator is unchanged by the longer steps (34.49 nA at 1 ns and at 10 ns, one comparator, tt, extracted, no mismatch), and one run now takes 110 to 150 s of analysis time (tt, two samples).

## memory_error judged the leaves rather than the drawn pixel

memory_error ran the six extracted leaves with 2 fF of estimated wiring on x, while frames runs the extracted pixel, and at 10 nA at tt the leaves read 1.48 of the limit. memory_error now instantiates the extracted pixel in place of the leaves, with the same array-edge lines and the same opposite extreme in step 1, and reads the held current from the storage replica as frames does. It reads, as a fraction of the limit at 10, 25, 60, 150 and 350 nA:

| Corner | 10 nA | 25 nA | 60 nA | 150 nA | 350 nA |
|---|---|---|---|---|---|
| tt | 2.90 | 0.49 | 0.56 | 0.62 | 0.24 |
| ss_cold | 0.39 | 1.00 | 1.24 | 1.14 | 0.63 |
| ff_hot | 3.35 | 0.52 | 0.02 | 0.30 | 0.09 |

At tt 10 nA is held as 12.90 nA, inside the 12.2 to 14.2 nA that frames holds after other step histories. model_agreement follows memory_error onto the drawn pixel. With the model's fit of the leaves it agreed within 0.031 nA at tt and 0.079 nA at ff_hot but missed at ss_cold (0.389 nA), where the reset leaves the storage at about the input and the fitted reset line placed it 0.7 nA lower. With the reset level as a power of the input it agrees within 0.26 nA at every corner (doc/pixel_model.md).

The extracted pixel carries 16.92 fF of wiring capacitance on x (5.3 fF of it to vss, 1.5 to 1.6 fF each to vbp and vcas), 5.74 fF on the storage gate g and 4.47 fF on the divider node h, besides the devices and the 34 fF divider (sum of the extracted capacitors on each net, frames at tt).

## Standing current from vbn

A standing sink under the storage, two W=1 L=2 nfets on vbn (about 40 nA) under a W=1 L=1 cascode on vcas, was added to a copy of the extracted pixel in frames at tt (patterns 2 and 7). The held currents less 40 nA then ranged from -6 to 47 nA for inputs of 10 and 50 nA, and the edge bit of pattern 2 was still missing. With vbn saved in the same run, vbn fell from 0.500 V to 0.470 V over the first three steps and moved by 4 mV between the end of the sample and the compare in step 1. A sink mirrored from vbn therefore changes by about 5 nA within a step and does not cancel. How far the sink's own gate load adds to vbn's drift was not separated by a run. A standing current needs a bias node of its own that no switch touches.

## Standing current and reset sink on the drawn pixel

Three cures of the slow low-current settling were tried as edits of the extracted pixel netlist in copies of memory_error (every corner, 10 to 350 nA). The added devices carry no drawn wiring. Each figure below is the held current less the standing current J read in the hold window, with its fraction of the limit.

| Trial | tt | ss_cold | ff_hot |
|---|---|---|---|
| reset sink at W=0.42 (about 42 nA) in place of W=1 | 10.04 nA at 10 nA (0.04), 23.6 nA at 25 nA (1.40) | 4.06 nA at 10 nA (5.94), 17.3 nA at 25 nA (7.71) | 11.64 nA at 10 nA (1.64) |
| J from vreset, a W=0.42 L=1 nfet under a W=1 L=0.5 cascode on vcas | 4 to 9 nA high at every current (up to 5.1) | up to 6.4 | up to 4.7 |
| J from a diode of its own (two W=1 L=2 pfets on vbp into a W=1 L=2 nfet), mirrored 1:1 under the same cascode | 7.77 nA at 10 nA (2.23), 60.13 nA at 60 nA (0.11), 351.6 nA at 350 nA (0.23) | 8.31 nA at 10 nA (1.69), 1.40 at 150 nA | 8.20 nA at 10 nA (1.80) |

With an ideal 40 nA sink from x to vss in the same copies, the storage settles at every corner (10 nA held as 10.41, 10.80 and 9.89 nA at tt, ss_cold and ff_hot), but samp2's step is then left: 60 nA is held as 61.37 nA at tt (1.14 of the limit) and 62.53 nA at ss_cold (2.11), and 150 nA as 153.76 nA at ss_cold (1.25). The dummies and the boost must therefore be trimmed again for I_A + J once a real sink is in.

None is kept. The smaller reset sink leaves the storage below the input at ss_cold, where it then rises too slowly. With either standing current the storage settled fast, but J read in the hold window was 4 to 7 nA lower at 150 and 350 nA than at 10 to 60 nA, so it is not yet independent of x's level or of its bias, and the low currents then settle from below. A copy of the 60 nA and 150 nA runs of the diode-biased trial with the bias nodes saved showed why J moved: at the end of the sample vbp sat at 0.9015 V and 0.9099 V and vcas at 0.8645 V and 0.8795 V in the two runs, whose step 1 differ (350 nA before 60 nA, 10 nA before 150 nA), and J's own diode followed by 5 mV. The pixel's bias nodes thus carry millivolts of the previous step's history. A weak-inversion sink at 40 nA moves by 0.1 nA for about 0.1 mV on its gate, so a standing current that cancels within 0.1 nA needs a gate that is held still for the whole step (a sampled bias, for example), or a source outside the pixel, and the reset level has to be set again for I_A + J.

## Sample timing against the low-current settling

The 1 MHz tick table was varied in copies of memory_error on the extracted pixel (every corner, 10 to 350 nA), with samp2 kept at tick 18. Each entry is the worst fraction of the limit, with the current where it falls.

| Table change | tt | ss_cold | ff_hot |
|---|---|---|---|
| none (mreset to tick 2, samp1 to tick 8) | 2.90 at 10 nA | 1.24 at 60 nA | 3.35 at 10 nA |
| mreset to tick 1 | 1.03 at 25 nA | 5.85 at 25 nA | 1.73 at 10 nA |
| mreset to tick 3 | 4.20 at 10 nA | 2.63 at 10 nA | 4.45 at 10 nA |
| samp1 to tick 12, boost at 13 | 2.19 at 10 nA | 1.67 at 25 nA | 2.52 at 10 nA |
| samp1 to tick 5, boost at 6 | 3.42 at 10 nA | 1.38 at 60 nA | 3.98 at 10 nA |

A shorter reset leaves the storage nearer the input at tt and ff_hot but below it at ss_cold, where it then rises too slowly, and moving samp1 only trades the coarse step against the fine one. No timing of the present memory meets the row at every corner, and the table is unchanged.

## x coupled into the storage's floating nodes

Bright scenes whose corners differ by 10 nA set the edge bit at every corner: 300, 310, 300 and 310 nA (pattern 11) passed in steps 5, 7, 9 and 12, where corner B is 10 nA brighter, and a flat 350 nA scene passed four times at ff_hot. With x, the comparator's stages, e, the counter and the four line currents saved in one frame (extracted pixel, tt, pattern 11), the held current read through the storage replica fell from 300 nA at the end of the sample to 280 to 284 nA once x had risen from its sampled level (0.78 to 0.80 V) to the compare level (0.93 to 0.98 V), and by up to 22 nA in the steps that sample 310 nA. The storage gate g and the divider node h rose together by 2 to 4 mV. The line currents matched the photocurrents within 0.5 nA where sel1 falls and ran about 2 nA high where it rises. The trip in a frame therefore sat near 0 nA instead of 20 nA, and the small direction-dependent parts decided the compares.

The path was wiring capacitance from x into the floating nodes: 0.342 fF to h and 0.110 fF to g in the extracted pixel, from the x track that runs under the divider capacitor and beside h's via stack and switch-row bus, and from samp2's own terminals. With only those two capacitors removed from a copy of the extracted netlist, the held current moved by 1 to 3 nA in the compare and pattern 11 gave no edge. Cutting the extracted nets into pieces in Magic located the coupling before each change was drawn.

The memory now has a vddp metal2 shield over the x track and the cascode drain, with a metal1 guard on it between the track and h's bus, h's via stack on the bus instead of beside the track, and samp2's x side on local interconnect with its via 0.55 um clear of the h side. The extracted pixel carries 0.116 fF from x to h and 0.017 fF from x to g, and g and h gain 0.8 fF and 0.3 fF to vddp. Pattern 11 gives no edge at tt, ss_cold and ff_hot, and patterns 7 and 9, a flat 350 nA scene and, with the far lines and the neighbours' x held at 1.0 V, flat 300 nA, patterns 7, 9 and 11 and 300, 300, 300 and 340 nA give no edge at ff_hot (frames on the extracted pixel and copies of its ff_hot run with the corner currents or the far lines changed). memory_error on the extracted pixel reads 2.97 of the limit at 10 nA at tt, from 2.90, and at ss_cold 1.96 at 25 nA and 1.15 at 10 nA, from 1.00 and 0.39, while 60 to 350 nA improve to 0.44 to 0.88. At low currents the storage has not settled when samp2 opens (design review R11), and x, still moving with the difference, used to pull g and h after it, which hid part of that error in the hold window.

With the shield alone, pattern 11 still set the edge at ff, 1.9 V and 0 C (crossings configuration). With the same signals saved there, samp2's step left 300 nA held as 296.7 nA, x's rise to the compare level took it to 289 to 290 nA, and within the compare it drifted by 2 to 4 nA, down where sel1 fell and up where it rose, following vcasp, whose 8 nA sink has its gate on vbn. With vbn held by an ideal source in a copy of that run the drift was gone and pattern 11 passed once, in step 7. A 5 times stronger vcasp bias made the drift larger, and an ideal 50 fF on vcasp did not clear the edge, so neither was drawn. The section below finds what moved vbn.

## sel1_b's track beside the reference

The metal4 track of sel1_b ran beside iref's at the bottom of the sequencer band, 0.33 um apart across the whole pixel, which put 4.8 fF between them in the extracted pixel. Every select change in which sel1 falls lifted iref by about 70 mV, and every one in which it rises pulled it down by as much, and iref then took the whole compare to recover (frames, ff at 1.9 V and 0 C, pattern 11). iref is the gate of the threshold leg's mirror and of the pair that makes vbn, so the threshold current fell in the steps where sel1 falls and rose in the others, and vbn, vbp, vcas, vcasp and vreset moved with it. That is why the trip in a frame followed the direction of the select change. With that one capacitor removed from copies of the extracted netlist, pattern 11 gave no edge at ff, 1.9 V and 0 C, and at tt pattern 12 set its edge while pattern 10 lost it, since the low threshold in its four passing steps, all of them steps where sel1 falls, had been what let its 50 nA steps at 10 nA pass. A vss track now runs between iref and sel1_b, tied to the shield under the band, and the band is one track taller.

With the vss track drawn, frames on the extracted pixel give patterns 2 and 10 wrong at tt and ff_hot and pattern 2 wrong at ss_cold, and pattern 11 is right at every corner and at all six crossings (commit of the track, frames and the crossings configuration). Pattern 10 now misses where it used to pass. In its four passing steps x falls from the start of the compare, but slowly at 10 nA, and o2 is still at 0.88 to 1.20 V when the counter reads e at tt, against the output inverter's trip near 0.8 V (a copy of the tt run with o2 and e saved). This is the comparator's low-current trip, which stays open (the sections on the comparator threshold above), and it reaches patterns 2 and 10 alike now that the select change no longer lowers the threshold in one direction.

## Threshold leg's switching charge held the trip high

A copy of the tt run of pattern 2 on the extracted pixel, with current probes on the threshold leg, the memory's cascode and the comparator input, showed the leg delivering 28.5 to 31.8 nA into x over the compare instead of 20 nA, decaying from the moment thr_en closed. While the leg was switched off, its cascode drain and the node between its two devices sat near vddp, and their charge came out through x once it was switched on. With 10 nA held as 14.5 nA, the 40 nA steps of pattern 2 left about 7 nA of net current to decide, and x hardly moved. The leg now feeds the comparator input and is never switched. While the memory samples, the input is held by the comparator's preset, which takes the leg's 20 nA, and from the moment x joins the leg reaches x through the input switch. The thr_en line is gone from the sequencer and the pixel.

## Comparator preset held with x joined

The comparator's trip depended on where x sampled because x joined one tick before the preset released (section 'Comparator threshold follows the level at which x samples'). Holding the preset longer with the old devices made it worse: released at tick 25, 27 or 29 instead of 21, patterns 3 and 12 lost their edges at tt as well (copies of frames on the extracted pixel with a changed sequencer), because the 13 nA first stage neither settled x within the preset nor kept o1 near its trip, and every preset of the class-AB gates still charged vbn.

The comparator now joins x at tick 20 and holds the preset until tick 25, so that the diode-connected first stage takes the net current of x and x settles on the level at which the first stage balances it. At release the first stage is balanced at exactly zero net current, whatever the level at which x sampled. The presets of the class-AB gates g2 and g4 go to vbc, the node of the comparator's own bias leg (MB1 from vbp into the diode MB4), so vbn no longer takes their charge. The second stage is two units of M1's device against M4 at four times the length of M2's device, so that at zero net current o2 rests high and e low. Before the layout was changed, the edit was tried on a copy of the extracted netlist: 12 of 12 patterns right at tt, ss_cold and ff_hot with a 54 nA bias leg and the leg wired to the input, and 2 of 12 wrong at tt when the leg stayed switched on x. As drawn, the pixel gives every pattern right at tt, ss_cold and ff_hot and patterns 10 and 11 right at all six crossings, a flat 350 nA scene and, with the far lines at 1.0 V, a flat 300 nA scene and pattern 7 give no edge at ff_hot (copies of the ff_hot run), and the array model's trips where sel1 rises and where it falls agree within 1.2 nA at every corner (CI at commit 341c8de, make crossings and array_model at ss_cold and ff_hot).

The change moved the memory's low-current error. The comparator now holds x near its own balance level through the compare, 0.79 V in memory_error at ss_cold against 1.08 V before, in the 350 nA step that precedes the 10 nA sample. The reset of the next step starts from there, reaches its own equilibrium on the on side of 10 nA (the storage at 236 nA at the end of the reset, against 41 nA before), and the storage settles down from it too slowly: 10 nA is held as 13.9 nA at ss_cold where it was 8.5 nA, and as 14.1 and 14.2 nA at tt and ff_hot (memory_error, CI at 341c8de; x and the reset level from copies of the ss_cold run with the bias nodes, x and the storage gate saved, on the comparator drawn with one second-stage unit and release at tick 24, which held 10 nA as 13.9 nA as well). The earlier result had depended on a reset that did not finish from a high start. The model, fitted from 15 nA upward, stores 14.24 nA at ss_cold, 0.33 nA from the transistors, so model_agreement misses there. A reset one tick shorter held 13.2 to 13.6 nA and one tick longer 14.5 to 14.9 nA (copies of memory_error with a changed sequencer), so neither was kept. Both rows stay open with the memory's settling (design review R11).

## Bias leg drawn as one wide pfet

MB1 was first drawn as one W=3 L=2 pfet to stand for three W=1 L=2 vbp units. It carried 23 nA where the three units carry 54 nA (a dc deck of the two legs at tt, ss and ff), since the kit's models are binned by width, and pattern 2 at tt then gave no edge on the extracted pixel. The leg is now one W=1 pfet with its length set for the current it must carry.

## Threshold spread from the comparator's decision time

With a 50 nA bias leg and the preset released at tick 27, comparator_threshold read a sigma of 3.00 nA at tt over 30 samples (mean 23.0 nA), against 1.15 nA for the same samples when e is read 1.5 us after release instead of 250 ns (copies of the sample runs). Across the samples the trip followed the bias leg's voltage vbc, from 17.2 nA at 0.578 V to 29.1 nA at 0.541 V, while o1 rose by the same 75 mV in every sample: the spread came from how fast the stages resolve a few nA, set by the mismatched bias current, and not from a static offset. A smaller capacitor across the clamp resolved faster but took comparator_loop under 45 degrees at ff_hot and 350 nA, autozeroing the second stage as well left the sigma at 2.1 nA, and a larger second stage alone at 2.3 nA. A 170 nA leg (W=1 L=0.5) with release at tick 24, which leaves 325 ns to the count, read 1.81 nA in the copies and 1.54 nA on the drawn comparator with one second-stage unit a side, but that comparator tripped at 15.4 nA on average and at 13.6 to 14.8 nA in the array model's frames, which then counted 19 and 20 spurious edges. The kept design returns to two units of M1's device in the second stage, against M4 at L=3.5 (21.5 nA mean in the copies at L=4, 20.0 nA at L=3), and releases the preset at tick 25: comparator_threshold reads 1.35 nA at tt, and the array model's trips are 19.9 to 21.9 nA.

## Bench photodiodes without junction capacitance

Every bench, the neighbour stub and the array model's deck wrote the kit's photodiode as `area=400e-12 perim=80e-6`. The kit's card takes its dimensions in micrometres, so those photodiodes had about 6e-5 fF, and every figure up to commit 893c221 came from photodiodes without capacitance. Written as `area=400 perim=80` the device has 80 fF at 0.5 V reverse bias (tt, 27 C), but then no bench that starts in power-down finished: memory_error did not reach 100 ns of its 2.6 us in 10 minutes. In power-down the own photodiode sits at about 0.32 V forward, and the run stalled when it left forward bias, at 0.2674 V, which is fc · php. ngspice 45 charges a sidewall junction biased beyond fc · php with the bottom junction's F1 factor (src/spicelib/devices/dio/dioload.c of the ngspice sources), and the kit card's mj of 0.49 against mjsw of 0.2 makes that a step of about 2 fC in the junction's charge, which the time step then crosses in femtosecond steps. One 20 by 20 um diode swept from 0.4 V forward to 0.4 V reverse through 1 Mohm stalled the same way, with reltol 1e-4 or 5e-4 and with gear or trapezoidal integration; mj equal to mjsw, or the sidewall alone with php moved, did not stall.

The bench photodiode (bench_photodiode in benches/bench_lib.spice) is now the kit device for the bottom junction and the kit card's sidewall parameters as a junction of their own, which ngspice charges with its own F1. tests/photodiode.test holds it to the kit device: the same capacitance and, forward, the same current within 0.5% at 0, 27 and 70 C. With it, comparator_threshold reads trips of 14.8 to 20.2 nA (mean 18.2 nA, sigma 1.38 nA) where the photodiodes without capacitance gave 18.6 to 23.7 nA (mean 21.7 nA, sigma 1.35 nA), and the array model's trips where sel1 rises and where it falls moved apart, 17.9 and 19.0 against 22.1 and 23.5 nA at tt (CI at commit a1863a3, extracted pixel).

## Model's samp2 step at 10 nA

With the photodiodes corrected, model_agreement read 0.230, 0.266 and 0.025 nA at tt, ss_cold and ff_hot (CI at commit a1863a3). The model's current at each averaging window of the 10 nA run (after the reset, at samp1, after the boost and at 450 ns) lay within 0.04 to 0.10 nA of the transistors', so the settling from the reset level was not what differed. samp2's step was: the transistors step by 0.35, 0.37, 0.45, 0.79, 1.15 and 0.51 nA at 10, 15, 25, 60, 150 and 350 nA at tt (2.5% of the storage current at 10 nA, 0.14% at 350 nA), and the least-squares line through 15 to 350 nA put 0.62 nA at 10 nA; at ss_cold 0.96 nA against 0.59 nA. The line now passes through the step at the highest settling current (25 nA) with one slope fitted above it and one below it, and 10 nA stays out of the fit. Refitted from the logs of the same run, the model and the transistors differ by 0.064, 0.125 and 0.060 nA, and the CI run at commit 4ae64ff read the same (doc/pixel_model.md).
