* wwb_comp: nanoamp two-stage comparator with hysteresis

.subckt wwb_comp VTAP IBN PUMP_REQ VDD VSS

* bias mirror
* four 2/4 units take the 24 nA of IBN, so every copy below is a whole number of 6 nA units
XPB0 IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB1 IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB3 IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, twelve units: 72 nA
XT0 S IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1 S IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 S IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 S IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4 S IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT5 S IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT6 S IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT7 S IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT8 S IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT9 S IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT10 S IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT11 S IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair at 0 V common mode, body at the common source
* 48 um2 each keeps the pair near 1.2 mV sigma at the tap
XP1 X VTAP S S sky130_fd_pr__pfet_01v8 l=6 w=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP2 Y VSS S S sky130_fd_pr__pfet_01v8 l=6 w=8 ad=2.32 as=2.32 pd=16.6 ps=16.6

* sink bias: one unit into one sink unit
XPC NB IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sinks, four units a side: 24 of each side's 36 nA
* The sinks take two thirds of the pair current at low gm/Id, with their gates on a bias node,
* so the small loads that set the gain carry one third and their mismatch reaches the input at that share.
XSX0 X NB VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSX1 X NB VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSX2 X NB VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSX3 X NB VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSY0 Y NB VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSY1 Y NB VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSY2 Y NB VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSY3 Y NB VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first-stage loads
* diode and a 0.4 cross-coupled device give a gain of about 6 without latching
XDX X X VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCX X Y VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XDY Y Y VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCY Y X VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18

* second stage
* copies of the load diode at half length, about 5 nA a side
XN5A M X VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5B OUT2 Y VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/1 mirror folds the X side onto OUT2; its mismatch is divided by the first-stage gain
XP7 M M VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP8 OUT2 M VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hysteresis
* while pumping, about 1.7 nA more into Y holds the decision; five units in series give a little over a quarter of one
XPH1 H1 IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH2 H2 IBN H1 VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH3 H3 IBN H2 VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH4 H4 IBN H3 VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH5 H IBN H4 VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS Y OUT2 H VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* rest at stop without bias
* off-state leakers: X and OUT2 rise when IBN carries no current
XPLX X VDD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPL OUT2 VDD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter
* long channel limits the crowbar current on the slow OUT2 edge
XP9 PUMP_REQ OUT2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN9 PUMP_REQ OUT2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends wwb_comp
