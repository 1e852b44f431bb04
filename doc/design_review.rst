Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and each finding in the first table was fixed in the plan. The first circuit was then reviewed by simulation, and the second table holds those findings (R1 to R9). The third table holds the findings on the drawn pixel. The last column names the bench, row or run that covers each finding. Figures come from the schematic at tt unless a corner or the extracted layout is named, and a run not yet made is said to be open.

Findings on the plan
--------------------

==== ============================================== ========= ============================================== ==============================================
#    Failing case                                    Severity  Fix                                            Covered by
==== ============================================== ========= ============================================== ==============================================
1    second sampling step too short at 10 nA, 70 C   critical  samp1 at 200 ns, compensated switches, boost   memory_error prints the stored current at samp1,
                                                               that follows X and steps by a fixed amount     after the boost and at 450 ns (tt: 15.2, 10.2
                                                                                                              and 9.9 nA at 10 nA); ff_hot misses at 25 nA
2    reset starts on the off side                    critical  reset with both switches on to the diode       memory_error prints V(x) after reset and the
                                                               voltage at I_in plus the reset sink current    photodiode excursion (tt: 0.89 V and 5.3 mV at
                                                                                                              10 nA; x lands above the 350 nA diode voltage)
3    comparator output polarity                      critical  e high on a pass                               frames patterns 6 to 9 (no edge at tt) and 10
                                                                                                              (edge low after step 11, high after step 12);
                                                                                                              comparator_threshold (e rises at 22.7 to
                                                                                                              27.4 nA drawn, 30 samples)
4    bias chain held at the slow rail                critical  each bias node held at the rail its devices    wakeup prints each bias node's level at the end
                                                               restore from                                   of step 1 against its final level (vbp within
                                                                                                              10 mV, vcas within 14 mV at 10 nA)
5    photodiodes forward biased in power-down        critical  whole reset step with step 1's sel bits        wakeup prints the photodiode at release (0.34 V
                                                                                                              at 10 nA, 0.21 V at 350 nA); ss_cold open (R7)
6    frames bench leaves neighbour currents unsunk   major     load stubs on every stub line                  frames prints each stub photodiode's excursion
                                                                                                              (6 to 14 mV over the ten patterns)
7    power-down entry loses the edge bit             major     frame_done, edge latch, then pd; pd clamps     frames reads the latched bit after pd rises
                                                               edge
8    budgets leave out the line buffers              major     buffers on their own supply, share printed     powerdown (ff_hot: 0.020 nA pixel, 0.055 nA
                                                                                                              buffer share) and active (tt: 0.34 and 0.13 uA)
9    CI runs more whole-pixel runs than planned      major    clock inside d_cosim, per-run time reported,   .ci/run prints each run's analysis time; a
                                                               10 ns step limit                               frames run takes 50 to 75 s alone (scratch), 110 to
                                                                                                              150 s in CI with eight at once (open)
10   threshold-sigma estimate has no margin          minor     mirror 1.3 nA, comparator 0.3 nA               threshold_sigma (1.09 nA at tt, 30 samples);
                                                                                                              the 300-sample run is open
11   fast mode phases fall between ticks             minor     own whole-tick fast table                      frames_2mhz (2 of 4 frames wrong at tt,
                                                                                                              extracted); sequencer_bench asserts every gap
                                                                                                              of both tick tables (0 failures)
12   patterns 7 and 9 pass with a 10 nA offset       major     7 is 350 350 340 340, 9 is 350 300 350 340     main_function_tt and edge_bits
13   border pixels see missing neighbours            major     a ring of lit dummy pixels at the array edge   spurious_edges: the array model reads a ring
                                                                                                              of lit dummy pixels (0 spurious edges in both
                                                                                                              samples at tt, extracted block runs)
14   no bench judges the first frame after release   major     every frames run starts with 10 us of          frames and frames_2mhz
                                                               power-down and judges the first frame
==== ============================================== ========= ============================================== ==============================================

Findings on the first circuit
-----------------------------

==== ============================================== ========= ============================================== ==============================================
#    Failing case                                    Severity  Fix                                            Covered by
==== ============================================== ========= ============================================== ==============================================
R1   bias network self-biased: vcas was mirrored     critical  the threshold pair's gate is iref itself; a    wakeup (step 1 levels above, wake_us 1.45 us at
     off vbp, so the first frame ran unbiased;                 start-up holds iref at vss until vcas is up;   10 and 350 nA); frames judges the first frame
     then the second comparator stage never                    bias holds released 5 ns after the header;     (10 of 10 patterns right at tt);
     tripped at the zero-current level of o1                   comparator redrawn with a preset first stage   comparator_threshold
                                                               and a second stage that trips 25 mV above it
