# Array model

The array_model bench judges the specification's spurious-edge row. It measures the spread of two per-pixel figures on transistors, draws a 16x16 array of the real-number pixel model from that spread, runs one frame under flat light and counts the edge bits that no real edge explains. scripts/array_model.tcl is the bench command. It runs once for each mismatch sample of the row at the typical corner, on the extracted cells.

## Block runs

The script writes one ngspice deck, array_model.sp, into the run folder. It holds eight memories and eight comparators, half of the 32 that one run may hold, so that one run stays within 3 minutes of one core (design-failure log, 'Array model deck too slow with 16 of each'). Every device draws its own mismatch from the kit's models, so every instance is an independent sample.

Each comparator sits on its own x with its own threshold mirror and array-edge reference sink, so the mismatch of the threshold leg is part of its trip. Its surroundings are those of comparator_threshold: the switch unit with a dark NW neighbour, the own photodiode, a load stub on the outgoing line, and a memory that holds no current. That memory is stood in for by its off storage pfet and cascode (memory_held in the deck), because a real memory would count against the instances. Its lines come from kit buffers through the bench_lib line drivers.

Each memory has its own x, its own switch unit and photodiode, and a NW neighbour stub that carries the light (300 nA). It shares the bias block of the comparator with the same number, as the blocks of one pixel do. Its lines come from the sequencer through the array_edge part, so the memory samples exactly as in a frame: the reset step, then step 1, which samples NW. The stored current is read from the memory's own supply source between 10 ns after samp2 opens and 2 ns before the pass gates select corner B. The comparators wait in preset with their threshold legs off during this run.

The trips are then found as comparator_threshold finds them. The sequencer is held in reset, so the memory lines stay still, and every run of the bisection releases the preset at 100 ns and reads e at 495 ns for every comparator at once. Eight halvings between 0 and 64 nA give a resolution of 0.25 nA, and a trip within one step of either bound fails the run. The runs change the drawn currents with alter, because alterparam and reset would parse the whole deck again, and they set xtrtol so that the held sequencer does not cut trtol to 1.

| Figure | Definition |
|---|---|
| memory_offset_mean_na, memory_offset_sigma_na | stored current less the 300 nA input, over the eight memories (sample sigma) |
| trip_mean_na, trip_sigma_na | drawn current at which e rises, threshold leg included, over the eight comparators |
| trip_resolution_na | bisection step |

A sampled run must have MC_MM_SWITCH=1 in its header, and each spread must exceed 0.05 nA, since instances that shared one draw would agree to the last digit. A failed simulation, a missing or unparsed figure, an ngspice error line or a trip at a bound ends the run with a non-zero exit.

## Array

model/array_tb.sv places 16x16 instances of model/pixel_model.sv under rtl/sequencer.sv and runs one frame at the 1 MHz step clock in Icarus (`iverilog -g2012`). Pixel (r, c) sits at (r + 1, c + 1) of an 18x18 light grid and reads the grid's four diagonal neighbours of that point. The outer ring of the grid is the ring of lit dummy pixels, so every border pixel reads four lit neighbours like any other, and every border line has a source and a sink.

The script draws every value with Tcl's generator, seeded from the run's own seed, and writes them to array_parameters.txt in the run folder, where the testbench reads them.

| Value | Draw | Model variable |
|---|---|---|
| light of every grid point, ring included | 300 nA, sigma 5 nA | i_nw, i_ne, i_sw, i_se |
| memory offset of every pixel | measured mean and sigma | injection_offset |
| trip of every pixel | measured mean and sigma | comparator_offset, as the trip less the model's own threshold |

The memory is measured at the array's light level only, so its error enters the model as an offset and gain_error keeps the model's value. The testbench writes the edge bits to edge_bits.txt while frame_done is high.

## Counting

A pixel's neighbourhood holds a real edge when the brightest and darkest of its four diagonal corners differ by at least 40 nA, the specification's edge step. Such a pixel is left out whatever its edge bit, and every other pixel whose edge bit is set is a spurious edge. The bench prints the count as spurious_edges, the number of pixels left out as real_edge_pixels, and the number of set edge bits as edge_bits_set.

## Results

The figures below come from `signoff sim signoff/ashlit.toml array_model` on the extracted cells (capacitance only), two mismatch samples (seeds 1 and 2) at each corner. The row itself is judged at tt. Each run took 130 to 154 s of analysis time and about 145 s of CPU time in all, extraction and the Icarus run included.

| Figure | tt, 1 | tt, 2 | ss_cold, 1 | ss_cold, 2 | ff_hot, 1 | ff_hot, 2 |
|---|---|---|---|---|---|---|
| memory_offset_mean_na | -1.57 | -1.33 | 1.97 | 2.11 | -4.38 | -4.20 |
| memory_offset_sigma_na | 3.67 | 4.06 | 3.89 | 4.42 | 3.22 | 3.61 |
| trip_mean_na | 34.53 | 34.56 | 32.69 | 32.66 | 37.56 | 37.59 |
| trip_sigma_na | 2.26 | 1.37 | 2.34 | 1.50 | 2.06 | 1.34 |
| real_edge_pixels | 0 | 0 | 0 | 0 | 0 | 0 |
| spurious_edges | 0 | 0 | 0 | 0 | 0 | 0 |

The trip is 32.7 to 37.6 nA rather than the 20 nA threshold, the known offset of the drawn comparator, so the array has a wider margin against spurious edges than the design intends and misses more low-contrast edges. The trip is measured with the memory holding no current, as in comparator_threshold. In a frame the trip also depends on the level at which x sampled, which this bench does not see.

The memory offset sigma of 3.2 to 4.4 nA at 300 nA comes from eight memories a sample, so each figure has a standard error of about 25%. Three sigma (10 to 13 nA) is well over the 6 nA that the stored-current limit allows at 300 nA. memory_error does not show this because its row runs without mismatch.

## Planted fault

tests/faults/samp2_dummy_full_width.patch draws samp2's dummy at the full width of its switch, in the schematic and in the layout. The figures below come from a copy of the project with the patch applied and `make netlist layout` rerun (tt, extracted).

| Figure | Design | With the fault |
|---|---|---|
| stored-current error at 350 nA (memory_error on the drawn pixel) | 0.24 of limit | 14.0 of limit (251.8 nA stored) |
| memory_offset_mean_na (array_model, samples 1 and 2) | -1.57, -1.33 | -89.45, -89.63 |
| spurious_edges (array_model, samples 1 and 2) | 0, 0 | 256, 256 |
