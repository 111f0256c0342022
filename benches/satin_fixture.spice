* bench models shared by the transient decks

* detector: 0.3 pF with leakage of 5 pA at 25 C, doubling every 7 K
* holes flow into in
.subckt satin_detector in vssa
cdet in vssa 0.3p
bleak vssa in i=5p*pow(2, (temper - 25) / 7)
.ends

* iref from a pmos mirror on its own rail, so that its current collapses when satin_bias opens the path
.subckt satin_iref_source iref irail
vrail irail 0 3.3
iset diode 0 10u
xdiode diode diode irail irail sg13_hv_pmos w=10u l=2u
xout iref diode irail irail sg13_hv_pmos w=10u l=2u
.ends

* sequencer in the loop, its outputs bridged with explicit edges into sg13g2_buf_1 on vddl
* d_cosim schedules each output at its Verilog time plus delay and reports it at the end of an analog step;
* the delay stays off the 5 ns lattice of clock edges and Verilog units, and exceeds the Verilog unit plus tmax
.model satin_sequencer_cosim d_cosim simulation="ivlng" delay=42.5n
+ sim_args=["$ROOT/build/benches/satin_bench_sequencer.vvp"]
.model satin_to_digital adc_bridge in_low=0.3 in_high=0.6 rise_delay=10p fall_delay=10p
.model satin_clock d_source input_file="$ROOT/build/benches/satin_clock.txt"
.model satin_clock_invert d_inverter rise_delay=1p fall_delay=1p
.model satin_resample d_dff clk_delay=1n
.model satin_to_vddl dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n

.subckt satin_sequenced_controls reset_n start_exposure start_readout hold_awake
+ fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 vddl
+ sleep kick reset store1 store2 store3 store4 store5 store6 store7 store8
+ read1 read2 read3 read4 read5 read6 read7 read8 bus_reset output_enable sample
* the clock is a digital source with an edge every 10 ns, so the controls leave on time
aclock [d_clock] satin_clock
ain [reset_n start_exposure start_readout hold_awake fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0]
+ [d_reset_n d_start_exposure d_start_readout d_hold_awake d_fc7 d_fc6 d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0]
+ satin_to_digital
aseq [d_clock d_reset_n d_start_exposure d_start_readout d_hold_awake d_fc7 d_fc6 d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0]
+ [d_sleep_b d_kick d_reset_b d_store8 d_store7 d_store6 d_store5 d_store4 d_store3 d_store2 d_store1
+ d_read8 d_read7 d_read6 d_read5 d_read4 d_read3 d_read2 d_read1 d_bus_reset_b d_output_enable d_sample d_busy]
+ satin_sequencer_cosim
* every output is taken again on the falling clock edge after it, so that the bridges switch at clock
* times and not at the cosimulation's own output times
aclock_b d_clock d_clock_b satin_clock_invert
aq_sleep_b d_sleep_b d_clock_b NULL NULL q_sleep_b NULL satin_resample
aq_kick d_kick d_clock_b NULL NULL q_kick NULL satin_resample
aq_reset_b d_reset_b d_clock_b NULL NULL q_reset_b NULL satin_resample
aq_store1 d_store1 d_clock_b NULL NULL q_store1 NULL satin_resample
aq_store2 d_store2 d_clock_b NULL NULL q_store2 NULL satin_resample
aq_store3 d_store3 d_clock_b NULL NULL q_store3 NULL satin_resample
aq_store4 d_store4 d_clock_b NULL NULL q_store4 NULL satin_resample
aq_store5 d_store5 d_clock_b NULL NULL q_store5 NULL satin_resample
aq_store6 d_store6 d_clock_b NULL NULL q_store6 NULL satin_resample
aq_store7 d_store7 d_clock_b NULL NULL q_store7 NULL satin_resample
aq_store8 d_store8 d_clock_b NULL NULL q_store8 NULL satin_resample
aq_read1 d_read1 d_clock_b NULL NULL q_read1 NULL satin_resample
aq_read2 d_read2 d_clock_b NULL NULL q_read2 NULL satin_resample
aq_read3 d_read3 d_clock_b NULL NULL q_read3 NULL satin_resample
aq_read4 d_read4 d_clock_b NULL NULL q_read4 NULL satin_resample
aq_read5 d_read5 d_clock_b NULL NULL q_read5 NULL satin_resample
aq_read6 d_read6 d_clock_b NULL NULL q_read6 NULL satin_resample
aq_read7 d_read7 d_clock_b NULL NULL q_read7 NULL satin_resample
aq_read8 d_read8 d_clock_b NULL NULL q_read8 NULL satin_resample
aq_bus_reset_b d_bus_reset_b d_clock_b NULL NULL q_bus_reset_b NULL satin_resample
aq_output_enable d_output_enable d_clock_b NULL NULL q_output_enable NULL satin_resample
aq_sample d_sample d_clock_b NULL NULL q_sample NULL satin_resample
aout [q_sleep_b q_kick q_reset_b q_store1 q_store2 q_store3 q_store4 q_store5 q_store6 q_store7 q_store8
+ q_read1 q_read2 q_read3 q_read4 q_read5 q_read6 q_read7 q_read8 q_bus_reset_b q_output_enable q_sample]
+ [a_sleep_b a_kick a_reset_b a_store1 a_store2 a_store3 a_store4 a_store5 a_store6 a_store7 a_store8
+ a_read1 a_read2 a_read3 a_read4 a_read5 a_read6 a_read7 a_read8 a_bus_reset_b a_output_enable sample]
+ satin_to_vddl
* 200 ohm of driver and wire from the sequencer to each buffer; an ideal bridge source on a bare
* gate input stopped newton at some edges ('timestep too small', trouble with node vdda)
rsleep_b a_sleep_b w_sleep_b 200
xb_sleep sleep w_sleep_b vddl 0 sg13g2_inv_1
rkick a_kick w_kick 200
xb_kick kick w_kick vddl 0 sg13g2_buf_1
rreset_b a_reset_b w_reset_b 200
xb_reset reset w_reset_b vddl 0 sg13g2_inv_1
rstore1 a_store1 w_store1 200
xb_store1 store1 w_store1 vddl 0 sg13g2_buf_1
rstore2 a_store2 w_store2 200
xb_store2 store2 w_store2 vddl 0 sg13g2_buf_1
rstore3 a_store3 w_store3 200
xb_store3 store3 w_store3 vddl 0 sg13g2_buf_1
rstore4 a_store4 w_store4 200
xb_store4 store4 w_store4 vddl 0 sg13g2_buf_1
rstore5 a_store5 w_store5 200
xb_store5 store5 w_store5 vddl 0 sg13g2_buf_1
rstore6 a_store6 w_store6 200
xb_store6 store6 w_store6 vddl 0 sg13g2_buf_1
rstore7 a_store7 w_store7 200
xb_store7 store7 w_store7 vddl 0 sg13g2_buf_1
rstore8 a_store8 w_store8 200
xb_store8 store8 w_store8 vddl 0 sg13g2_buf_1
rread1 a_read1 w_read1 200
xb_read1 read1 w_read1 vddl 0 sg13g2_buf_1
rread2 a_read2 w_read2 200
xb_read2 read2 w_read2 vddl 0 sg13g2_buf_1
rread3 a_read3 w_read3 200
xb_read3 read3 w_read3 vddl 0 sg13g2_buf_1
rread4 a_read4 w_read4 200
xb_read4 read4 w_read4 vddl 0 sg13g2_buf_1
rread5 a_read5 w_read5 200
xb_read5 read5 w_read5 vddl 0 sg13g2_buf_1
rread6 a_read6 w_read6 200
xb_read6 read6 w_read6 vddl 0 sg13g2_buf_1
rread7 a_read7 w_read7 200
xb_read7 read7 w_read7 vddl 0 sg13g2_buf_1
rread8 a_read8 w_read8 200
xb_read8 read8 w_read8 vddl 0 sg13g2_buf_1
rbus_reset_b a_bus_reset_b w_bus_reset_b 200
xb_bus_reset bus_reset w_bus_reset_b vddl 0 sg13g2_inv_1
routput_enable a_output_enable w_output_enable 200
xb_output_enable output_enable w_output_enable vddl 0 sg13g2_buf_1
.ends

