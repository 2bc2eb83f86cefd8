code_step: the logic's gate netlist steps the applied code from 13 to 15 in regulation, 50 nA added

* supplies
VDD vdd 0 {vdd}

* clock driver on VDD, 1 MHz, 2 ns edges
VCK ck0 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
XCKP clk ck0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCKN clk ck0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* EN high; TRIM at code 13 (TRIM3, TRIM2 and TRIM0 high), then TRIM1 rises at 20.25 us, a
* quarter cycle after a rising edge of CLK (the inverter's output rises at whole microseconds),
* for code 15, two LSB deeper
VEN en0 0 0
XENP en en0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENN en en0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
VTH thi 0 0
VTL tlo 0 {vdd}
VT1 t1i 0 pwl(0 {vdd} 20.25u {vdd} 20.252u 0)
XTHP th thi vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTHN th thi 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTLP tl tlo vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTLN tl tlo 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1P t1 t1i vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1N t1 t1i 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* generator, with the logic's routed gate netlist, and the well lump of the array
.include cells/wwb_top.sp
.include cells/wwb_pump.sp
.include cells/wwb_ctrl.sp
XDUT vdd 0 clk en tl th th t1 th vwell ready wwb_top
* READY into a minimum inverter, as a next stage
XRDP ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDN ready_b ready 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 100 pF at 0.60 V depth and 1.80 V, the bottom area folded into the perimeter as in the array
XWELL vwell vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=3.98e5

* 50 nA added, as in the ripple bench: READY counts only a pump stop at the final code after
* the dwell, and without a load the well relaxes through its 9 mV of hysteresis in about
* 0.6 ms at tt, longer than this run
ILOAD vwell 0 -50n

* well 20 mV shallow of code 13's level, so the first decision pumps
.ic v(vwell)=-0.58

* logic released, loaded with code 13, idle and READY high, as in regulation
.param code_bit0=1 code_bit1=0 code_bit2=1 code_bit3=1 code_bit4=0
.include build/ctrl/regulating.inc

* start delay over and BOOST low, as in regulation
.ic v(xdut.xgate.dly)={vdd}
.ic v(xdut.xgate.boosti)=0 v(xdut.xgate.boostb)={vdd}

* Steps of at most 50 ns, as in the other regulated benches. 20 us of regulation at code 13,
* two dwells of 16 cycles, and time for the weak half to pump the well two LSB deeper.
* The logic's flops at transistor level need ngspice's truncation-error test at trtol=1 (7 by
* default): with the default, steps of a few tenths of a nanosecond at a clock breakpoint
* were accepted in which held latches of the gate netlist flipped with their clock at rest, so
* the dwell counter skipped states (doc/numerics.rst, "The logic's gate netlist").
.option trtol=1
.tran 10n 110u 0 50n
.control
save v(vwell) v(vdd) v(xdut.pump_req) v(xdut.boost) v(t1)
save v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(ready)
run
wrdata ctrl.txt v(vdd) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(ready)
wrdata code_step.txt v(vwell) v(vdd) v(xdut.pump_req) v(xdut.boost) v(t1)
.endc
.end
