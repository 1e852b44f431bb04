# Design failures

Each entry is a circuit, bench or script that did not work when it was first simulated, with its cause and its fix. Entries that are still open say so.

## Memory divider capacitor wired as an off transistor

The first memory had its charge-divider capacitor drawn as an nfet with its drain, not its gate, on the divider node. The node then held only junction capacitance, and samp2's injection reached the storage gate almost unattenuated (85 nA of error at 350 nA without dummies). The device was turned round so that its gate is on the node.

## Memory first step too slow with a large divider

With 25 fF on the divider node, the joined node carried about 45 fF in the first step and the fine loop about 40 fF in the second. At 10 nA the stored current was still 4 nA high at 450 ns. The divider's own MOS capacitor was removed, so the boost capacitors and the coupling capacitor alone load the node, and the coupling capacitor was raised to 10 fF to raise the fine-loop gain to about 0.7. The 10 nA error fell to 0.7 nA at tt (memory_error, tt, schematic).

## Boost smaller than the smallest MIM capacitor

The boost needs about 0.5 to 0.7 fF of net coupling, a quarter of the smallest MIM capacitor (1 um by 1 um, about 2.6 fF). A single MIM overdrove the second step at 25 and 60 nA (up to 5 nA of error). The boost is now the difference of two MIM capacitors driven in opposite directions, boost on one and its local complement on the other.

## Hot leakage in the memory's supply current

At ff_hot the minimum-length local inverters leaked about 1.8 nA, and the amount changed when samp2 switched, so the memory's supply current no longer showed its stored current. The inverters and the reset switch now have L = 0.5 um. The slower inverter edges moved the timing of samp2's dummy against its switch, and samp2's injection at ff_hot became -2.6% of the input (memory_error, ff_hot, schematic). This is still open.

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