R2   ideal loop-break sources inside the comparator  major     ports o1 and fg, joined in the pixel           comparator_loop (78 and 82 deg at 10 nA, 54 and
                                                                                                              56 deg at 350 nA, sinking and sourcing; lowest
                                                                                                              48.5 deg over the corners, extracted)
R3   memory_error does not see what the pixel sees   major     lines from the sequencer through the           memory_error (worst 0.61 of limit at tt);
                                                               array-edge model; the step before holds the    frames prints the held current of every step
                                                               opposite extreme with its compare              (worst -4.0 nA at 180 nA, pattern 5)
R4   wakeup prints no figure                         major     stored current read positive; bias levels      wakeup (wake_us 1.45 us at tt)
                                                               compared at the same tick of each step
R5   open list and README differ from CI             major     signoff/pending and the README table written   the last CI run
                                                               from the CI run; active reads its own          
                                                               photocurrent from a 0 V source                 
R6   boost overshoots, fine step not recovered       major     each switch and its dummy driven from one      memory_error at every corner (worst 0.48 of
                                                               local edge, nfet sampling switches, one nfet   limit at tt, 0.65 at ss_cold, 0.92 at ff_hot);
                                                               boost capacitor of W=0.5                       extracted, 10 nA misses at every corner (open)
R7   photodiodes forward biased in power-down at     major     accepted: no pixel is active in power-down,    wakeup at ss_cold and 350 nA (photodiode at
     ss_cold                                                   and the reset step drives every photodiode     -0.50 V at release, first sample 355.0 nA,
                                                               from release                                   within its 7 nA limit, previous schematic run)
R8   comparator input idles at 0.34 V                minor     cpre held high whenever the comparator is not  frames (x at 0.89 to 1.05 V when cmp_en closes)
                                                               evaluating
R9   x leaves its window in compare and the          critical  class-AB first stage and clamp; cmp_en and     frames prints x over each compare and each
     photodiodes swing                                         thr_en held until the next reset               photodiode's lowest level: x 0.74 to 1.44 V,
                                                                                                              photodiodes at 0.20 V or more; x above the
                                                                                                              cascode window on large no-pass currents is open
==== ============================================== ========= ============================================== ==============================================

Findings on the drawn pixel
---------------------------

==== ============================================== ========= ============================================== ==============================================
#    Failing case                                    Severity  Fix                                            Covered by
==== ============================================== ========= ============================================== ==============================================
R10  memory_error judged the six leaves with 2 fF    major     memory_error instantiates the drawn pixel      memory_error and model_agreement on the
     of estimated wiring on x, not the drawn pixel,            with the array-edge lines and the opposite     extracted pixel at every corner (CI)
     whose x alone carries 16.9 fF of extracted                extreme in the step before, and reads the
     wiring; the leaves read 1.48 of the limit at              held current from the storage replica as
     10 nA at tt where the drawn pixel reads 2.90              frames does; model_agreement follows it
R11  the storage settles too slowly at 10 to 25 nA   critical  open: a standing current under the storage     memory_error on the drawn pixel at every
     in the drawn pixel: C n U_T / I is about 330              needs a gate held still for the step, because  corner; wakeup at 10 nA
     ns at 10 nA with an effective 97 fF on the                the bias nodes carry millivolts of the
     joined nodes (model fit), so 10 nA is held as             previous step's history, and samp2's step
     14.2 nA at tt and 14.4 nA at ff_hot, and 25 nA            must then be trimmed again (design-failure
     as 26.4 nA at ss_cold                                     log, 'Standing current and reset sink on the
                                                               drawn pixel')
R12  the trip sat at 32 to 46 nA and followed x's   critical  x joins at tick 20 and the preset holds to     comparator_threshold with x started from the
     sampled level; the switched threshold leg                 tick 25; presets on the comparator's own bias  memory's reset level; frames at every corner
     added 8 to 12 nA at the release                           vbc; threshold leg on the comparator input,
                                                               never switched
R13  sel1_b's track put 4.8 fF on iref, so the      critical  vss track between iref and sel1_b; vddp        frames patterns 7, 9, 11, every corner
     threshold followed the select direction; x               shield over x's track
     coupled 0.45 fF into g and h
R14  bench photodiodes had 6e-5 fF; in the kit's    major     the kit's bottom junction plus the kit's       tests/photodiode.test; every bench in CI
     units ngspice 45 stalls as a photodiode leaves           sidewall parameters as a junction of their own
     forward bias
R15  the model added 0.62 nA of samp2's step at 10  major     samp2's step a line with its own slope below   model_agreement at every corner (CI)
     nA where the transistors add 0.35 nA (tt)                25 nA
==== ============================================== ========= ============================================== ==============================================
