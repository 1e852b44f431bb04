# Bad inputs and mode changes

Each case below is one whole-pixel transient at tt on the extracted pixel, with the sequencer in the loop through d_cosim. A first frame holds the bad input or the mode change, and a second frame holds a pattern whose edge bit is known. A frame passes when its latched edge bit is a valid logic level (within the outer 30% of the supply) and equals the expected bit. `make robustness` runs all five through robustness/robustness.toml and benches/robustness.sp, outside CI.

| Scenario | First frame | Second frame |
|---|---|---|
| 1 | every corner at 0 nA, expected no edge | pattern 1 (200, 20, 200, 20 nA), expected edge |
| 2 | every corner at 1 uA, expected no edge | pattern 1, expected edge |
| 3 | NW at 1 uA, the other corners at 10 nA, expected no edge (three passes) | pattern 1, expected edge |
| 4 | pattern 10, pd_request raised at 16 us in mid-frame and held to 25 us | pattern 10 after release at 25 us |
| 5 | pattern 10, rst_n low for 50 ns at 16 us in mid-frame | pattern 10 in the frame that restarts after rst_n |

In scenario 4 the first frame must finish, be latched, and only then power down, with edge clamped low. In scenario 5 the interrupted frame never raises frame_done, so its result is the reset value of the edge latch, read at 16.5 us.

## Results

The figures come from `make robustness` (one run for each scenario) on the extracted pixel at commit 63c202f, the pixel with the vss track beside iref.

| Scenario | First frame latched | Second frame latched | x over both frames | Lowest photodiode | Result |
|---|---|---|---|---|---|
| 1 | 0 V (0) | 1.8 V (1) | 0.72 to 1.35 V | 0.16 V | right |
| 2 | 1.8 V (1) | 1.8 V (1) | 0.54 to 1.35 V | 0.13 V | first frame wrong |
| 3 | 0 V (0) | 1.8 V (1) | 0.24 to 1.60 V | 0.13 V | right |
| 4 | 0 V (0), edge at 0 V after pd | 0 V (0) | 0.50 to 1.30 V | 0.25 V | both frames wrong |
| 5 | 0 V (reset value) | 0 V (0) | 0.50 to 1.21 V | 0.25 V | second frame wrong |

Every edge bit is a valid level, and no bad input or mode change carries into the next frame: in scenarios 4 and 5 the pattern 10 frames miss as pattern 10 misses at tt in frames, because its 50 nA steps at 10 nA reach the counter too late (design-failure log, 'sel1_b's track beside the reference'). In scenario 4 the first frame still finishes and is latched before pd clamps the edge bit, and in scenario 5 the interrupted frame leaves the latch at its reset value.

Scenario 2 sets a false edge in its first frame, which is a listed miss. With every corner at 1 uA, above the specified 350 nA, x samples at 0.69 V and stays at 0.88 to 0.91 V through each compare (a copy of the scenario 2 run with x, e, samp2 and count saved). The compare starts far below the first stage's trip level, and the 20 nA threshold leg cannot move x onto it within the compare, so nine of the twelve steps pass with no net current. This is the same mechanism as the comparator's dependence on the level at which x samples (design-failure log, 'Comparator threshold follows the level at which x samples'), seen at a current outside the specified range.
