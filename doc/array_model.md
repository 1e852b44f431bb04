# Array model

The array_model bench judges the specification's spurious-edge row. It measures, on extracted pixels with mismatch, how far corner B must exceed the stored current before e rises, once in a step where sel1 rises and once in a step where it falls. It then draws a 16x16 array of the real-number pixel model from the spread of those trips and of the memory offset, runs one frame under flat light and counts the edge bits that no real edge explains. scripts/array_model.tcl is the bench command. It runs once for each mismatch sample of the row, on the cells that signoff extracts (the pixel as drawn, the switch unit and threshold mirror of the neighbour stubs, and the kit's line buffer).

## Block runs

Each instance is the extracted pixel with the surroundings that frames gives it: its own photodiode at the array's light (300 nA), its own array-edge reference sink, the four neighbour stubs with a load stub on every line that does not face the pixel, and one more bias block for the stubs. Its 16 lines pass through the array edge's kit buffers and row loads, which the script copies from every element of benches/array_edge.spice that names a line. The memory, the comparator, the threshold leg and the switch unit therefore all sit on the one x of a drawn pixel.

Every pixel is simulated in a deck of its own. A deck with several pixels takes the time steps of all of them, and four pixels in one deck took twice as long as four decks of one (ff_hot). Every pixel's deck includes a copy of the run's header whose seed line is set to 1000 times the sample's seed plus the pixel's number, because ngspice keeps the first seed that it reads. Each pixel thus draws its own mismatch, and the same draw in every halving.

### Phase lines

benches/phase_lines.sv runs rtl/sequencer.sv in Icarus through one frame at the 1 MHz table and prints the 16 pixel lines at every tick. The script cuts the reset step and steps 5, 6 and 7 from that frame and writes one PWL source a line, each change ramping over 200 ps as the array edge's bridges do. The run starts with the pixel powered in the reset step, so its bias is settled from the operating point and no wake-up precedes the sample. Step 5 starts on NW, where the reset step ends, and ends on NE, where step 6 starts, so no select line moves at the joint. The script refuses a splice whose joint would move one.

| Step | Corner A | Corner B | sel1 | Use |
|---|---|---|---|---|
| 5 | NW | NE | falls | runs ahead of step 6 as in a frame |
| 6 | NE | NW | rises | rising trip |
| 7 | SW | SE | falls | falling trip |

The corners of steps 6 and 7 differ, so both are bisected in one run. NE and SW carry the light, NW carries the light plus the rising step's difference and SE the light plus the falling step's difference.

A pixel without mismatch at tt, on the extracted cells of commit a242eed (before the vss track between iref and sel1_b), shows what the cut costs. With the sequencer in the loop through d_cosim for a whole frame after power-down, as frames runs it, e rose at a difference of 36 to 37 nA in step 6 and 10 to 11 nA in step 7. With the reset step and steps 1 to 7 cut from the logic simulation, the figures were the same. With steps 5, 6 and 7 they were 37 to 38 nA and 11 to 12 nA, and without step 5 they were 34 to 35 nA and 13 to 14 nA, because step 6 then starts with a select edge (NW to NE) that a frame does not have there.

### Reading and bisection

The held current is read 15 ns after samp2 opens (tick 18) from a 0 V source in series with the source of the storage pfet (gate g, drain d1), which the script adds to its copy of the pixel netlist. A replica outside the pixel would draw a mismatch of its own. e is read where count rises through half the supply (tick 37), as the pass counter reads it. The deck runs at reltol 5e-4, as frames does. At 1e-3 the held current moved by 1.2 nA.

The bisection runs in the script, one ngspice run a halving for each pixel. A pass (e above half the supply) puts the trip below the difference tried. Seven halvings between -112 and 56 nA give a resolution of 1.3125 nA, and a difference within one step of either bound fails the run. The low bound reaches a memory that holds about 100 nA short of its input, so that a failed memory, such as the planted one, still gives a figure. The held currents of the last halving give the memory offset.

| Figure | Definition |
|---|---|
| memory_offset_mean_na, memory_offset_sigma_na | held current less 300 nA, the mean of steps 6 and 7, over the pixels (sample sigma) |
| trip_rising_mean_na, trip_rising_sigma_na | difference at which e rises in step 6, less that step's memory offset (I_B less the stored current) |
| trip_falling_mean_na, trip_falling_sigma_na | the same in step 7 |
| trip_resolution_na | bisection step |

A sampled run must have MC_MM_SWITCH=1 in its header, and the memory offset and both trips must each spread by more than 0.05 nA, since pixels that shared one draw would agree to the last digit. A failed simulation, a missing or unparsed figure, an ngspice error line or a difference at a bound ends the run with a non-zero exit.

## Array

model/array_tb.sv places 16x16 instances of model/pixel_model.sv under rtl/sequencer.sv and runs one frame at the 1 MHz step clock in Icarus (`iverilog -g2012`). Pixel (r, c) sits at (r + 1, c + 1) of an 18x18 light grid and reads the grid's four diagonal neighbours of that point. The outer ring of the grid is the ring of lit dummy pixels, so every border pixel reads four lit neighbours like any other, and every border line has a source and a sink.

