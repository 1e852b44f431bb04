# Pixel model

model/pixel_model.sv is the real-number SystemVerilog model of one pixel, run under Icarus (iverilog -g2012). It has the phase lines of the pixel as logic inputs, the four corner currents as real inputs in amperes (i_nw, i_ne, i_sw, i_se), and edge_bit as its output. The corner on the pass gates is chosen by sel1 and sel0 as in the sequencer's mask table. Every time in the model comes from the phase edges, so the fast table's shorter steps leave a larger settling residue without any change to the model.

## Stored current

The memory is modelled as a storage device in weak inversion whose current I relaxes towards its settled value I_S as

    1 - I_S / I(t) = (1 - I_S / I_0) exp(-t / tau),    tau = C n U_T / I_A

where I_A is the current of the selected corner, I_S = I_A - I_leak, and U_T = kT/q at the model's temperature. A start far on the on side falls quickly at first, and a start below I_S rises at a steady pace, as a diode-connected device does.

| Phase | Edge that ends it | What the model does |
|---|---|---|
| reset | mreset falls | the storage is left at I_0 = reset_current + reset_gain · I_A |
| coarse step | samp1 falls | settles with tau = C n U_T / I_A |
| samp1 and boost | boost rises | settles with the fine time constant tau / divider_ratio, then falls by the factor exp(-boost_step / (n U_T)) |
| fine step | samp2 falls | settles with the fine time constant |

The stored current is then

    I_stored = I_A (1 + gain_error) + injection_offset + (I(t_samp2) - I_A)

The last term is the residue of the two-step settling at the sample time and includes the leakage. With settling_capacitance at zero the settling is complete and the residue is zero.

## Compare and counter

x carries I_stored + I_th - I_B in the compare, and e is high while cmp_en and thr_en are high, cpre is low and I_B - I_stored > threshold + comparator_offset. The counter counts e at each rising edge of count, sets its sticky flag on the fourth pass, and is cleared by frame_rst and by pd. edge_bit is the flag, clamped low while pd is high.

## Parameters

Benches set the parameters by hierarchical assignment to the instance's real variables, or read them with the read_parameters task of model/parameter_file.svh, which takes one "name value" pair a line and ends the run on a missing file, an unknown name, a value that is not a number, or a missing stored-current parameter (threshold and comparator_offset may be left out).

| Parameter | Unit | Default | Meaning |
|---|---|---|---|
| gain_error | 1 | 0 | samp2's step proportional to the input |
| injection_offset | A | 0 | samp2's fixed step |
| reset_current | A | 0 | storage current at the end of the reset with no input |
| reset_gain | 1 | 0 | growth of that current with the input |
| settling_capacitance | F | 0 | node capacitance of the coarse step, at the slope factor below |
| slope_factor | 1 | 1.3 | n of the storage device |
| divider_ratio | 1 | 1 | coarse over fine time constant |
| boost_step | V | 0 | gate step of samp1 and the boost together |
| leakage_current | A | 0 | current delivered into x by the off devices while the memory samples |
| temperature | C | 27 | sets U_T |
| threshold | A | 20e-9 | compare threshold |
| comparator_offset | A | 0 | added to the threshold |

Only the products C n U_T and boost_step / (n U_T) reach the stored current, so the slope factor cannot be separated from the capacitance by current waveforms. The fit holds it at 1.3 and reports the capacitance and the boost step at that value.

## Fit and agreement

The model_agreement bench (scripts/model_agreement.tcl) runs the memory_error deck, set up exactly as that bench sets it up, at 10, 15, 25, 60, 150 and 350 nA on the cells that the bench lists (extracted where they are drawn), one ngspice run at a time. Besides the figures of memory_error it reads the storage current 25 to 30 ns after mreset falls (after the switch's kick), in the middle of the coarse step and in the middle of the fine step, and the time of every window. The fit never reads the 10 nA run.

| Parameter | Runs | Method |
|---|---|---|
| leakage_current | 60 nA | input less the settled current, from the three equally spaced currents of the fine step (after the boost, mid-way, at 450 ns) |
| settling_capacitance | 15 and 25 nA | coarse time constant between the window after mreset and samp1, averaged |
| divider_ratio | 15 and 25 nA | coarse over fine time constant, the fine one between the windows after the boost and at 450 ns, averaged |
| boost_step | 15 and 25 nA | ratio of the current just after the boost to that just before samp1 opened, each carried to its edge, averaged |
| reset_current, reset_gain | 15 and 25 nA | the current after mreset carried back to the mreset edge, as a line in the input |
| gain_error, injection_offset | 15 to 350 nA | stored less the current at 450 ns carried to the samp2 edge, as a least-squares line in the input |

The bench writes the parameters to model_parameters.txt in its run folder and runs model/stored_current_bench.sv, which drives the model from rtl/sequencer.sv with NW at the opposite extreme in step 1 and SW at 10 nA in step 2, as memory_error does. It prints delta_na, the absolute difference of the model's and the transistors' stored-current errors at 10 nA, the two stored currents, and the fitted parameters in unit-bearing names.
