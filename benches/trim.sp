trim: falling trip level of every code through reference, sense stack and comparator

* supply ramps from 0 in 10 us
VDD vdd 0 pwl(0 0 10u {vdd})

* code and well stimulus, a 20 us window per code from 150 us
.include benches/trim_stim.inc

* code drivers
XB0P t0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB0N t0 tb0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB1P t1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB1N t1 tb1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2P t2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2N t2 tb2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB3P t3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB3N t3 tb3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB4P t4 tb4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB4N t4 tb4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference, sense stack and comparator; BOOST low and RUN high as in regulation
VBST bst0 0 {vdd}
XBSP boost bst0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBSN boost bst0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
VRUN run0 0 0
XRUP run run0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRUN run run0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XREF vdd 0 t4 t3 t2 t1 t0 vref ibn ref_ok wwb_ref
XSENSE vref vtap vwell boost run vdd 0 wwb_sense
XCOMP vtap ibn req vdd 0 wwb_comp

* comparator load: one clock-gate input
XLP reqb req vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN reqb req 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

.tran 100n 790u
.control
save v(vwell) v(vdd) v(req) v(vref)
run
wrdata trim.txt v(vwell) v(vdd) v(req) v(vref)
.endc
.end