* replicas of the ota devices of satin_integrator, sized as in cells/satin_integrator.spice
* an extracted netlist renumbers its devices, so the small-signal benches read saturation from these replicas,
* whose terminals are copies of the ota's node voltages taken from a first operating point
.subckt satin_ota_replicas vdda vbp inn ref out tail pd_out pd_mir mir vcp vcn ns_mir ns_out vssa
xp_tail tail vbp vdda vdda sg13_hv_pmos w=120u l=2u ng=12
xp_in pd_out inn tail tail sg13_hv_pmos w=400u l=0.45u ng=20
xp_ref pd_mir ref tail tail sg13_hv_pmos w=400u l=0.45u ng=20
xp_cas_out out vcp pd_out tail sg13_hv_pmos w=80u l=0.5u ng=8
xp_cas_mir mir vcp pd_mir tail sg13_hv_pmos w=80u l=0.5u ng=8
xp_bias_cp vcp vbp vdda vdda sg13_hv_pmos w=3u l=2u ng=1
xp_bias_cn vcn vbp vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xn_cas_mir mir vcn ns_mir vssa sg13_hv_nmos w=80u l=0.5u ng=8
xn_cas_out out vcn ns_out vssa sg13_hv_nmos w=80u l=0.5u ng=8
xn_mir ns_mir mir vssa vssa sg13_hv_nmos w=20u l=1u ng=2
xn_out ns_out mir vssa vssa sg13_hv_nmos w=20u l=1u ng=2
xn_bias_cn vcn vcn vssa vssa sg13_hv_nmos w=1u l=4u ng=1
.ends

* replicas of the capacitors that the noise formula terms need, sized as cf, cd and cs
.subckt satin_capacitor_replicas vssa
xc_f vssa vssa cap_cmim w=34.59u l=34.59u
xc_d vssa vssa cap_cmim w=37.36u l=37.36u
xc_s vssa vssa cap_cmim w=25.8u l=25.8u
.ends
