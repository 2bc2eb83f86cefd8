en_edge: EN dropped 5 ns after a CLK edge with the pump running, device scan of the generator

.param ten=2.006u
.param deep=0
.param well0=-0.58
.param boost0=0

* supplies
VDD vdd 0 {vdd}

* clock driver on VDD, 1 MHz, 2 ns edges: CLK rises at n+0.001 us and falls at n+0.501 us
VCK ck0 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
XCKP clk ck0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCKN clk ck0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* EN driver: a 2 ns edge centred on ten
VEN en0 0 pwl(0 0 {ten-1n} 0 {ten+1n} {vdd})
XENP en en0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENN en en0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trim drivers: code 14 (01110) or, with deep=1, code 31
VTH thi 0 0
VTD tdi 0 {vdd*(1-deep)}
XTHP th thi vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTHN th thi 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTDP td tdi vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTDN td tdi 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* generator and the well lump of the array, without its cells
.include cells/wwb_top.sp
.include cells/wwb_pump.sp
.include cells/wwb_ctrl.sp
XDUT vdd 0 clk en td th th th td vwell ready wwb_top
* READY into a minimum inverter, as a next stage
XRDP ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDN ready_b ready 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 100 pF at 0.60 V depth and 1.80 V, the bottom area folded into the perimeter as in the array
XWELL vwell vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=3.98e5

* well pre-charged inside the pump's range, so the comparator asks for charge
.ic v(vwell)={well0}

* logic released, loaded with the bench's code, idle and READY high, as in regulation
.param code_bit0={deep} code_bit1=1 code_bit2=1 code_bit3=1 code_bit4={deep}
.include build/ctrl/regulating.inc

* start delay over and the boost latch set or cleared, so the operating point chooses neither
.ic v(xdut.xgate.dly)={vdd}
.ic v(xdut.xgate.boosti)={vdd*boost0} v(xdut.xgate.boostb)={vdd*(1-boost0)}

* Integrate with gear: trapezoidal steps ring on the sub-femtofarad stack nodes of the
* logic and leave non-physical volts on them, which the device scan would report.
* The logic's flops at transistor level need ngspice's truncation-error test at trtol=1 (7 by
* default): with the default, steps of a few tenths of a nanosecond at a clock breakpoint
* were accepted in which held latches of the gate netlist flipped with their clock at rest, so
* the dwell counter skipped states (doc/numerics.rst, "The logic's gate netlist").
.option trtol=1
.option method=gear

.control
set noaskquit

foreach case 1 2 3
  if $case = 1
    echo "case 1: code 14, well at -0.58 V, EN falls 5 ns after a rising CLK edge"
  end
  if $case = 2
    echo "case 2: code 14, well at -0.58 V, EN falls 5 ns after a falling CLK edge"
    alterparam ten=1.506u
    reset
  end
  if $case = 3
    echo "case 3: code 31, well at -0.76 V, BOOST high, EN falls 5 ns after the first rising CLK edge"
    alterparam ten=1.006u
    alterparam deep=1
    alterparam boost0=1
    alterparam well0=-0.76
    reset
  end

  * save the scanned nodes again, because reset drops every save
.include build/scan/en_edge.save.inc
  save v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(ready)
  tran 1n 10u 0 10n

  * applied code and READY at the start
  let code_start = 0
  let weight = 16
  foreach bit xdut.code4 xdut.code3 xdut.code2 xdut.code1 xdut.code0
    let code_start = code_start + weight * (v($bit)[0] gt 0.5 * v(vdd)[0])
    let weight = weight / 2
  end
  let ready_start = v(ready)[0] gt 0.5 * v(vdd)[0]
  echo "code_start_$case = $&code_start"
  echo "ready_start_$case = $&ready_start"

  * EN edge against the CLK edge before it
  let half = 0.5 * vecmax(v(vdd))
  meas tran en_fall when v(en)=$&half fall=1 > /dev/null
  meas tran clk_edge when v(clk)=$&half cross=last to=en_fall > /dev/null
  meas tran request_v find v(xdut.pump_req) at=clk_edge > /dev/null
  meas tran boost_v find v(xdut.boost) at=clk_edge > /dev/null
  meas tran well_en_v find v(vwell) at=en_fall > /dev/null
  let en_delay_ns = (en_fall - clk_edge) * 1e9
  echo "en_delay_ns_$case = $&en_delay_ns"
  echo "request_v_$case = $&request_v"
  echo "boost_v_$case = $&boost_v"
  echo "well_en_v_$case = $&well_en_v"

  * well release and its peak after EN falls
  meas tran back when v(vwell)=-0.05 rise=1 from=en_fall > /dev/null
  let release_us = (back - en_fall) * 1e6
  let after = time ge en_fall
  let well_peak_v = vecmax(v(vwell) * after - 10 * (1 - after))
  echo "release_us_$case = $&release_us"
  echo "well_peak_v_$case = $&well_peak_v"

  * plate pulses ending after EN falls, a plate high from the start counted from time 0
  let shortest = 1
  let rises = 0
  let count = length(time)
  foreach plate xdut.ph1w xdut.ph2w xdut.ph1s xdut.ph2s
    let high = v($plate) gt half
    let rise_at = 0
    let k = 1
    while k < count
      if high[k] > high[k - 1]
        let rise_at = time[k]
        if time[k] > en_fall
          let rises = rises + 1
        end
      end
      if high[k] < high[k - 1]
        if time[k] > en_fall
          if time[k] - rise_at < shortest
            let shortest = time[k] - rise_at
          end
        end
      end
      let k = k + 1
    end
  end
  let plate_min_ns = shortest * 1e9
  echo "plate_min_ns_$case = $&plate_min_ns"
  echo "plate_rises_$case = $&rises"

  * device scan of this case
.include build/scan/en_edge.inc
end

rusage time
rusage totaltime
.endc

.end
