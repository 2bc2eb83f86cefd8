reference block: power-on, code table, code steps and temperature

* supply ramp
Vsupply vdd 0 pwl(0 0 10u {vdd})
* driver supply kept apart so that Vsupply carries the block and its comparator load only
Vdrive vdrv 0 pwl(0 0 10u {vdd})

* trim drivers: each source holds the inverse of its bit and feeds a kit inverter
* code 13 from power-on; the control section rewrites the sources for the steps
Vtrim0 trim_in0 0 pwl(0 0 1 0)
Xdrive0_p trim0 trim_in0 vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrive0_n trim0 trim_in0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vtrim1 trim_in1 0 pwl(0 {vdd} 1 {vdd})
Xdrive1_p trim1 trim_in1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrive1_n trim1 trim_in1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vtrim2 trim_in2 0 pwl(0 0 1 0)
Xdrive2_p trim2 trim_in2 vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrive2_n trim2 trim_in2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vtrim3 trim_in3 0 pwl(0 0 1 0)
Xdrive3_p trim3 trim_in3 vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrive3_n trim3 trim_in3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vtrim4 trim_in4 0 pwl(0 {vdd} 1 {vdd})
Xdrive4_p trim4 trim_in4 vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrive4_n trim4 trim_in4 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xref vdd 0 trim4 trim3 trim2 trim1 trim0 vref ibn ref_ok wwb_ref

* sense stack seen from VREF: two diode-connected devices of six 1.5/1 fingers, bodies at their sources
* The upper p-well gets no pw2dn junction here. The kit diode's series resistance (9e-10 ohm
* over the area in um2) breaks the solver's current balance at nanoampere nodes.
Vsense_meter vref sense_top 0
Xsense_upper0 sense_top sense_top sense_mid sense_mid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_upper1 sense_top sense_top sense_mid sense_mid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_upper2 sense_top sense_top sense_mid sense_mid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_upper3 sense_top sense_top sense_mid sense_mid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_upper4 sense_top sense_top sense_mid sense_mid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_upper5 sense_top sense_top sense_mid sense_mid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_lower0 sense_mid sense_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_lower1 sense_mid sense_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_lower2 sense_mid sense_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_lower3 sense_mid sense_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_lower4 sense_mid sense_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_lower5 sense_mid sense_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* sense divider capacitor: 0.2 pF MIM
Xsense_cap vref 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* comparator bias load: diode-connected pfet at VDD
Vibn vdd ibn_src 0
Xcomp_diode ibn ibn ibn_src ibn_src sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
let v_dd = @vsupply[pwl][3]

