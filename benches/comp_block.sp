comp_block: wwb_comp alone, trip levels, hysteresis, delay and supply current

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
save v(vtap) v(pump_req) v(vdd) i(vdd)

foreach case 1 2 3
  if $case = 1
    echo "bias 24 nA"
    set mv = "_mv"
    set us = "_us"
    set na = "_na"
  end
  if $case = 2
    echo "bias at half, 12 nA"
    alterparam ibias=12n
    reset
    set mv = "_half_mv"
    set us = "_half_us"
    set na = "_half_na"
  end
  if $case = 3
    echo "bias at twice, 48 nA"
    alterparam ibias=48n
    reset
    set mv = "_twice_mv"
    set us = "_twice_us"
    set na = "_twice_na"
  end

  * trip levels on the 1 mV/us ramps
  alter @vtap[pwl] = [ 0 -25m 5u -25m 55u 25m 60u 25m 110u -25m 115u -25m ]
  echo "ramp up and down through 0 V at 1 mV/us"
  tran 10n 115u 0 50n
  meas tran vdd_v find v(vdd) at=1u
  let half = vdd_v/2
  meas tran t_rise when v(pump_req)=$&half rise=1
  meas tran t_fall when v(pump_req)=$&half fall=1 td=57u
  meas tran trip_rise find v(vtap) at=$&t_rise
  meas tran trip_fall find v(vtap) at=$&t_fall
  meas tran i_stop avg i(vdd) from=2u to=5u
  meas tran i_pump avg i(vdd) from=56u to=59u
  let trip_rise_mv = trip_rise*1e3
  let trip_fall_mv = trip_fall*1e3
  let hyst_mv = trip_rise_mv - trip_fall_mv
  let idd_na = -i_stop*1e9
  if -i_pump*1e9 > idd_na
    let idd_na = -i_pump*1e9
  end
  echo "trip_rise$mv = $&trip_rise_mv"
  echo "trip_fall$mv = $&trip_fall_mv"
  echo "hyst$mv = $&hyst_mv"
  echo "idd$na = $&idd_na"
  set half_s = "$&half"

  * static trip levels on 0.2 mV/us ramps over 12 mV around each, entered from 25 mV away
  let a = trip_rise - 6m
  let b = trip_rise + 6m
  let c = trip_fall + 6m
  let d = trip_fall - 6m
  alter @vtap[pwl] = [ 0 -25m 5u -25m 6u $&a 10u $&a 70u $&b 71u 25m 75u 25m 76u $&c 80u $&c 140u $&d ]
  echo "ramps at 0.2 mV/us"
  tran 10n 140u 0 50n
  meas tran t_rise_slow when v(pump_req)=$half_s rise=1 td=10u
  meas tran t_fall_slow when v(pump_req)=$half_s fall=1 td=80u
  meas tran trip_rise_slow find v(vtap) at=$&t_rise_slow
  meas tran trip_fall_slow find v(vtap) at=$&t_fall_slow
  let trip_rise_static_mv = trip_rise_slow*1e3
  let trip_fall_static_mv = trip_fall_slow*1e3
  echo "trip_rise_static$mv = $&trip_rise_static_mv"
  echo "trip_fall_static$mv = $&trip_fall_static_mv"

  * 4 mV steps from 2 mV short of each static trip to 2 mV past it
  let a = trip_rise_slow - 2m
  let b = trip_rise_slow + 2m
  let c = trip_fall_slow + 2m
  let d = trip_fall_slow - 2m
  alter @vtap[pwl] = [ 0 -25m 5u -25m 6u $&a 15u $&a 15.01u $&b 25u $&b 26u 25m 30u 25m 31u $&c 40u $&c 40.01u $&d 50u $&d ]
  echo "steps to 2 mV of overdrive"
  tran 10n 50u 0 20n
  meas tran t_up when v(pump_req)=$half_s rise=1 td=15u
  meas tran t_down when v(pump_req)=$half_s fall=1 td=40u
  let delay_rise_us = (t_up - 15.005e-6)*1e6
  let delay_fall_us = (t_down - 40.005e-6)*1e6
  let delay_us = delay_rise_us
  if delay_fall_us > delay_us
    let delay_us = delay_fall_us
  end
  echo "delay_rise$us = $&delay_rise_us"
  echo "delay_fall$us = $&delay_fall_us"
  echo "delay$us = $&delay_us"
end

* no bias current, tap on the pump side: the output must rest at stop
echo "no bias, tap at +25 mV"
alterparam ibias=0
reset
alter @vtap[pwl] = [ 0 25m 20u 25m ]
tran 10n 20u 0 50n
meas tran rest_v find v(pump_req) at=20u
print rest_v
.endc

.end
