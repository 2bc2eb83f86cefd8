ramp: power-on of the generator on the well lump with the VDD ramp time set by the run

* supplies
* The ramp time comes from the run (`--at ramp=1e-3`), so that both ends of the supported
* range run on the same deck.
VDD vdd 0 pwl(0 0 {ramp} {vdd})

* clock driver on VDD, 1 MHz, 2 ns edges
VCK ck0 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
XCKP clk ck0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCKN clk ck0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* EN high from power-on, code 13
VEN en0 0 0
XENP en en0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENN en en0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
VTH thi 0 0
* The low trim inputs' source ramps with VDD: held at the final VDD above a supply that is
* still ramping, it stopped the 1 ms runs near VDD = 0.3 V on a time step too small.
VTL tlo 0 pwl(0 0 {ramp} {vdd})
XTHP th thi vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTHN th thi 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTLP tl tlo vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTLN tl tlo 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* generator on the well lump
.include cells/wwb_top.sp
.include cells/wwb_pump.sp
.include cells/wwb_ctrl.sp
XDUT vdd 0 clk en tl th th tl th vwell ready wwb_top
* READY into a minimum inverter, as a next stage
XRDP ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDN ready_b ready 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 100 pF at 0.60 V depth and 1.80 V, the bottom area folded into the perimeter as in the array
XWELL vwell vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=3.98e5

* run to 170 us after the ramp, the settled window's end as in the system bench
* The logic's flops at transistor level need ngspice's truncation-error test at trtol=1 (7 by
* default): with the default, steps of a few tenths of a nanosecond at a clock breakpoint
* were accepted in which held latches of the gate netlist flipped with their clock at rest, so
* the dwell counter skipped states (doc/numerics.rst, "The logic's gate netlist").
.option trtol=1
.tran 10n {ramp + 170u} 0 50n
.control
save v(vwell) v(vdd) v(xdut.vref) v(xdut.ref_ok) v(xdut.boost) v(xdut.pump_req) v(xdut.vtap)
run
wrdata ramp.txt v(vwell) v(vdd) v(xdut.vref) v(xdut.ref_ok) v(xdut.boost) v(xdut.pump_req) v(xdut.vtap)
.endc
.end
