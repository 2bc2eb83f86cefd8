* wwb_cell8t: 8T SRAM cell with driven read foot

.subckt wwb_cell8t WWL WBL WBLB RWL RBL FOOT VDD VSS VWELL

* pull-ups
* long and narrow: an access device overpowers them at sf with the well at -0.75 V, 3 pA off at ff
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs
* twice the access width: a half-selected low node rises under 40 mV
XPD1 Q QB VSS VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD2 QB Q VSS VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* write access
* minimum devices: a write flips the cell within 1 ns of the word line
XAX1 WBL WWL Q VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAX2 WBLB WWL QB VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read stack, Q high discharges RBL
* minimum devices: the read bitline is a few fF and the read lasts 100 ns
XRD MID Q FOOT VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA RBL RWL MID VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wwb_cell8t
