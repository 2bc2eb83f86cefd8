reference block: power-on, trim codes and temperature

* supply ramp
Vsupply vdd 0 pwl(0 0 10u {vdd})
* driver supply kept apart so that Vsupply carries the block and its comparator load only
Vdrive vdrv 0 pwl(0 0 10u {vdd})

* trim drivers: each source holds the inverse of its bit and feeds a kit inverter
* schedule: code 14 from power-on, codes 8 and 20, then codes 0 to 31
Vtrim0 trim_in0 0 pwl(0 {vdd} 2400u {vdd} 2400.1u 0 3360u 0 3360.1u {vdd} 4130u {vdd} 4130.1u 0 4750u 0 4750.1u {vdd} 5250u {vdd} 5250.1u 0 5650u 0 5650.1u {vdd} 5970u {vdd} 5970.1u 0 6230u 0 6230.1u {vdd} 6440u {vdd} 6440.1u 0 6610u 0 6610.1u {vdd} 6740u {vdd} 6740.1u 0 6850u 0 6850.1u {vdd} 6940u {vdd} 6940.1u 0 7020u 0 7020.1u {vdd} 7100u {vdd} 7100.1u 0 7180u 0 7180.1u {vdd} 7260u {vdd} 7260.1u 0 7340u 0 7340.1u {vdd} 7420u {vdd} 7420.1u 0 7500u 0 7500.1u {vdd} 7580u {vdd} 7580.1u 0 7660u 0 7660.1u {vdd} 7740u {vdd} 7740.1u 0 7820u 0 7820.1u {vdd} 7900u {vdd} 7900.1u 0 7980u 0 7980.1u {vdd} 8060u {vdd} 8060.1u 0 8140u 0 8140.1u {vdd} 8220u {vdd} 8220.1u 0 8300u 0 8300.1u {vdd} 8380u {vdd} 8380.1u 0)
Xdrive0_p trim0 trim_in0 vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrive0_n trim0 trim_in0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vtrim1 trim_in1 0 pwl(0 0 600u 0 600.1u {vdd} 3360u {vdd} 3360.1u 0 4750u 0 4750.1u {vdd} 5650u {vdd} 5650.1u 0 6230u 0 6230.1u {vdd} 6610u {vdd} 6610.1u 0 6850u 0 6850.1u {vdd} 7020u {vdd} 7020.1u 0 7180u 0 7180.1u {vdd} 7340u {vdd} 7340.1u 0 7500u 0 7500.1u {vdd} 7660u {vdd} 7660.1u 0 7820u 0 7820.1u {vdd} 7980u {vdd} 7980.1u 0 8140u 0 8140.1u {vdd} 8300u {vdd} 8300.1u 0)
Xdrive1_p trim1 trim_in1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrive1_n trim1 trim_in1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vtrim2 trim_in2 0 pwl(0 0 600u 0 600.1u {vdd} 1000u {vdd} 1000.1u 0 1200u 0 1200.1u {vdd} 4750u {vdd} 4750.1u 0 6230u 0 6230.1u {vdd} 6850u {vdd} 6850.1u 0 7180u 0 7180.1u {vdd} 7500u {vdd} 7500.1u 0 7820u 0 7820.1u {vdd} 8140u {vdd} 8140.1u 0)
Xdrive2_p trim2 trim_in2 vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrive2_n trim2 trim_in2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vtrim3 trim_in3 0 pwl(0 0 1000u 0 1000.1u {vdd} 6230u {vdd} 6230.1u 0 7180u 0 7180.1u {vdd} 7820u {vdd} 7820.1u 0)
Xdrive3_p trim3 trim_in3 vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrive3_n trim3 trim_in3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vtrim4 trim_in4 0 pwl(0 {vdd} 1000u {vdd} 1000.1u 0 1200u 0 1200.1u {vdd} 7180u {vdd} 7180.1u 0)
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
save v(vref) v(ref_ok) v(vdd) i(vsupply) i(vibn) i(vsense_meter)

* power-on at the nominal code, then every code
echo "nominal code = 14"
tran 0.2u 8460u uic
let vdd_final = v(vdd)[length(v(vdd))-1]
meas tran t90 when v(vdd)=0.9*vdd_final cross=1
meas tran vref_nom_v find v(vref) at=600u
* last time before the code change that VREF sits outside 2% of its settled value
let outside = (abs(v(vref) - vref_nom_v) gt 0.02*vref_nom_v) * (time lt 600e-6)
let start_us = (vecmax(outside*time) - t90)*1e6
meas tran t_ok when v(ref_ok)=0.5*vdd_final rise=1
let refok_us = (t_ok - t90)*1e6
meas tran i_supply avg i(vsupply) from=550u to=600u
meas tran i_bias avg i(vibn) from=550u to=600u
meas tran i_sense avg i(vsense_meter) from=550u to=600u
let ibn_na = i_bias*1e9
let idd_na = -(i_supply + i_bias)*1e9
let sense_na = i_sense*1e9
meas tran vref_m6_v find v(vref) at=1000u
meas tran vref_p6_v find v(vref) at=1200u
echo "start_us = $&start_us"
echo "refok_us = $&refok_us"
echo "vref_nom_v = $&vref_nom_v"
echo "idd_na = $&idd_na"
echo "sense_na = $&sense_na"
echo "ibn_na = $&ibn_na"