* power-on at code 13
echo "nominal code = 13"
save v(vref) v(ref_ok) v(vdd) i(vsupply) i(vibn) i(vsense_meter)
save v(xref.base) v(xref.core_h) v(xref.core_h1) v(xref.core_ng) v(xref.core_pg) v(xref.core_res_1) v(xref.core_res_2) v(xref.core_res_3) v(xref.core_res_4) v(xref.core_res_5)
save v(xref.core_res_6) v(xref.core_x) v(xref.dac0_sw) v(xref.dac1_sw) v(xref.dac2_sw) v(xref.dac3_sw) v(xref.dac4_sw) v(xref.dac_n1) v(xref.dac_n3) v(xref.dac_p2)
save v(xref.dac_p4) v(xref.level) v(xref.level_kick_d) v(xref.mean_gate) v(xref.mean_kick_d) v(xref.mean_low) v(xref.mean_out) v(xref.mean_q1) v(xref.mean_q2) v(xref.mean_sink)
save v(xref.mean_top) v(xref.ok_b) v(xref.ok_c) v(xref.ok_hold_1) v(xref.ok_hold_2) v(xref.ok_hold_3) v(xref.ok_hold_4) v(xref.ok_hold_5) v(xref.ok_hold_6) v(xref.ok_hold_7)
save v(xref.ok_s) v(xref.ok_timer) v(xref.ok_wait) v(xref.out_mid) v(xref.pre_n) v(xref.pre_p) v(xref.rep) v(xref.rep_mid) v(xref.rep_p) v(xref.start_c1)
save v(xref.start_c2) v(xref.start_hold_1) v(xref.start_hold_2) v(xref.start_hold_3) v(xref.start_hold_4) v(xref.start_hold_5) v(xref.start_hold_6) v(xref.start_hold_7) v(xref.start_s) v(xref.start_z)
save v(xref.trim_n0) v(xref.trim_n1) v(xref.trim_n2) v(xref.trim_n3) v(xref.trim_n4) v(xref.trim_p0) v(xref.trim_p1) v(xref.trim_p2) v(xref.trim_p3) v(xref.trim_p4)
tran 0.1u 160u uic
meas tran t90 when v(vdd)=0.9*v_dd cross=1
meas tran vref_nom_v avg v(vref) from=150u to=160u
* last time that VREF sits outside 2% of its settled value
let outside = abs(v(vref) - vref_nom_v) gt 0.02*vref_nom_v
let start_us = (vecmax(outside*time) - t90)*1e6
meas tran t_ok when v(ref_ok)=0.5*v_dd rise=1
meas tran vref_at_ok find v(vref) at=t_ok
let refok_us = (t_ok - t90)*1e6
let refok_error_pct = 100*abs(vref_at_ok - vref_nom_v)/vref_nom_v
meas tran i_supply avg i(vsupply) from=150u to=160u
meas tran i_bias avg i(vibn) from=150u to=160u
meas tran i_sense avg i(vsense_meter) from=150u to=160u
let ibn_na = i_bias*1e9
let idd_na = -(i_supply + i_bias)*1e9
let sense_na = i_sense*1e9
* highest internal node above VDD during the power-on
let over_vdd_v = -1
foreach node xref.base xref.core_h xref.core_h1 xref.core_ng xref.core_pg xref.core_res_1 xref.core_res_2 xref.core_res_3 xref.core_res_4 xref.core_res_5 xref.core_res_6 xref.core_x xref.dac0_sw xref.dac1_sw xref.dac2_sw xref.dac3_sw xref.dac4_sw xref.dac_n1 xref.dac_n3 xref.dac_p2 xref.dac_p4 xref.level xref.level_kick_d xref.mean_gate xref.mean_kick_d xref.mean_low xref.mean_out xref.mean_q1 xref.mean_q2 xref.mean_sink xref.mean_top xref.ok_b xref.ok_c xref.ok_hold_1 xref.ok_hold_2 xref.ok_hold_3 xref.ok_hold_4 xref.ok_hold_5 xref.ok_hold_6 xref.ok_hold_7 xref.ok_s xref.ok_timer xref.ok_wait xref.out_mid xref.pre_n xref.pre_p xref.rep xref.rep_mid xref.rep_p xref.start_c1 xref.start_c2 xref.start_hold_1 xref.start_hold_2 xref.start_hold_3 xref.start_hold_4 xref.start_hold_5 xref.start_hold_6 xref.start_hold_7 xref.start_s xref.start_z xref.trim_n0 xref.trim_n1 xref.trim_n2 xref.trim_n3 xref.trim_n4 xref.trim_p0 xref.trim_p1 xref.trim_p2 xref.trim_p3 xref.trim_p4
  let over = vecmax(v($node) - v(vdd))
  if over > over_vdd_v
    let over_vdd_v = over
  end
end
echo "start_us = $&start_us"
echo "refok_us = $&refok_us"
echo "refok_error_pct = $&refok_error_pct"
echo "vref_nom_v = $&vref_nom_v"
echo "idd_na = $&idd_na"
echo "sense_na = $&sense_na"
echo "ibn_na = $&ibn_na"
echo "over_vdd_v = $&over_vdd_v"

* code table from operating points
* the tables live in the const plot, which every operating point can see
alter @vsupply[pwl] = [ 0 $&v_dd 1 $&v_dd ]
alter @vdrive[pwl] = [ 0 $&v_dd 1 $&v_dd ]
setplot const
let codes = vector(32)
let codes27 = vector(32)
let drift = vector(3)
let steps = vector(31)
let code = 0
while code < 32
  let level = v_dd*(1 - (floor(code/1) - 2*floor(code/2)))
  alter @vtrim0[pwl] = [ 0 $&level 1 $&level ]
  let level = v_dd*(1 - (floor(code/2) - 2*floor(code/4)))
  alter @vtrim1[pwl] = [ 0 $&level 1 $&level ]
  let level = v_dd*(1 - (floor(code/4) - 2*floor(code/8)))
  alter @vtrim2[pwl] = [ 0 $&level 1 $&level ]
  let level = v_dd*(1 - (floor(code/8) - 2*floor(code/16)))
  alter @vtrim3[pwl] = [ 0 $&level 1 $&level ]
  let level = v_dd*(1 - (floor(code/16) - 2*floor(code/32)))
  alter @vtrim4[pwl] = [ 0 $&level 1 $&level ]
  op
  set value = $&v(vref)
  setplot const
  let codes[$&code] = $value
  let code = code + 1
