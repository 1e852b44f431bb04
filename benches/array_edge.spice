.subckt array_edge rst_n pd_request fast edge sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost cmp_en cpre count count_b frame_rst pd pd_b frame_done edge_latched vbuf vss

* 40 MHz phase clock, kept on the digital side
aclock vss clk phase_clock
.model phase_clock d_osc cntl_array=[-1 1] freq_array=[40e6 40e6] duty_cycle=0.5 init_phase=180 rise_delay=10p fall_delay=10p

* inputs
ainputs [%vd(rst_n vss) %vd(pd_request vss) %vd(fast vss) %vd(edge vss)] [rst_n_d pd_request_d fast_d edge_d] input_bridge
.model input_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* sequencer
asequencer [rst_n_d clk pd_request_d fast_d edge_d]
+ [sel1_d sel1_b_d sel0_d sel0_b_d mreset_d samp1_d samp2_d boost_d
+ cmp_en_d cpre_d count_d count_b_d frame_rst_d pd_d pd_b_d frame_done_d edge_latched_d] sequencer_model
.model sequencer_model d_cosim simulation="$ROOT/build/sequencer/sequencer_cosim.so" delay=100p

* flip-flop outputs into the line buffers
alines [sel1_d sel1_b_d sel0_d sel0_b_d mreset_d samp1_d samp2_d boost_d
+ cmp_en_d cpre_d count_d count_b_d frame_rst_d pd_d pd_b_d]
+ [sel1_in sel1_b_in sel0_in sel0_b_in mreset_in samp1_in samp2_in boost_in
+ cmp_en_in cpre_in count_in count_b_in frame_rst_in pd_in pd_b_in] line_bridge
amarks [frame_done_d edge_latched_d] [frame_done edge_latched] line_bridge
.model line_bridge dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* line buffers on their own supply
xbuffer_sel1 sel1_in vss vss vbuf vbuf sel1_near sky130_fd_sc_hd__buf_2
xbuffer_sel1_b sel1_b_in vss vss vbuf vbuf sel1_b_near sky130_fd_sc_hd__buf_2
xbuffer_sel0 sel0_in vss vss vbuf vbuf sel0_near sky130_fd_sc_hd__buf_2
xbuffer_sel0_b sel0_b_in vss vss vbuf vbuf sel0_b_near sky130_fd_sc_hd__buf_2
xbuffer_mreset mreset_in vss vss vbuf vbuf mreset_near sky130_fd_sc_hd__buf_2
xbuffer_samp1 samp1_in vss vss vbuf vbuf samp1_near sky130_fd_sc_hd__buf_2
xbuffer_samp2 samp2_in vss vss vbuf vbuf samp2_near sky130_fd_sc_hd__buf_2
xbuffer_boost boost_in vss vss vbuf vbuf boost_near sky130_fd_sc_hd__buf_2
xbuffer_cmp_en cmp_en_in vss vss vbuf vbuf cmp_en_near sky130_fd_sc_hd__buf_2
xbuffer_cpre cpre_in vss vss vbuf vbuf cpre_near sky130_fd_sc_hd__buf_2
xbuffer_count count_in vss vss vbuf vbuf count_near sky130_fd_sc_hd__buf_2
xbuffer_count_b count_b_in vss vss vbuf vbuf count_b_near sky130_fd_sc_hd__buf_2
xbuffer_frame_rst frame_rst_in vss vss vbuf vbuf frame_rst_near sky130_fd_sc_hd__buf_2
xbuffer_pd pd_in vss vss vbuf vbuf pd_near sky130_fd_sc_hd__buf_2
xbuffer_pd_b pd_b_in vss vss vbuf vbuf pd_b_near sky130_fd_sc_hd__buf_2

* row wire load as a pi, estimated: 640 um of metal1 at 0.14 um width (571 ohm, 0.1 fF/um),
* and 15 other pixels at 3 fF of gate load each; 54.5 fF at each end
cnear_sel1 sel1_near vss 54.5f
rwire_sel1 sel1_near sel1 571
cfar_sel1 sel1 vss 54.5f
cnear_sel1_b sel1_b_near vss 54.5f
rwire_sel1_b sel1_b_near sel1_b 571
cfar_sel1_b sel1_b vss 54.5f
cnear_sel0 sel0_near vss 54.5f
rwire_sel0 sel0_near sel0 571
cfar_sel0 sel0 vss 54.5f
cnear_sel0_b sel0_b_near vss 54.5f
rwire_sel0_b sel0_b_near sel0_b 571
cfar_sel0_b sel0_b vss 54.5f
cnear_mreset mreset_near vss 54.5f
rwire_mreset mreset_near mreset 571
cfar_mreset mreset vss 54.5f
cnear_samp1 samp1_near vss 54.5f
rwire_samp1 samp1_near samp1 571
cfar_samp1 samp1 vss 54.5f
cnear_samp2 samp2_near vss 54.5f
rwire_samp2 samp2_near samp2 571
cfar_samp2 samp2 vss 54.5f
cnear_boost boost_near vss 54.5f
rwire_boost boost_near boost 571
cfar_boost boost vss 54.5f
cnear_cmp_en cmp_en_near vss 54.5f
rwire_cmp_en cmp_en_near cmp_en 571
cfar_cmp_en cmp_en vss 54.5f
cnear_cpre cpre_near vss 54.5f
rwire_cpre cpre_near cpre 571
cfar_cpre cpre vss 54.5f
cnear_count count_near vss 54.5f
rwire_count count_near count 571
cfar_count count vss 54.5f
cnear_count_b count_b_near vss 54.5f
rwire_count_b count_b_near count_b 571
cfar_count_b count_b vss 54.5f
cnear_frame_rst frame_rst_near vss 54.5f
rwire_frame_rst frame_rst_near frame_rst 571
cfar_frame_rst frame_rst vss 54.5f
cnear_pd pd_near vss 54.5f
rwire_pd pd_near pd 571
cfar_pd pd vss 54.5f
cnear_pd_b pd_b_near vss 54.5f
rwire_pd_b pd_b_near pd_b 571
cfar_pd_b pd_b vss 54.5f

.ends array_edge
