* wwb_comp: nanoamp two-stage comparator with hysteresis

.subckt wwb_comp VTAP IBN PUMP_REQ VDD VSS

* bias mirror
* long channel keeps 20 nA in saturation with 0.1 V of headroom
XPB IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail 40 nA, two bias units
XPTA S IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPTB S IBN VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair at 0 V common mode
* body at the common source lowers the threshold, so the tail keeps its headroom at 1.62 V
* 8 um2 each holds the offset near 2 mV sigma at the tap
XP1 X VTAP S S sky130_fd_pr__pfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 Y VSS S S sky130_fd_pr__pfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first-stage loads
* diode plus half-size cross-coupled device: gain of about 2, and a node never collapses below 30 mV of imbalance
XN3 X X VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3C X Y VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN4 Y Y VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4C Y X VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage, pseudo-differential
* copies of the load diode: about 13 nA a side, and little capacitance on X and Y
XN5A M X VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN5B OUT2 Y VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
* unity mirror folds the X side onto OUT2
XP7 M M VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP8 OUT2 M VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hysteresis
* while pumping, about 2 nA more into Y holds the decision until the tap is about 4 mV lower
* six long devices in series give about 1/10 of the bias unit; narrow pfets run stronger, so width stays at 1 um
XPH1 H1 IBN VDD VDD sky130_fd_pr__pfet_01v8 l=8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH2 H2 IBN H1 VDD sky130_fd_pr__pfet_01v8 l=8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH3 H3 IBN H2 VDD sky130_fd_pr__pfet_01v8 l=8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH4 H4 IBN H3 VDD sky130_fd_pr__pfet_01v8 l=8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH5 H5 IBN H4 VDD sky130_fd_pr__pfet_01v8 l=8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH6 H IBN H5 VDD sky130_fd_pr__pfet_01v8 l=8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS Y OUT2 H VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* rest at stop without bias
* off-state leaker: OUT2 rises when IBN carries no current
XPL OUT2 VDD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter
* long channel limits the crowbar current on the slow OUT2 edge
XP9 PUMP_REQ OUT2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN9 PUMP_REQ OUT2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wwb_comp
