# Pixel model

model/pixel_model.sv is the real-number SystemVerilog model of one pixel, run under Icarus (iverilog -g2012). It has the phase lines of the pixel as logic inputs, the four corner currents as real inputs in amperes (i_nw, i_ne, i_sw, i_se), and edge_bit as its output. The corner on the pass gates is chosen by sel1 and sel0 as in the sequencer's mask table. Every time in the model comes from the phase edges, so the fast table's shorter steps leave a larger settling residue without any change to the model.

## Stored current

The memory is modelled as a storage device in weak inversion whose current I relaxes towards its settled value I_S as

    1 - I_S / I(t) = (1 - I_S / I_0) exp(-t / tau),    tau = C n U_T / I_A

where I_A is the current of the selected corner, I_S = I_A - I_leak, and U_T = kT/q at the model's temperature. A start far on the on side falls quickly at first, and a start below I_S rises at a steady pace, as a diode-connected device does.

| Phase | Edge that ends it | What the model does |
|---|---|---|
| reset | mreset falls | the storage is left at I_0 = reset_current · (I_A / settling_top)^reset_exponent |
| coarse step | samp1 falls | settles with tau = C(I_A) n U_T / I_A |
| samp1 and boost | boost rises | settles with the fine time constant tau / D(I_A), then falls by the factor exp(-V_B(I_A) / (n U_T)) |
| fine step | samp2 falls | settles with the fine time constant |

The stored current is then

    I_stored = I_A + S(I_A) + (I(t_samp2) - I_A)
    S(I_A) = gain_error · I_A + injection_offset + low_gain_change · min(I_A - settling_top, 0)

S is samp2's step. samp2's charge moves the gate of a storage in weak inversion by a fixed step, which changes its current by a share of that current, and one in moderate inversion by less, so the step's slope in the input is larger below settling_top than above it. The last term is the residue of the two-step settling at the sample time and includes the leakage. With settling_capacitance at zero the settling is complete and the residue is zero.

The reset leaves the storage gate on a line in the input's own gate voltage, and in weak inversion the storage current is then a power of the input. The storage's inversion level sets the capacitance that it charges, the share of the fine loop that the divider passes, and how far the boost moves its current. Each of the three is therefore a line in the input current, held at its value at settling_top above that current:

    C(I_A) = settling_capacitance + capacitance_slope · min(I_A, settling_top)
    D(I_A) = divider_ratio + divider_slope · min(I_A, settling_top)
    V_B(I_A) = boost_step + boost_slope · min(I_A, settling_top)

## Compare and counter

x carries I_stored + I_th - I_B in the compare, and e is high while cmp_en is high, cpre is low and I_B - I_stored > threshold + comparator_offset. In a step where sel1 rises from corner A (the corner selected when samp2 falls) to corner B, rising_offset is added to that sum. The counter counts e at each rising edge of count, sets its sticky flag on the fourth pass, and is cleared by frame_rst and by pd. edge_bit is the flag, clamped low while pd is high.

## Parameters

Benches set the parameters by hierarchical assignment to the instance's real variables, or read them with the read_parameters task of model/parameter_file.svh, which takes one "name value" pair a line and ends the run on a missing file, an unknown name, a value that is not a number, or a missing stored-current parameter (threshold, comparator_offset and rising_offset may be left out).

| Parameter | Unit | Default | Meaning |
|---|---|---|---|
| gain_error | 1 | 0 | samp2's step proportional to the input |
| injection_offset | A | 0 | samp2's fixed step |
| low_gain_change | 1 | 0 | change of samp2's slope below settling_top |
| reset_current | A | 0 | storage current at the end of the reset for an input of settling_top |
| reset_exponent | 1 | 0 | power of the input that the reset level follows |
| settling_capacitance | F | 0 | node capacitance of the coarse step at zero current, at the slope factor below |
| capacitance_slope | F/A | 0 | growth of that capacitance with the input |
| slope_factor | 1 | 1.3 | n of the storage device |
| divider_ratio | 1 | 1 | coarse over fine time constant at zero current |
| divider_slope | 1/A | 0 | its change with the input |
| boost_step | V | 0 | gate step of samp1 and the boost together, at zero current |
| boost_slope | V/A | 0 | its change with the input |
| settling_top | A | 1 | current above which the three lines are held |
| leakage_current | A | 0 | current delivered into x by the off devices while the memory samples |
| temperature | C | 27 | sets U_T |
| threshold | A | 20e-9 | compare threshold |
| comparator_offset | A | 0 | added to the threshold |
| rising_offset | A | 0 | added to the threshold in steps where sel1 rises |

Only the products C n U_T and boost_step / (n U_T) reach the stored current, so the slope factor cannot be separated from the capacitance by current waveforms. The fit holds it at 1.3 and reports the capacitance and the boost step at that value.

## Fit and agreement

