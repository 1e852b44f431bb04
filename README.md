# Ashlit

Ashlit is an edge-detecting pixel macro for an always-on vision-sensor chip, in SKY130 (nfet_01v8 and pfet_01v8, one 1.8 V supply). Each pixel stores one diagonal neighbour's photocurrent in a voltage-boosted two-step switched-current memory, subtracts the next neighbour's current in the same storage transistor, compares the difference against a 20 nA threshold, and sets its edge bit when four of the twelve compares of a 13 us frame pass. A SystemVerilog sequencer at the array edge makes the phase lines and runs inside the ngspice transient through d_cosim.

```
 own photodiode -> switch unit --out--> one of nw ne sw se (to that neighbour's X)
                  (common-gate nfet,
 nw ne sw se ---> CMOS pass gates) --in--> X <-- memory (pfet storage + cascode,
                       sel1 sel0           |       two-step switches, boost, reset)
                                           +--cmp_en--> comparator (class-AB inverter,
 iref (20 nA) -> threshold mirror -> bias nodes         feedback clamp, preset)
                  threshold leg (20 nA) --------------> comparator input
 pd, pd_b -----> power-down stage (gated vddp, bias hold)      | e (high on a pass)
 clk 40 MHz ---> sequencer (array edge) -> phase lines -> pass counter -> edge -> edge latch
```

## Results

