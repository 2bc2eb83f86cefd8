system: power-on of the generator with the array at the nominal code, then the write-read pattern

* supplies
* VDD ramps from 0 in 10 us; the array stimulus drivers have a rail of their own that ramps with it
VDD vdd 0 pwl(0 0 10u {vdd})
VDRV vdrv 0 pwl(0 0 10u {vdd})

* clock driver on VDD, 1 MHz, 2 ns edges
VCK ck0 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
XCKP clk ck0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCKN clk ck0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* EN high from power-on, code 13, the 0.60 V code at typical (TRIM3, TRIM2 and TRIM0 high)
VEN en0 0 0
XENP en en0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENN en en0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
VTH thi 0 0
VTL tlo 0 {vdd}
XTHP th thi vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTHN th thi 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTLP tl tlo vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTLN tl tlo 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* generator and its load
.include cells/wwb_top.sp
.include cells/wwb_pump.sp
* the logic as it stands in regulation (see benches/wwb_ctrl_held.sp): CODE is TRIM from the
* start and READY is high; the gate netlist of the logic runs in the supply and EN edge
* benches
.include benches/wwb_ctrl_held.sp
XDUT vdd 0 clk en tl th th tl th vwell ready wwb_top
* READY into a minimum inverter, as a next stage
XRDP ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDN ready_b ready 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XARR vdd 0 vwell xarr_wwla xarr_wwlr xarr_rwla xarr_foota xarr_preb xarr_wea xarr_da
+ xarr_wer xarr_de xarr_do xarr_rda wwb_array

* write-read pattern from 180 us
.include array/pattern_t180.inc

* Steps of at most 50 ns, as in the command benches; the step control still resolves
* each edge. doc/numerics.rst compares 50 ns with shorter limits.
.tran 10n 188u 0 50n
.control
* only the nodes that the measures and the scan read
.include build/scan/system.save.inc
run
wrdata system.txt v(vwell) v(vdd) v(xdut.vref) v(xdut.ref_ok) v(xdut.boost) v(xdut.pump_req) v(xdut.vtap)
.include array/pattern_t180_check.inc
.include build/scan/system.inc
.endc
.end