* VREF at the end of each code's hold
let codes = vector(32)
meas tran vcode find v(vref) at=2400u
let codes[0] = vcode
meas tran vcode find v(vref) at=3360u
let codes[1] = vcode
meas tran vcode find v(vref) at=4130u
let codes[2] = vcode
meas tran vcode find v(vref) at=4750u
let codes[3] = vcode
meas tran vcode find v(vref) at=5250u
let codes[4] = vcode
meas tran vcode find v(vref) at=5650u
let codes[5] = vcode
meas tran vcode find v(vref) at=5970u
let codes[6] = vcode
meas tran vcode find v(vref) at=6230u
let codes[7] = vcode
meas tran vcode find v(vref) at=6440u
let codes[8] = vcode
meas tran vcode find v(vref) at=6610u
let codes[9] = vcode
meas tran vcode find v(vref) at=6740u
let codes[10] = vcode
meas tran vcode find v(vref) at=6850u
let codes[11] = vcode
meas tran vcode find v(vref) at=6940u
let codes[12] = vcode
meas tran vcode find v(vref) at=7020u
let codes[13] = vcode
meas tran vcode find v(vref) at=7100u
let codes[14] = vcode
meas tran vcode find v(vref) at=7180u
let codes[15] = vcode
meas tran vcode find v(vref) at=7260u
let codes[16] = vcode
meas tran vcode find v(vref) at=7340u
let codes[17] = vcode
meas tran vcode find v(vref) at=7420u
let codes[18] = vcode
meas tran vcode find v(vref) at=7500u
let codes[19] = vcode
meas tran vcode find v(vref) at=7580u
let codes[20] = vcode
meas tran vcode find v(vref) at=7660u
let codes[21] = vcode
meas tran vcode find v(vref) at=7740u
let codes[22] = vcode
meas tran vcode find v(vref) at=7820u
let codes[23] = vcode
meas tran vcode find v(vref) at=7900u
let codes[24] = vcode
meas tran vcode find v(vref) at=7980u
let codes[25] = vcode
meas tran vcode find v(vref) at=8060u
let codes[26] = vcode
meas tran vcode find v(vref) at=8140u
let codes[27] = vcode
meas tran vcode find v(vref) at=8220u
let codes[28] = vcode
meas tran vcode find v(vref) at=8300u
let codes[29] = vcode
meas tran vcode find v(vref) at=8380u
let codes[30] = vcode
meas tran vcode find v(vref) at=8460u
let codes[31] = vcode
let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = (codes[k+1] - codes[k])*1e3
  let k = k + 1
end
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let vref_code0_v = codes[0]
let vref_code31_v = codes[31]
echo "vref_code0_v = $&vref_code0_v"
echo "vref_code31_v = $&vref_code31_v"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"

* nominal code and six codes either side at 27, 0 and 70 C
let drift_max_mv = 0
option temp = 27
tran 0.2u 1200u uic
meas tran vref_t27_v find v(vref) at=600u
meas tran vref_m6_t27_v find v(vref) at=1000u
meas tran vref_p6_t27_v find v(vref) at=1200u
meas tran i_bias avg i(vibn) from=550u to=600u
let ibn_t27_na = i_bias*1e9
echo "ibn_t27_na = $&ibn_t27_na"
echo "vref_t27_v = $&vref_t27_v"
echo "vref_m6_t27_v = $&vref_m6_t27_v"
echo "vref_p6_t27_v = $&vref_p6_t27_v"
option temp = 0
tran 0.2u 1200u uic
meas tran vref_t0_v find v(vref) at=600u
meas tran vref_m6_t0_v find v(vref) at=1000u
meas tran vref_p6_t0_v find v(vref) at=1200u
meas tran i_bias avg i(vibn) from=550u to=600u
let ibn_t0_na = i_bias*1e9
let drift = 1e3*abs(vref_t0_v - tran2.vref_t27_v)
if drift > tran1.drift_max_mv
  let tran1.drift_max_mv = drift
end
let drift = 1e3*abs(vref_m6_t0_v - tran2.vref_m6_t27_v)
if drift > tran1.drift_max_mv
  let tran1.drift_max_mv = drift
end
let drift = 1e3*abs(vref_p6_t0_v - tran2.vref_p6_t27_v)
if drift > tran1.drift_max_mv
  let tran1.drift_max_mv = drift
end
echo "ibn_t0_na = $&ibn_t0_na"
echo "vref_t0_v = $&vref_t0_v"
echo "vref_m6_t0_v = $&vref_m6_t0_v"
echo "vref_p6_t0_v = $&vref_p6_t0_v"
option temp = 70
tran 0.2u 1200u uic
meas tran vref_t70_v find v(vref) at=600u
meas tran vref_m6_t70_v find v(vref) at=1000u
meas tran vref_p6_t70_v find v(vref) at=1200u
meas tran i_bias avg i(vibn) from=550u to=600u
let ibn_t70_na = i_bias*1e9
let drift = 1e3*abs(vref_t70_v - tran2.vref_t27_v)
if drift > tran1.drift_max_mv
  let tran1.drift_max_mv = drift
end
let drift = 1e3*abs(vref_m6_t70_v - tran2.vref_m6_t27_v)
if drift > tran1.drift_max_mv
  let tran1.drift_max_mv = drift
end
let drift = 1e3*abs(vref_p6_t70_v - tran2.vref_p6_t27_v)
if drift > tran1.drift_max_mv
  let tran1.drift_max_mv = drift
end
echo "ibn_t70_na = $&ibn_t70_na"
echo "vref_t70_v = $&vref_t70_v"
echo "vref_m6_t70_v = $&vref_m6_t70_v"
echo "vref_p6_t70_v = $&vref_p6_t70_v"
echo "drift_max_mv = $&tran1.drift_max_mv"
.endc

.end