The script draws every value with Tcl's generator, seeded from the run's own seed, and writes them to array_parameters.txt in the run folder, where the testbench reads them. Each value is drawn on its own.

| Value | Draw | Model variable |
|---|---|---|
| light of every grid point, ring included | 300 nA, sigma 5 nA | i_nw, i_ne, i_sw, i_se |
| memory offset of every pixel | measured mean and sigma | injection_offset |
| rising trip of every pixel | measured mean and sigma | rising_offset, as the rising less the falling trip |
| falling trip of every pixel | measured mean and sigma | comparator_offset, as the falling trip less the model's threshold |

The model applies the rising trip in steps 6, 8, 10 and 11, where sel1 rises, and the falling trip in the other eight. Steps 1 to 4, where sel1 holds, are not measured by the bench. In the pixel without mismatch above, bisected with the reset step and steps 1, 2 and 3 of a frame, e rose at 15.5 to 16.6 nA in step 3 (sel0 falls) and 21.1 to 22.3 nA in step 2 (sel0 rises), against 11 to 12 nA in step 7 and 37 to 38 nA in step 6, on the same earlier cells. There both lay nearer the falling trip, which was then the lower one, and the model placed them 4 to 11 nA low. On the present layout the falling trip is the higher one, and steps 1 to 4 have not been measured again.

The memory is measured at the array's light level only, so its error enters the model as an offset and gain_error keeps the model's value. The testbench writes the edge bits to edge_bits.txt while frame_done is high.

## Counting

A pixel's neighbourhood holds a real edge when the brightest and darkest of its four diagonal corners differ by at least 40 nA, the specification's edge step. Such a pixel is left out whatever its edge bit, and every other pixel whose edge bit is set is a spurious edge. The bench prints the count as spurious_edges, the number of pixels left out as real_edge_pixels, and the number of set edge bits as edge_bits_set.

## Results

The tt figures below come from the CI run at commit 4ae64ff (`signoff run signoff/ashlit.toml`), where the row is judged, and the ss_cold and ff_hot figures from `signoff sim signoff/ashlit.toml array_model --corner ss_cold` and `--corner ff_hot` at the same commit, outside CI. All are on the extracted cells (capacitance only) with the bench photodiodes of about 80 fF, two mismatch samples (seeds 1 and 2) at each corner.

| Figure | tt, 1 | tt, 2 | ss_cold, 1 | ss_cold, 2 | ff_hot, 1 | ff_hot, 2 |
|---|---|---|---|---|---|---|
| memory_offset_mean_na | -3.17 | -0.62 | -1.23 | 1.70 | -3.87 | -1.68 |
| memory_offset_sigma_na | 4.40 | 6.62 | 4.62 | 6.90 | 3.93 | 6.03 |
| trip_rising_mean_na | 19.02 | 17.92 | 19.44 | 17.91 | 20.04 | 19.08 |
| trip_rising_sigma_na | 1.31 | 0.99 | 1.25 | 0.82 | 1.40 | 0.52 |
| trip_falling_mean_na | 23.45 | 22.07 | 23.10 | 21.92 | 24.62 | 23.30 |
| trip_falling_sigma_na | 0.88 | 0.85 | 0.96 | 0.88 | 0.75 | 1.23 |
| real_edge_pixels | 0 | 0 | 0 | 0 | 0 | 0 |
| spurious_edges | 0 | 3 | 0 | 2 | 0 | 2 |

The trip where sel1 falls lies 3.7 to 4.6 nA above the one where it rises at every corner; with bench photodiodes without junction capacitance the two agreed within 1.2 nA (commit 341c8de), so the difference came with the photodiodes' capacitance; which path carries it was not separated by a run. The spurious edges come from the memory's spread, and sample 2 at tt reaches the limit of 3. Each sigma comes from five pixels and has a standard error of about 35%.

With the earlier comparator, which joined x one tick before its preset released and whose threshold leg was switched onto x, the same bench read 21.4 to 22.0 nA where sel1 rises and 29.7 to 30.3 nA where it falls at tt (commit 5a58260), and no spurious edge. Before the vss track between iref and sel1_b, it read falling trips of 6.4 to 10.1 nA and rising trips of 33.7 to 35.2 nA, and counted 9 to 48 spurious edges a sample at the three corners (commit a242eed). That was the fault the bench was changed to see (design-failure log, 'sel1_b's track beside the reference').

The memory offset sigma of 3.9 to 6.9 nA at 300 nA is that of the drawn pixel, and three sigma (12 to 21 nA) exceeds the 6 nA that the stored-current limit allows at 300 nA. memory_error does not show this because its row runs without mismatch.

Each sample runs 35 ngspice runs (five pixels, seven halvings), 284 s of analysis time for sample 1 in the CI run.

## Planted fault

tests/faults/samp2_dummy_full_width.patch draws samp2's dummy at the full width of its switch, in the schematic and in the layout. In a copy of the project at commit d7019ea with the patch applied and `make all` rerun, array_model at tt held about 215 nA for the 300 nA input (memory offset means of -85.2 and -83.0 nA) and counted 256 spurious edges in both samples. The CI run's fault check catches it the same way. memory_error on the drawn pixel holds 251.8 nA for 350 nA with the fault, 14.0 of the limit against 0.24 without it.
