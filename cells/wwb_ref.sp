* wwb_ref: trimmed reference, bias and ready flag
.subckt wwb_ref VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBN REF_OK

* trim input buffers
* minimum inverters: static CMOS, no DC input current
Xtrim_inv0_p trim_n0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_inv0_n trim_n0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_buf0_p trim_p0 trim_n0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_buf0_n trim_p0 trim_n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_inv1_p trim_n1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_inv1_n trim_n1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_buf1_p trim_p1 trim_n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_buf1_n trim_p1 trim_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_inv2_p trim_n2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_inv2_n trim_n2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_buf2_p trim_p2 trim_n2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_buf2_n trim_p2 trim_n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_inv3_p trim_n3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_inv3_n trim_n3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_buf3_p trim_p3 trim_n3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_buf3_n trim_p3 trim_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_inv4_p trim_n4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_inv4_n trim_n4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_buf4_p trim_p4 trim_n4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_buf4_n trim_p4 trim_n4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core current source
* matched 4/16 mirrors: 11 nA per branch at tt, 27 C, large because VREF follows their matching
Xcore_mirror_a core_ng core_pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcore_mirror_b core_pg core_pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcore_mirror_h core_h core_pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit 2/16 diode against two units: VT ln 2 across core_x, large for the same reason
Xcore_diode core_ng core_ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcore_wide0 core_pg core_ng core_x VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcore_wide1 core_pg core_ng core_x VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* triode resistor: seven series 0.5/20 devices, kept short so that core_h settles in 40 us
* 0.42/20 is avoided throughout: that geometry fails the first time step in the ss models
Xcore_res0 core_x core_h core_res_1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcore_res1 core_res_1 core_h core_res_2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcore_res2 core_res_2 core_h core_res_3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcore_res3 core_res_3 core_h core_res_4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcore_res4 core_res_4 core_h core_res_5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcore_res5 core_res_5 core_h core_res_6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcore_res6 core_res_6 core_h VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* clamp diodes: off at the 25 mV or less across the chain, they bound every chain node during the ramp.
* Without them the inner nodes took a non-physical BSIM4 solution of several volts as core_h crossed
* threshold, whatever the step limit.
Xcore_clamp0 core_x core_x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcore_clamp1 core_res_1 core_res_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcore_clamp2 core_res_2 core_res_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcore_clamp3 core_res_3 core_res_3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcore_clamp4 core_res_4 core_res_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcore_clamp5 core_res_5 core_res_5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcore_clamp6 core_res_6 core_res_6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two stacked diodes hold core_h about 0.6 V above threshold
Xcore_bias_a core_h core_h core_h1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcore_bias_b core_h1 core_h1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up path
* 20 fF MIM lifts start_z with the supply ramp, so the injector runs from the first microsecond
Xstart_kick VDD start_z sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* three long diode-connected pfets hold start_z at VDD in a DC state with no core current
Xstart_load0 start_c1 start_c1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstart_load1 start_c2 start_c2 start_c1 start_c1 sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstart_load2 start_z start_z start_c2 start_c2 sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* eight series 0.5/20 core copies hold start_z high while the resistor gate is low, 0.4 nA
Xstart_hold0 start_hold_1 core_pg VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstart_hold1 start_hold_2 core_pg start_hold_1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstart_hold2 start_hold_3 core_pg start_hold_2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstart_hold3 start_hold_4 core_pg start_hold_3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstart_hold4 start_hold_5 core_pg start_hold_4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstart_hold5 start_hold_6 core_pg start_hold_5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstart_hold6 start_hold_7 core_pg start_hold_6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstart_hold7 start_z core_pg start_hold_7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* chain clamps: the inner nodes of the 0.5/20 chain took a non-physical solution near -3.2 V
* in the system bench; each clamp is off with its gate at VSS while its node sits above VSS
Xstart_hold_clamp1 VSS VSS start_hold_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstart_hold_clamp2 VSS VSS start_hold_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstart_hold_clamp3 VSS VSS start_hold_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstart_hold_clamp4 VSS VSS start_hold_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstart_hold_clamp5 VSS VSS start_hold_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstart_hold_clamp6 VSS VSS start_hold_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstart_hold_clamp7 VSS VSS start_hold_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the core has a second stable state with the resistor in weak inversion (core_h near 0.5 V),
* so the detector watches core_h and releases the injector only once core_h passes about 0.8 V
Xstart_sense_a start_z core_h start_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstart_sense_b start_s core_h VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* injector pulls the mirror gate down while start_z is high
Xstart_inject core_pg start_z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator bias
* two units of the core diode: 22 nA at tt, 27 C
Xbias_out0 IBN core_ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_out1 IBN core_ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* geometric mean of core and replica currents
* half core unit (2/16) feeds the two lower diodes of the upper stack
Xmean_feed mean_top core_pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/1 devices throughout the translinear loop: the low density keeps mean_gate clear of VDD at 1.62 V
Xmean_up_a mean_low mean_low VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmean_up_b mean_top mean_top mean_low VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* three replica units feed the top diode and are sunk again at mean_top
Xmean_rep_feed0 mean_gate rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmean_rep_feed1 mean_gate rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmean_rep_feed2 mean_gate rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmean_up_c mean_gate mean_gate mean_top VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmean_sink_feed mean_sink rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmean_sink_diode mean_sink mean_sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmean_sink0 mean_top mean_sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmean_sink1 mean_top mean_sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmean_sink2 mean_top mean_sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lower stack carries the cube root of core, core and replica currents
Xmean_down_a mean_out mean_gate mean_q1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmean_down_b mean_q1 mean_q1 mean_q2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmean_down_c mean_q2 mean_q2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmean_out_diode mean_out mean_out VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the replica loop has a stable zero-current state, so a 2/20 core copy kicks the top diode
* until the ready detector sees the replica voltage, then its switch opens
Xmean_kick mean_kick_d core_pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmean_kick_sw mean_gate ok_b mean_kick_d VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clamp: while the switch is open, the 2/20 drain floats and took a non-physical solution near
* -3.9 V in the system bench at tt; off with its gate at VSS while the node sits at or above VSS
Xmean_kick_clamp VSS VSS mean_kick_d VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference stack
* two copies of the mean current bias the base diode
Xbase_feed0 base mean_out VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbase_feed1 base mean_out VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/2 base diode: carries the threshold content of VREF, at the density that balances VREF
* over 0 to 70 C at code 13 at tt
Xbase_diode base base VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* five replica units through the level diode, sunk again at base so that the base diode sees the mean current only
Xlevel_feed0 level rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlevel_feed1 level rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlevel_feed2 level rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlevel_feed3 level rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlevel_feed4 level rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlevel_sink0 base mean_sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlevel_sink1 base mean_sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlevel_sink2 base mean_sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlevel_sink3 base mean_sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlevel_sink4 base mean_sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.42/8 level diode against the 4/1 follower: their density ratio is the PTAT term
Xlevel_diode level level base VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfollower rep_p level rep VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/20 core copy kicks the follower gate the same way
Xlevel_kick level_kick_d core_pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlevel_kick_sw level ok_b level_kick_d VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clamp, as on the other kick
Xlevel_kick_clamp VSS VSS level_kick_d VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ten 0.5/2 units: replica current mirror input
Xrep_diode0 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrep_diode1 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrep_diode2 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrep_diode3 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrep_diode4 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrep_diode5 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrep_diode6 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrep_diode7 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrep_diode8 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrep_diode9 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* replica stack: 16 fingers of the 1.5/1 sense device per level; the DAC multiplies its current into the output stack
Xrep_upper0 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_upper1 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_upper2 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_upper3 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_upper4 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_upper5 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_upper6 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_upper7 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_upper8 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_upper9 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_upper10 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_upper11 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_upper12 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_upper13 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_upper14 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_upper15 rep rep rep_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower0 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower1 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower2 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower3 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower4 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower5 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower6 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower7 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower8 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower9 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower10 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower11 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower12 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower13 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower14 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrep_lower15 rep_mid rep_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* exponential trim DAC
* bit 0: output 8 or 10 units of 0.5/2, a 15 mV step
Xdac0_base0 dac_n1 rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac0_base1 dac_n1 rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac0_base2 dac_n1 rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac0_base3 dac_n1 rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac0_base4 dac_n1 rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac0_base5 dac_n1 rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac0_base6 dac_n1 rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac0_base7 dac_n1 rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac0_step0 dac0_sw rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac0_step1 dac0_sw rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2/0.5 switch: full gate drive at VDD even into a node near VSS
Xdac0_switch dac0_sw trim_p0 dac_n1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one 2/8 diode, a quarter of the four units' width over length: the later stages run four times the current
Xdac_n1_diode0 dac_n1 dac_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1: output 9 or 14 units of 0.5/2, two steps
Xdac1_base0 dac_p2 dac_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac1_base1 dac_p2 dac_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac1_base2 dac_p2 dac_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac1_base3 dac_p2 dac_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac1_base4 dac_p2 dac_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac1_base5 dac_p2 dac_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac1_base6 dac_p2 dac_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac1_base7 dac_p2 dac_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac1_base8 dac_p2 dac_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac1_step0 dac1_sw dac_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac1_step1 dac1_sw dac_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac1_step2 dac1_sw dac_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac1_step3 dac1_sw dac_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac1_step4 dac1_sw dac_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2/0.5 switch: full gate drive at VDD even into a node near VSS
Xdac1_switch dac_p2 trim_p1 dac1_sw VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 9 diode units: next stage input
Xdac_p2_diode0 dac_p2 dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac_p2_diode1 dac_p2 dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac_p2_diode2 dac_p2 dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac_p2_diode3 dac_p2 dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac_p2_diode4 dac_p2 dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac_p2_diode5 dac_p2 dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac_p2_diode6 dac_p2 dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac_p2_diode7 dac_p2 dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac_p2_diode8 dac_p2 dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 2: output 5 or 12 units of 0.5/2, four steps
Xdac2_base0 dac_n3 dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac2_base1 dac_n3 dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac2_base2 dac_n3 dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac2_base3 dac_n3 dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac2_base4 dac_n3 dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac2_step0 dac2_sw dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac2_step1 dac2_sw dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac2_step2 dac2_sw dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac2_step3 dac2_sw dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac2_step4 dac2_sw dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac2_step5 dac2_sw dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac2_step6 dac2_sw dac_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2/0.5 switch: full gate drive at VDD even into a node near VSS
Xdac2_switch dac2_sw trim_p2 dac_n3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5 diode units: next stage input
Xdac_n3_diode0 dac_n3 dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac_n3_diode1 dac_n3 dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac_n3_diode2 dac_n3 dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac_n3_diode3 dac_n3 dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac_n3_diode4 dac_n3 dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 3: output 2 or 11 units of 0.5/2, eight steps
Xdac3_base0 dac_p4 dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac3_base1 dac_p4 dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac3_step0 dac3_sw dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac3_step1 dac3_sw dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac3_step2 dac3_sw dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac3_step3 dac3_sw dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac3_step4 dac3_sw dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac3_step5 dac3_sw dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac3_step6 dac3_sw dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac3_step7 dac3_sw dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac3_step8 dac3_sw dac_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2/0.5 switch: full gate drive at VDD even into a node near VSS
Xdac3_switch dac_p4 trim_p3 dac3_sw VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 diode units of 1/4: next stage input
Xdac_p4_diode0 dac_p4 dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac_p4_diode1 dac_p4 dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4: output 1 or 28 units of 1/4, sixteen steps; the lone base unit is large for matching
Xdac4_base0 VREF dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step0 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step1 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step2 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step3 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step4 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step5 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step6 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step7 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step8 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step9 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step10 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step11 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step12 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step13 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step14 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step15 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step16 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step17 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step18 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step19 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step20 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step21 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step22 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step23 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step24 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step25 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac4_step26 dac4_sw dac_p4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/0.5 switch: full gate drive at VDD even into a node near VSS
Xdac4_switch dac4_sw trim_p4 VREF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output stack: 10 fingers of 3/0.5 per level, each upper device in the p-well at out_mid
* Short devices with their bodies at their sources carry about five times the current of the
* 1.5/1 device per unit of gate area, which sets how fast VREF settles at the cold corners.
Xout_upper0 VREF VREF out_mid out_mid sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_upper1 VREF VREF out_mid out_mid sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_upper2 VREF VREF out_mid out_mid sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_upper3 VREF VREF out_mid out_mid sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_upper4 VREF VREF out_mid out_mid sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_upper5 VREF VREF out_mid out_mid sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_upper6 VREF VREF out_mid out_mid sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_upper7 VREF VREF out_mid out_mid sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_upper8 VREF VREF out_mid out_mid sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_upper9 VREF VREF out_mid out_mid sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_lower0 out_mid out_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_lower1 out_mid out_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_lower2 out_mid out_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_lower3 out_mid out_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_lower4 out_mid out_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_lower5 out_mid out_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_lower6 out_mid out_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_lower7 out_mid out_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_lower8 out_mid out_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_lower9 out_mid out_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* p-well of the upper level and its deep n-well at VDD, perimeter only
XJout out_mid VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=60
XJdeep VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=0.001 perim=100

