# Crossings

The specification holds the pixel over 1.7 to 1.9 V and 0 to 70 C. The three signed-off corners pair the slow process with the low supply and the cold end, and the fast process with the high supply and the hot end. The crossings below take the other pairings, and typical devices with the resistors and capacitors at either extreme. Each block's shortest bench runs once at each crossing: memory_loop and comparator_loop at 10 and 350 nA, powerdown, memory_error at 25 nA (the current where the fine step has least margin), wakeup at 10 nA, and one frame each of patterns 10 and 11.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v7_0c | ss | 1.7 V | 0 C | typical |
| ff_1v7_70c | ff | 1.7 V | 70 C | typical |
| ss_1v9_70c | ss | 1.9 V | 70 C | typical |
| ff_1v9_0c | ff | 1.9 V | 0 C | typical |
| tt_rc_high | tt | 1.8 V | 27 C | high |
| tt_rc_low | tt | 1.8 V | 27 C | low |

`make crossings` runs them through crossings/crossings.toml, which adds these corners to the signed-off configuration, and writes build/crossings/summary.md. The run takes about 7 minutes on four cores.

## Results on the extracted pixel

The figures come from one `make crossings` run at commit 4ae64ff (the comparator that joins x during its preset, and the bench photodiodes of about 80 fF), on the extracted layout of every cell (capacitance only). memory_error and wakeup run on the drawn pixel. Each edge_bits entry counts the frames of one pattern with a wrong edge bit.

| Row | Point | Limit | Unit | ss_1v7_0c | ff_1v7_70c | ss_1v9_70c | ff_1v9_0c | tt_rc_high | tt_rc_low |
|---|---|---|---|---|---|---|---|---|---|
| memory_loop_stability | 1e-08 | at least 45 | deg | 87.7 | 86.5 | 84.0 | 86.8 | 86.8 | 86.8 |
| memory_loop_stability | 3.5e-07 | at least 45 | deg | 87.2 | 86.8 | 87.7 | 86.5 | 86.9 | 86.9 |
| comparator_loop_stability | 1e-08 | at least 45 | deg | 52.8 | 79.2 | 78.6 | 86.9 | 77.1 | 72.2 |
| comparator_loop_stability | 3.5e-07 | at least 45 | deg | 72.8 | 50.5 | 52.1 | 49.1 | 53.0 | 52.8 |
| powerdown_current | - | at most 1 | nA | 0.0495 | 0.0544 | 0.0205 | 0.0185 | 0.0132 | 0.0132 |
| edge_bits | pattern 10 | at most 0 | frames | 0 | 0 | 0 | 0 | 0 | 0 |
| edge_bits | pattern 11 | at most 0 | frames | 0 | 0 | 0 | 0 | 0 | 0 |
| stored_current_error | 2.5e-08 | at most 1 | of limit | 1.48 | 1.21 | 1.64 | 0.432 | 1.21 | 1.33 |
| wakeup | 1e-08 | at most 2 | us | no figure | no figure | no figure | no figure | no figure | no figure |

Patterns 10 (10 against 60 nA) and 11 (300, 310, 300 and 310 nA) are right at every crossing. The stored-current error at 25 nA misses at five crossings, by up to 1.64 of the limit at ss_1v9_70c, and wakeup gives no figure at 10 nA at any crossing, both for the memory's low-current settling from the reset level (design review R11 and signoff/pending). The run took 5 min 15 s on four cores, beside the robustness runs.

## Results on the schematic

All figures come from the schematic, in one `make crossings` run at commit d26d846 (the comparator with two L=0.18 sinking clamp units and the o2 preset, and the memory with the W=0.5 boost). Every crossing meets every row.

| Row | Point | Limit | Unit | ss_1v7_0c | ff_1v7_70c | ss_1v9_70c | ff_1v9_0c | tt_rc_high | tt_rc_low |
|---|---|---|---|---|---|---|---|---|---|
| memory_loop_stability | 1e-08 | at least 45 | deg | 85.7 | 84.5 | 81.9 | 84.7 | 84.8 | 84.8 |
| memory_loop_stability | 3.5e-07 | at least 45 | deg | 82.8 | 82.3 | 83.7 | 82.1 | 82.6 | 82.6 |
| comparator_loop_stability | 1e-08 | at least 45 | deg | 57.8 | 76.7 | 80.7 | 85.7 | 80.4 | 75.8 |
| comparator_loop_stability | 3.5e-07 | at least 45 | deg | 69.7 | 54.2 | 53.4 | 51.9 | 54.4 | 53.7 |
| powerdown_current | - | at most 1 | nA | 0.0727 | 0.0564 | 0.0243 | 0.0225 | 0.0172 | 0.0172 |
| edge_bits | pattern 10 | at most 0 | frames | 0 | 0 | 0 | 0 | 0 | 0 |
| stored_current_error | 2.5e-08 | at most 1 | of limit | 0.105 | 0.963 | 0.199 | 0.705 | 0.467 | 0.463 |
| wakeup | 1e-08 | at most 2 | us | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 |

The closest figure is the stored-current error at ff_1v7_70c, 0.96 of the limit, against 0.92 at ff_hot. The fine step is slowest with fast devices at 70 C, and the lower supply adds to it. wakeup reads 1.45 us at every crossing, because the first stored sample after release is already within its limit and samples fall at fixed ticks of the step clock. No block was mended for a crossing, so no crossing row was added to the signed-off configuration.
