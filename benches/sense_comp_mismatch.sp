sense_comp_mismatch: sense stack and comparator with VREF held, well depth at the pump stop

.param ibias=24n

* supplies
* The bias feed and the clock gate run from their own supply.
VDD vdd 0 {vdd}
VAUX vaux 0 {vdd}

* VREF held at 0.60 V
* 100 kOhm and 0.2 pF stand for the reference's output.
VREF vref_src 0 0.60
RREF vref_src vref 100k
XCREF vref 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* well ramped from a depth of 0.50 V to 0.70 V at 2 mV/us
VWELL well_src 0 pwl(0 -0.50 5u -0.50 105u -0.70)
RWELL well_src vwell 10k
XCWELL vwell 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* bias sink as the reference builds it: one 1/8 nfet diode and two output units
IFEED vaux bias_gate {ibias/2}
XBD bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBO0 ibn bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBO1 ibn bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* devices under test, BOOST low and RUN high
XSENSE vref vtap vwell 0 vdd vdd 0 wwb_sense
XCOMP vtap ibn pump_req vdd 0 wwb_comp

* next stage: the clock gate held disabled with CLK low, and the wires
XGATE 0 0 0 pump_req step boost run vaux 0 wwb_clkgate
CWVREF vref 0 4f
CWVTAP vtap 0 2f
CWIBN ibn 0 5f
CWREQ pump_req 0 5f

.control
set noaskquit
save v(vwell) v(vtap) v(pump_req) v(vdd)

* well deepening through the trip: the comparator stops the pump
echo "well ramp from 0.50 V to 0.70 V deep at 2 mV/us"
tran 10n 105u 0 50n
meas tran vdd_v find v(vdd) at=1u
let half = vdd_v/2
meas tran t_stop when v(pump_req)=$&half fall=1 td=5u
meas tran well_stop find v(vwell) at=$&t_stop
meas tran tap_stop find v(vtap) at=$&t_stop
let depth_stop_mv = -well_stop*1e3
let tap_stop_mv = tap_stop*1e3
print depth_stop_mv tap_stop_mv
.endc

.end
