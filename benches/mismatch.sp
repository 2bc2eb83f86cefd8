mismatch: generator at the nominal code, well pre-charged, level of the first pump stop without boost

* supplies
VDD vdd 0 {vdd}

* clock driver on VDD, 1 MHz, 2 ns edges
VCK ck0 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
XCKP clk ck0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCKN clk ck0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* EN high, code 13, the 0.60 V code at typical (TRIM3, TRIM2 and TRIM0 high)
VEN en0 0 0
XENP en en0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENN en en0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
VTH thi 0 0
VTL tlo 0 {vdd}
XTHP th thi vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTHN th thi 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTLP tl tlo vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTLN tl tlo 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* generator and the well lump of the array, without its cells
.include cells/wwb_top.sp
.include cells/wwb_pump.sp
* the logic as it stands in regulation (see benches/wwb_ctrl_held.sp)
.include benches/wwb_ctrl_held.sp
XDUT vdd 0 clk en tl th th tl th vwell ready wwb_top
* READY into a minimum inverter, as a next stage
XRDP ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDN ready_b ready 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 100 pF at 0.60 V depth and 1.80 V, the bottom area folded into the perimeter as in the array
XWELL vwell vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=3.98e5

* well 100 mV shallow of the target, beyond the spread of the samples, so the first decision pumps
.ic v(vwell)=-0.50

* start delay over and BOOST low, as in regulation
* At the slow corner the operating point leaves the start delay counting, so the clamp would
* empty the well at t=0, and it may set the BOOST latch.
.ic v(xdut.xgate.dly)={vdd}
.ic v(xdut.xgate.boosti)=0 v(xdut.xgate.boostb)={vdd}
* STEP's toggle in a definite state (Q high, the rising-edge latch low), the state that the
* operating point gives the other samples: for sample 29 it solved the toggle's latches at
* mid-rail, and the pump never stopped in 100 us (doc/failures.rst).
.ic v(xdut.xgate.q)={vdd} v(xdut.xgate.la)=0

* Steps of at most 50 ns, as in the command benches; the step control still resolves
* each edge. doc/numerics.rst compares 50 ns with shorter limits.
.tran 10n 100u 0 50n
.control
save v(vwell) v(vdd) v(xdut.pump_req) v(xdut.boost)
* the figure is the first stop with BOOST low, so the run ends just after it
stop when time > 1u when v(xdut.pump_req) < 0.05 when v(xdut.boost) < 0.5
save v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(ready)
run
wrdata ctrl.txt v(vdd) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(ready)
wrdata mismatch.txt v(vwell) v(vdd) v(xdut.pump_req) v(xdut.boost)
.endc
.end
