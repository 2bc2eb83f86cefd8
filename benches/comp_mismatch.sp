comp_mismatch: wwb_comp alone, trip levels on a 1 mV/us ramp

.param ibias=24n

* supplies
* The bias feed and the clock gate run from their own supply, so VDD carries the comparator alone.
VDD vdd 0 {vdd}
VAUX vaux 0 {vdd}

* bias sink as the reference builds it: one 1/8 nfet diode and two output units
IFEED vaux bias_gate {ibias/2}
XBD bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBO0 ibn bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBO1 ibn bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWIBN ibn 0 5f

* tap source
* 100 kOhm into the sense divider's 0.36 pF gives a 36 ns edge, short against the delay.
VTAP tap_src 0 pwl(0 -25m 5u -25m 55u 25m 60u 25m 110u -25m 115u -25m)
RTAP tap_src vtap 100k
XCU vtap 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCD vtap 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
CWVTAP vtap 0 2f

* device under test
XDUT vtap ibn pump_req vdd 0 wwb_comp

* next stage: the clock gate held disabled with CLK low, and the wire to it
XGATE 0 0 0 pump_req step boost run vaux 0 wwb_clkgate
CWREQ pump_req 0 5f


.control
set noaskquit
save v(vtap) v(pump_req) v(vdd)

* trip levels on the ramps up and down
echo "ramp up and down through 0 V at 1 mV/us"
tran 10n 115u 0 50n
meas tran vdd_v find v(vdd) at=1u
let half = vdd_v/2
meas tran t_rise when v(pump_req)=$&half rise=1
meas tran t_fall when v(pump_req)=$&half fall=1 td=57u
meas tran trip_rise find v(vtap) at=$&t_rise
meas tran trip_fall find v(vtap) at=$&t_fall
let trip_rise_mv = trip_rise*1e3
let trip_fall_mv = trip_fall*1e3
let hyst_mv = trip_rise_mv - trip_fall_mv
print trip_rise_mv trip_fall_mv hyst_mv
.endc

.end
