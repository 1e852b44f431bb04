Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below was fixed in the plan. The last column names the bench, row or run that covers it; a run not yet made is said to be open.

==== ============================================== ========= ============================================== ==============================================
#    Failing case                                    Severity  Fix                                            Covered by
==== ============================================== ========= ============================================== ==============================================
1    second sampling step too short at 10 nA, 70 C   critical  samp1 at 200 ns, compensated switches, boost   memory_error prints the stored current at samp1,
                                                               that follows X and steps by a fixed amount     after the boost and at 450 ns (tt run made)
2    reset starts on the off side                    critical  reset with both switches on to the diode       memory_error prints V(x) after reset and the
                                                               voltage at I_in plus the reset sink current    neighbour photodiode excursion (tt: 1.4 to 2 mV)
3    comparator output polarity                      critical  e high on a pass                               frames patterns 6 to 9 and 10 (open: frames wrong
                                                                                                              at tt), comparator_threshold (not written)
4    bias chain held at the slow rail                critical  each bias node held at the rail its devices    wakeup prints each bias node's settling time
                                                               restore from                                   (open: wakeup misses its row)
5    photodiodes forward biased in power-down        critical  whole reset step with step 1's sel bits        wakeup prints the photodiode at release (open)
6    frames bench leaves neighbour currents unsunk   major     load stubs on every stub line                  frames prints each stub photodiode's excursion
7    power-down entry loses the edge bit             major     frame_done, edge latch, then pd; pd clamps edge frames reads the latched bit after pd rises
8    budgets leave out the line buffers              major     buffers on their own supply, share printed     powerdown (ff_hot: 0.053 nA in all) and active
9    CI runs more whole-pixel transients than planned major    clock inside d_cosim, per-run time reported    .ci/run prints each run's analysis time
10   threshold-sigma estimate has no margin          minor     mirror 1.3 nA, comparator 0.3 nA               threshold_sigma (open: bench not written)
11   fast mode phases fall between ticks             minor     own whole-tick fast table                      sequencer_bench (not built), frames_2mhz
12   patterns 7 and 9 pass with a 10 nA offset       major     7 is 350 350 340 340, 9 is 350 300 350 340     main_function_tt and edge_bits
13   border pixels see missing neighbours            major     a ring of lit dummy pixels at the array edge   spurious_edges (open: array model not built)
14   no bench judges the first frame after release   major     every frames run starts with 10 us of          frames and frames_2mhz
                                                               power-down and judges the first frame
==== ============================================== ========= ============================================== ==============================================