* ready detector
* 20 fF MIM starts ok_wait at VDD, so REF_OK is low and the kicks run from power-on
Xok_hold_cap VDD ok_wait sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* eight series 0.5/20 core copies hold ok_wait high, about 0.4 nA
Xok_hold0 ok_hold_1 core_pg VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xok_hold1 ok_hold_2 core_pg ok_hold_1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xok_hold2 ok_hold_3 core_pg ok_hold_2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xok_hold3 ok_hold_4 core_pg ok_hold_3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xok_hold4 ok_hold_5 core_pg ok_hold_4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xok_hold5 ok_hold_6 core_pg ok_hold_5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xok_hold6 ok_hold_7 core_pg ok_hold_6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xok_hold7 ok_wait core_pg ok_hold_7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* chain clamps, as on the start-up hold chain
Xok_hold_clamp1 VSS VSS ok_hold_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xok_hold_clamp2 VSS VSS ok_hold_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xok_hold_clamp3 VSS VSS ok_hold_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xok_hold_clamp4 VSS VSS ok_hold_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xok_hold_clamp5 VSS VSS ok_hold_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xok_hold_clamp6 VSS VSS ok_hold_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xok_hold_clamp7 VSS VSS ok_hold_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two stacked 1/1 devices on the replica voltage pull ok_wait down once it passes about 0.4 V
Xok_sense_a ok_wait rep ok_s VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xok_sense_b ok_s rep VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverters: ok_b is low while the reference waits
Xok_inv_p ok_b ok_wait VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xok_inv_n ok_b ok_wait VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREF pre-charge
* 16/0.5 sense on VREF against a 0.5/20 core copy: pre_n stays high until VREF passes about 0.3 V,
* well below code 0 at every corner, so the pre-charge never holds a shallow code
Xpre_load pre_n core_pg VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpre_sense pre_n VREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* minimum inverter: pre_p is low while VREF is low
Xpre_inv_p pre_p pre_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_inv_n pre_p pre_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/8 drive: about 1 uA into VREF, so the 0.3 V of pre-charge takes well under 1 us
Xpre_drive VREF pre_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* settling timer
* held at VSS while the core is kicked, the replica waits or VREF is below its pre-charge level
Xok_reset_c ok_timer start_z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xok_reset_a ok_timer ok_wait VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xok_reset_b ok_timer pre_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a 0.5/20 core copy charges the MIM, about 2 nA at tt
Xok_charge ok_timer core_pg VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xok_timer_cap ok_timer VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* minimum inverters: REF_OK follows the timer
Xok_mid_p ok_c ok_timer VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xok_mid_n ok_c ok_timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xok_buf_p REF_OK ok_c VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xok_buf_n REF_OK ok_c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends wwb_ref
