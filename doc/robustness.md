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

The figures come from `make robustness` (one run for each scenario) on the extracted pixel at commit 4ae64ff, the pixel whose comparator joins x during its preset, with the bench photodiodes of about 80 fF. The five runs took 4 min 30 s on two cores, beside the crossings.

| Scenario | First frame latched | Second frame latched | x over both frames | Lowest photodiode | Result |
|---|---|---|---|---|---|
| 1 | 0 V (0) | 1.8 V (1) | 0.72 to 1.12 V | 0.20 V | right |
| 2 | 0 V (0) | 1.8 V (1) | 0.65 to 1.08 V | 0.15 V | right |
| 3 | 0 V (0) | 1.8 V (1) | 0.26 to 1.61 V | 0.14 V | right |
| 4 | 1.8 V (1), edge at 0 V after pd | 1.8 V (1) | 0.46 to 1.31 V | 0.27 V | right |
| 5 | 0 V (reset value) | 1.8 V (1) | 0.46 to 1.20 V | 0.27 V | right |

Every edge bit is right and a valid level, and no bad input or mode change carries into the next frame. In scenario 4 the first frame finishes and is latched before pd clamps the edge bit, and in scenario 5 the interrupted frame leaves the latch at its reset value. With every corner at 1 uA, above the specified 350 nA, the first frame gives no edge: the comparator settles on the net current of x during its preset, wherever x sampled. With the earlier comparator, which joined x one tick before its preset released, that frame set a false edge (commit 63c202f).