end
let k = 0
while k < 31
  let steps[$&k] = (codes[$&k+1] - codes[$&k])*1e3
  let k = k + 1
end
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let vref_code0_v = codes[0]
let vref_code13_v = codes[13]
let vref_code31_v = codes[31]
echo "vref_code0_v = $&vref_code0_v"
echo "vref_code13_v = $&vref_code13_v"
echo "vref_code31_v = $&vref_code31_v"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"

* code steps from settled operating points, each judged against the table's value of its new code
* The shallow codes carry the least current and code 15 to 16 switches every bit, so these pairs bound the one-code steps.
setplot const
let settle = vector(6)
* code 0 to 1
alter @vtrim0[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u 0 ]
alter @vtrim1[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u $&v_dd ]
alter @vtrim2[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u $&v_dd ]
alter @vtrim3[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u $&v_dd ]
alter @vtrim4[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u $&v_dd ]
tran 0.1u 200u
let target = const.codes[1]
let outside = abs(v(vref) - target) gt 0.02*target
let last = vecmax(outside*time) - 1e-6
set value = $&last
setplot const
let settle[0] = $value*1e6
* code 1 to 0
alter @vtrim0[pwl] = [ 0 0 1u 0 1.1u $&v_dd ]
alter @vtrim1[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u $&v_dd ]
alter @vtrim2[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u $&v_dd ]
alter @vtrim3[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u $&v_dd ]
alter @vtrim4[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u $&v_dd ]
tran 0.1u 200u
let target = const.codes[0]
let outside = abs(v(vref) - target) gt 0.02*target
let last = vecmax(outside*time) - 1e-6
set value = $&last
setplot const
let settle[1] = $value*1e6
* code 15 to 16
alter @vtrim0[pwl] = [ 0 0 1u 0 1.1u $&v_dd ]
alter @vtrim1[pwl] = [ 0 0 1u 0 1.1u $&v_dd ]
alter @vtrim2[pwl] = [ 0 0 1u 0 1.1u $&v_dd ]
alter @vtrim3[pwl] = [ 0 0 1u 0 1.1u $&v_dd ]
alter @vtrim4[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u 0 ]
tran 0.1u 200u
let target = const.codes[16]
let outside = abs(v(vref) - target) gt 0.02*target
let last = vecmax(outside*time) - 1e-6
set value = $&last
setplot const
let settle[2] = $value*1e6
* code 16 to 15
alter @vtrim0[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u 0 ]
alter @vtrim1[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u 0 ]
alter @vtrim2[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u 0 ]
alter @vtrim3[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u 0 ]
alter @vtrim4[pwl] = [ 0 0 1u 0 1.1u $&v_dd ]
tran 0.1u 200u
let target = const.codes[15]
let outside = abs(v(vref) - target) gt 0.02*target
let last = vecmax(outside*time) - 1e-6
set value = $&last
setplot const
let settle[3] = $value*1e6
* code 0 to 31
alter @vtrim0[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u 0 ]
alter @vtrim1[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u 0 ]
alter @vtrim2[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u 0 ]
alter @vtrim3[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u 0 ]
alter @vtrim4[pwl] = [ 0 $&v_dd 1u $&v_dd 1.1u 0 ]
tran 0.1u 300u
let target = const.codes[31]
let outside = abs(v(vref) - target) gt 0.02*target
let last = vecmax(outside*time) - 1e-6
set value = $&last
setplot const
let settle[4] = $value*1e6
* code 31 to 0
alter @vtrim0[pwl] = [ 0 0 1u 0 1.1u $&v_dd ]
alter @vtrim1[pwl] = [ 0 0 1u 0 1.1u $&v_dd ]
alter @vtrim2[pwl] = [ 0 0 1u 0 1.1u $&v_dd ]
alter @vtrim3[pwl] = [ 0 0 1u 0 1.1u $&v_dd ]
alter @vtrim4[pwl] = [ 0 0 1u 0 1.1u $&v_dd ]
tran 0.1u 300u
let target = const.codes[0]
let outside = abs(v(vref) - target) gt 0.02*target
let last = vecmax(outside*time) - 1e-6
set value = $&last
setplot const
let settle[5] = $value*1e6
let code_step_us = vecmax(settle[0,3])
let span_step_us = vecmax(settle[4,5])
let settle_0_1_us = settle[0]
let settle_1_0_us = settle[1]
let settle_15_16_us = settle[2]
let settle_16_15_us = settle[3]
let settle_0_31_us = settle[4]
let settle_31_0_us = settle[5]
echo "code_step_us = $&code_step_us"
echo "span_step_us = $&span_step_us"
echo "settle_0_1_us = $&settle_0_1_us"
echo "settle_1_0_us = $&settle_1_0_us"
echo "settle_15_16_us = $&settle_15_16_us"
echo "settle_16_15_us = $&settle_16_15_us"
echo "settle_0_31_us = $&settle_0_31_us"
echo "settle_31_0_us = $&settle_31_0_us"

