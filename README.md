# Ashlit

Ashlit is an edge-detecting pixel macro for an always-on vision-sensor chip, in SKY130 (nfet_01v8 and pfet_01v8, one 1.8 V supply). Each pixel stores one diagonal neighbour's photocurrent in a voltage-boosted two-step switched-current memory, subtracts the next neighbour's current in the same storage transistor, compares the difference against a 20 nA threshold, and sets its edge bit when four of the twelve compares of a 13 us frame pass. A SystemVerilog sequencer at the array edge makes the phase lines and runs inside the ngspice transient through d_cosim.

```
 own photodiode -> switch unit --out--> one of nw ne sw se (to that neighbour's X)
                  (common-gate nfet,
 nw ne sw se ---> CMOS pass gates) --in--> X <-- memory (pfet storage + cascode,
                       sel1 sel0           |       two-step switches, boost, reset)
                                           +--<-- threshold mirror leg (thr_en)
                                           +--cmp_en--> comparator (starved inverter,
 iref (20 nA) -> threshold mirror -> bias nodes         feedback clamp, preset)
 pd, pd_b -----> power-down stage (gated vddp, bias hold)      | e (high on a pass)
 clk 40 MHz ---> sequencer (array edge) -> phase lines -> pass counter -> edge -> edge latch
```

## Results

Figures come from the schematic (xschem netlists with junction areas and estimated wire loads); nothing is drawn yet.

| Row | Limit | Figure | Run |
|---|---|---|---|
| stored_current_error | 1 of limit | 0.70 at 10 nA, 0.53 at 25 nA, 0.52 at 60 nA, 0.16 at 150 nA, 0.19 at 350 nA | memory_error, tt, schematic |
| stored_current_error | 1 of limit | 1.37 at 25 nA (missed) | memory_error, ss_cold, schematic |
| memory_loop_stability | 45 deg | 86 deg at 10 nA, 84 deg at 350 nA | memory_loop, tt, schematic |
| powerdown_current | 1 nA | 0.053 nA | powerdown, ff_hot, schematic |
| main_function_tt | 0 wrong | 1 wrong for pattern 1 (missed) | frames, tt, schematic |

Every open row is listed with its reason in signoff/pending, which CI prints.

## Set-up

The project needs the SKY130 kit under $PDK_ROOT, xschem, ngspice 45 with Verilator, Tcl 8.6, and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure stands in signoff/pending.

One whole-pixel frame at the typical corner, printing the edge bit (PATTERN from 1 to 10):

    make frame PATTERN=1

The tests, which CI runs:

    make test

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics: switch_unit, memory, comparator, threshold_mirror, power_down, pass_counter |
| pixel | pixel.spice, the leaves joined with estimated wire loads |
| rtl | sequencer.sv and its d_cosim wrapper |
| benches | ngspice decks named after the rows they serve, and their shared parts |
| scripts | patterns.tcl (pattern table to deck parameters), figures.tcl (figures from bench logs) |
| tests | tcltest files and their cases |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review table and design failures |