The model_agreement bench (scripts/model_agreement.tcl) runs the memory_error deck, set up exactly as that bench sets it up on the drawn pixel, at 10, 15, 25, 60, 150 and 350 nA, one ngspice run at a time. The pixel and the neighbours' cells come from the netlist that the bench lists, extracted where they are drawn. Besides the figures of memory_error it reads the storage current 25 to 30 ns after mreset falls (after the switch's kick), in the middle of the coarse step and in the middle of the fine step, and the time of every window. The fit never reads the 10 nA run.

| Parameter | Runs | Method |
|---|---|---|
| leakage_current | 60 nA | input less the settled current, from the three equally spaced currents of the fine step (after the boost, mid-way, at 450 ns) |
| settling_capacitance, capacitance_slope | 15 and 25 nA | coarse time constant between the window after mreset and samp1, as a line in the input |
| divider_ratio, divider_slope | 15 and 25 nA | coarse over fine time constant, the fine one between the windows after the boost and at 450 ns, as a line in the input |
| boost_step, boost_slope | 15 and 25 nA | ratio of the current just after the boost to that just before samp1 opened, each carried to its edge, as a line in the input |
| settling_top | 15 and 25 nA | the higher of the two currents |
| reset_current, reset_exponent | 15 and 25 nA | the current after mreset carried back to the mreset edge, as a line on logarithmic scales |
| gain_error, injection_offset, low_gain_change | 15 to 350 nA | samp2's step, stored less the current at 450 ns carried to the samp2 edge: a line through the step at settling_top, with a least-squares slope over the runs above it and one over the run below it |

The bench writes the parameters to model_parameters.txt in its run folder and runs model/stored_current_bench.sv, which drives the model from rtl/sequencer.sv with NW at the opposite extreme in step 1 and SW at 10 nA in step 2, as memory_error does. It prints delta_na, the absolute difference of the model's and the transistors' stored-current errors at 10 nA, the two stored currents, and the fitted parameters in unit-bearing names.

## Agreement

| Corner | Transistors at 10 nA | Model at 10 nA | delta_na |
|---|---|---|---|
| tt | 14.25 nA | 14.18 nA | 0.064 |
| ss_cold | 13.98 nA | 13.86 nA | 0.125 |
| ff_hot | 14.40 nA | 14.34 nA | 0.060 |

The figures come from the CI run at commit 4ae64ff (`signoff run signoff/ashlit.toml`) on the extracted pixel, with the fit described above and the benches' photodiodes of about 80 fF. The limit is 0.3 nA at each corner. In that run the model's current at each averaging window of the 10 nA run, up to 450 ns, lies within 0.1 nA of the transistors' at every corner.

The fit took five attempts. The first three were run at the three corners on the six extracted leaves with estimated wiring, the set-up in which memory_error then ran, the fourth and fifth on the extracted pixel. Attempt 4 was run again once the benches' photodiodes had their junction capacitance (CI at commit a1863a3), where it agreed within 0.3 nA but carried the least-squares line of samp2's step through 15 to 350 nA down to 10 nA: 0.62 nA at tt and 0.96 nA at ss_cold, where the transistors step by 0.35 and 0.59 nA.

| Attempt | Set-up | Fit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | leaves | capacitance, divider and boost averaged over the 15 and 25 nA runs, reset level a line in the input | 0.005 | 0.713 | 0.109 |
| 2 | leaves | capacitance as a line in the input, divider and boost averaged | 0.021 | 0.934 | not run |
| 3 | leaves | capacitance, divider and boost each a line in the input | 0.173 | 0.087 | 0.120 |
| 3 | drawn pixel | the same | 0.031 | 0.389 | 0.079 |
| 4 | drawn pixel | the same, with the reset level a power of the input | 0.075 | 0.254 | 0.044 |
| 4 | drawn pixel, photodiodes of 80 fF | the same | 0.230 | 0.266 | 0.025 |
| 5 | drawn pixel, photodiodes of 80 fF | the same, with samp2's step of two slopes | 0.064 | 0.125 | 0.060 |

On the leaves at ss_cold the reset leaves the storage at 1 to 5 nA, below every input, and the effective capacitance, divider share and boost of the one-pole description all grow with the input (51 and 72 fF, 41% and 65%, 3.1 and 4.5 mV at 15 and 25 nA). Averaged, they describe 10 nA as a 61 fF node and the model stores 5.55 nA against 6.26 nA. The capacitance line alone overshoots to 7.20 nA, because the slower fine step that the divider line gives at 10 nA is then missing. With all three as lines ss_cold agrees within 0.09 nA.

On the drawn pixel at ss_cold the reset leaves the storage close to the input, and a reset level on a line in the input put it 0.7 nA too low at 10 nA, so the model settled to 10.00 nA against 9.61 nA. The reset gate voltage follows the input's own gate voltage, so the reset level is now a power of the input, fitted on logarithmic scales. The same fit on the logs of attempt 3 on the leaves gives 0.235, 0.024 and 0.167 nA (a calculation with the fit's own equations, not a model run).