Every figure below comes from one `.ci/run` on a clean clone at commit 4ae64ff, whose `signoff run signoff/ashlit.toml` ran at tt, ss_cold and ff_hot on the extracted layout of every cell (capacitance only), with the bench photodiode of benches/bench_lib.spice (the kit's photodiode junctions of 20 by 20 um, about 80 fF at 0.5 V reverse); the array-edge buffers are the kit's cells extracted from the kit's layout. The schematic figures in the last column come from the runs named in doc/failures.md, on the schematic of the earlier comparator. doc/datasheet.md holds the same figures with the corner of each worst case.

| Row | Limit | Figure, extracted | Bench | Schematic |
|---|---|---|---|---|
| stored_current_error | at most 1 of limit | on the drawn pixel, 4.25 at tt, 3.98 at ss_cold and 4.40 at ff_hot at 10 nA, and up to 1.43 at 25 nA and 1.08 at 60 nA (missed); in frames the held current of any step, worst over the patterns, is 4.58 of the limit at tt, 4.24 at ss_cold and 4.76 at ff_hot | memory_error | worst 0.92 (ff_hot) |
| memory_loop_stability | at least 45 deg | 86.2 to 87.7 deg | memory_loop | 82 to 86 deg |
| comparator_loop_stability | at least 45 deg | lowest 48.5 deg (ff_hot, 350 nA) | comparator_loop | lowest 50.8 deg |
| main_function_tt | 0 wrong | 0 of 12 | frames, tt | 0 of 10 (patterns 1 to 10) |
| edge_bits | 0 wrong | 0 of 36 | frames | 0 of 20 at tt and ff_hot (patterns 1 to 10) |
| wakeup | at most 2 us | no figure at 10 nA (10 nA held too high at the first sample); 1.45 us at 350 nA at every corner (missed) | wakeup | 1.45 us at tt, 10 nA |
| powerdown_current | at most 1 nA | 0.071 nA | powerdown, ff_hot | 0.074 nA |
| active_current | at most 2 uA (stretch 1 uA) | 1.22 uA (stretch missed), the pixel's supply plus 1/16 of the row buffers, whose bench lines carry 3 fF for each other pixel of the row, less than the 13.5 to 19.9 fF of extracted wiring on each phase-line pin of the drawn pixel | active, tt | 0.47 uA |
| threshold_sigma | at most 2 nA | 1.38 nA over 30 samples (trips 14.8 to 20.2 nA, mean 18.2 nA) | comparator_threshold, tt | 1.09 nA |
| edge_bits_2mhz (stretch) | 0 wrong | 2 of 4 at every corner | frames_2mhz | 2 of 4 |
| model_agreement | at most 0.3 nA | 0.064 nA at tt, 0.125 nA at ss_cold, 0.060 nA at ff_hot (model against the extracted pixel) | model_agreement | |
| spurious_edges | at most 3 pixels | 0 and 3 in the two samples at tt (model, with the memory offset and the trips where sel1 rises and falls from five extracted pixels a sample) | array_model | |
| sequencer_bench | 0 checks | 0 | sequencer_bench | |
| sequencer_reset | 0 outputs | 0 | sequencer_reset | |
| sequencer_route | 0 violations | 0 | sequencer_flow | |
| sequencer_slack_slow, sequencer_slack_fast | at least 0 ns | 0.973 ns and 0.303 ns, both hold | sequencer_flow | |
| sequencer_derate | at least 5% | 5% | sequencer_flow | |

`signoff run signoff/pixel.toml` ends SIGNOFF PASS: every drawn cell is clean in DRC and matches in LVS, and the extracted pixel sets the edge for pattern 10 at tt. Every pattern, from 40 nA steps at 10 nA (patterns 2 and 10) to bright scenes whose corners differ by 10 nA (pattern 11), is right at every corner. The comparator joins X while its first stage is still diode-connected, so it balances at zero net current whatever the level at which X sampled, and its trip at 300 nA in a frame is 19.9 to 21.9 nA whether sel1 rises or falls. The stored current misses at low currents in the drawn pixel, and with it the wake-up time and, at ss_cold, the model's agreement. The four planted faults (two in circuits, one in the layout, one in the sequencer) are each caught in the same run. The whole of CI took 21 min 8 s on 8 cores. Every open row and part is listed with its reason in signoff/pending, which CI prints.

## Layout

The pixel core is drawn by Magic Tcl scripts under layout/: one script a leaf cell, and layout/pixel.tcl, which places the six leaves in two columns and wires them by coordinates read from the leaves' port labels. Devices come from the kit's generators, and layout/draw.tcl holds the few drawing primitives that the leaf scripts share. The sequencer lines cross the pixel as horizontal metal4 tracks over the first row, on a vss metal3 shield that also covers the bias rows, with a vss track between the reference line iref and sel1_b. The threshold leg's output climbs the channel beside the switch unit to the comparator input. `signoff run signoff/pixel.toml` checks every drawn cell with the kit's KLayout deck and Magic's full rules, matches it against its schematic with netgen, and simulates pattern 10 on the extracted pixel. signoff/ashlit.toml simulates the same extracted netlists (capacitance only) in every row.

The areas are the lvs check's figures in the last CI run of signoff/pixel.toml.

| Cell | Area (um2) | Notes |
|---|---|---|
| memory | 176.4 | each sampling switch beside its dummy, divider MIM over the storage pfets |
| comparator | 248.4 | three MIM capacitors over the devices, o1 and o2 kept off the floating gates g2 and g4, the bias leg of the presets in a column of its own |
| threshold_mirror | 217.7 | reference and threshold legs side by side with a dummy at each end of both rows |
| switch_unit | 151.5 | each ring of four pass gates laid as a chain, shields between unrelated tracks |
| power_down | 108.3 | header on its side, 4 um of metal to both rails |
| pass_counter | 185.5 | two nfet rows and one pfet row |
| pixel | 1982.9 | 48.60 um by 41.10 um, over the 40 um aim |

![pixel layout](doc/pixel_layout.png)

The picture is rendered from build/layout/pixel.gds by `make doc/pixel_layout.png`.

## Set-up

The project needs the SKY130 kit under $PDK_ROOT, xschem, ngspice 45 with Verilator, Magic, Tcl 8.6, and `signoff`, the project's sign-off tool (which brings its own KLayout and netgen runs). Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure stands in signoff/pending.

One whole-pixel frame at the typical corner, printing the edge bit (PATTERN from 1 to 12):

    make frame PATTERN=1

The tests, which CI runs:

    make test

The drawn cells, written to build/layout by one Magic Tcl script a cell (`make all` runs it too):

    make layout

The 16x16 array model at the typical corner, both mismatch samples of the spurious-edge row (about 5 minutes on two cores):

    make array

The crossings of the specification's ranges, outside CI (about 5 minutes on four cores; doc/crossings.md holds the last results):

    make crossings

Bad inputs and mode changes, one whole-pixel run each at tt outside CI (doc/robustness.md holds the last results):

    make robustness

The datasheet's plots, from the output folder of one `signoff run signoff/ashlit.toml` (gnuplot is needed):

    make plots RUNS=build/signoff/ashlit

The sequencer's benches need Icarus, and the flow needs OpenROAD under $FLOW_HOME. Each is also a command bench of signoff/ashlit.toml with no corner (`signoff sim signoff/ashlit.toml sequencer_bench --corner tt`).

| Target | Run | Figures |
|---|---|---|
| `make sequencer_bench` | self-checking testbench around rtl/sequencer.sv and the pixel model at zero error parameters, covering both tick tables, the mask order, the reset step, frame end and power-down, and the twelve patterns in both tables. A failed check prints a FAIL line. | failures |
| `make sequencer_reset` | every output checked for x or z at every clock from the first reset, including a reset in mid-frame | unknown_outputs |
| `make sequencer_flow` | the stock OpenROAD flow on sky130hd (about 2 minutes on 2 cores), then OpenSTA on 6_final.odb at the slow and the fast corner, one at a time, with a 5% derate | route_violations, worst_slack_slow_ns, worst_slack_fast_ns, derate_pct |

## Folders

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics: switch_unit, memory, comparator, threshold_mirror, power_down, pass_counter |
| pixel | pixel.spice, the leaves joined (the drawn pixel replaces the wire-load estimates) |
| layout | Magic Tcl scripts, one a leaf cell, and pixel.tcl, which places and wires the leaves |
| crossings | the configuration that adds the crossing corners to the signed-off one |
| robustness | the configuration that adds the bad-input and mode-change bench to the signed-off one |
| rtl | sequencer.sv, its d_cosim wrapper and its SDC |
| model | pixel_model.sv (the real-number pixel model, described in doc/pixel_model.md), its parameter-file reader and the stored-current bench of model_agreement |
| benches | ngspice decks named after the rows they serve, their shared parts, counter_check, a block bench of the pass counter run by hand, and the sequencer's Icarus benches |
| scripts | patterns.tcl (pattern table to deck parameters), figures.tcl (figures from bench logs), crossings.tcl (crossing table), model_agreement.tcl and model_fit.tcl (the model's fit and agreement bench), array_model.tcl (the array model bench), plots.tcl (the datasheet's plots), layout_png.py (the pixel's picture, rendered by KLayout), logic_bench.tcl (the sequencer's Icarus benches), sequencer_flow.tcl, sequencer_sta.tcl and flow_reports.tcl (the stock flow, its timing and its reports) |
| tests | tcltest files and their cases, and the planted faults under tests/faults |
| signoff | ashlit.toml (every row of the specification), pixel.toml (DRC, LVS and the drawn pixel's own row), the locked limits and the pending list |
| doc | datasheet, design review table, design failures, crossings, robustness, the pixel model and the array model, and the plots |
