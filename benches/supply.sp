supply: generator and array in regulation at the nominal code, well pre-charged

* supplies
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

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

* generator and the idle array
.include cells/wwb_top.sp
.include cells/wwb_pump.sp
.include cells/wwb_ctrl.sp
XDUT vdd 0 clk en tl th th tl th vwell ready wwb_top
* READY into a minimum inverter, as a next stage
XRDP ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDN ready_b ready 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XARR vdd 0 vwell xarr_wwla xarr_wwlr xarr_rwla xarr_foota xarr_preb xarr_wea xarr_da
+ xarr_wer xarr_de xarr_do xarr_rda wwb_array
.include array/pattern_idle.inc

* well 20 mV shallow of the target, so the first decision pumps
.ic v(vwell)=-0.58

* logic released, loaded with code 13, idle and READY high, as in regulation
.param code_bit0=1 code_bit1=0 code_bit2=1 code_bit3=1 code_bit4=0
.include build/ctrl/regulating.inc

* start delay over and BOOST low, as in regulation
* At the slow corner the operating point leaves the start delay counting, so the clamp would
* empty the well at t=0, and it may set the BOOST latch.
.ic v(xdut.xgate.dly)={vdd}
.ic v(xdut.xgate.boosti)=0 v(xdut.xgate.boostb)={vdd}

* Steps of at most 50 ns, as in the command benches; the step control still resolves
* each edge. doc/numerics.rst compares 50 ns with shorter limits.
* The logic's flops at transistor level need ngspice's truncation-error test at trtol=1 (7 by
* default): with the default, steps of a few tenths of a nanosecond at a clock breakpoint
* were accepted in which held latches of the gate netlist flipped with their clock at rest, so
* the dwell counter skipped states (doc/numerics.rst, "The logic's gate netlist").
.option trtol=1
.tran 10n 260u 0 50n
.control
save v(vwell) v(vdd) v(xdut.pump_req) i(vdd)
save v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(ready)
run
wrdata ctrl.txt v(vdd) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(ready)
wrdata supply.txt v(vwell) v(vdd) v(xdut.pump_req) i(vdd)
.endc
.end