* same table at 27 C for the code search
option temp = 27
let code = 0
while code < 32
  let level = v_dd*(1 - (floor(code/1) - 2*floor(code/2)))
  alter @vtrim0[pwl] = [ 0 $&level 1 $&level ]
  let level = v_dd*(1 - (floor(code/2) - 2*floor(code/4)))
  alter @vtrim1[pwl] = [ 0 $&level 1 $&level ]
  let level = v_dd*(1 - (floor(code/4) - 2*floor(code/8)))
  alter @vtrim2[pwl] = [ 0 $&level 1 $&level ]
  let level = v_dd*(1 - (floor(code/8) - 2*floor(code/16)))
  alter @vtrim3[pwl] = [ 0 $&level 1 $&level ]
  let level = v_dd*(1 - (floor(code/16) - 2*floor(code/32)))
  alter @vtrim4[pwl] = [ 0 $&level 1 $&level ]
  op
  set value = $&v(vref)
  setplot const
  let codes27[$&code] = $value
  let code = code + 1
end

* code nearest 0.60 V at 27 C, then VREF there at 0 and 70 C
let trimmed = 0
let k = 0
while k < 32
  if abs(codes27[$&k] - 0.6) < abs(codes27[$&trimmed] - 0.6)
    let trimmed = k
  end
  let k = k + 1
end
let level = v_dd*(1 - (floor(trimmed/1) - 2*floor(trimmed/2)))
alter @vtrim0[pwl] = [ 0 $&level 1 $&level ]
let level = v_dd*(1 - (floor(trimmed/2) - 2*floor(trimmed/4)))
alter @vtrim1[pwl] = [ 0 $&level 1 $&level ]
let level = v_dd*(1 - (floor(trimmed/4) - 2*floor(trimmed/8)))
alter @vtrim2[pwl] = [ 0 $&level 1 $&level ]
let level = v_dd*(1 - (floor(trimmed/8) - 2*floor(trimmed/16)))
alter @vtrim3[pwl] = [ 0 $&level 1 $&level ]
let level = v_dd*(1 - (floor(trimmed/16) - 2*floor(trimmed/32)))
alter @vtrim4[pwl] = [ 0 $&level 1 $&level ]
let k = 0
foreach celsius 27 0 70
  option temp = $celsius
  op
  set value = $&v(vref)
  setplot const
  let drift[$&k] = $value
  let k = k + 1
end
let drift_mv = (vecmax(drift) - vecmin(drift))*1e3
let drift_cold_mv = (drift[1] - drift[0])*1e3
let drift_hot_mv = (drift[2] - drift[0])*1e3
echo "trimmed = $&trimmed"
echo "drift_mv = $&drift_mv"
echo "drift_cold_mv = $&drift_cold_mv"
echo "drift_hot_mv = $&drift_hot_mv"
.endc

.end
