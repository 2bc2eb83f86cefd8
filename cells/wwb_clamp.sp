* wwb_clamp: well clamp and its cascoded negative level shifter

.subckt wwb_clamp RUN REF_OK VWELL VDD VSS

* clamp request
* RUN comes from the clock gate: EN and REF_OK high and the start delay over, so the well
* is released only when the pump may start
* minimum inverter, static input
XPI CLAMP RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNI CLAMP RUN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode biases
* one pfet diode over two nfet diodes, below 1 nA: MIDN sits near VDD/2 and at most 1.18 V, MIDP near 0.45 V
XBP1 MIDN MIDN VDD VDD sky130_fd_pr__pfet_01v8 l=8 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBN1 MIDN MIDN MIDP VSS sky130_fd_pr__nfet_01v8 l=8 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBN2 MIDP MIDP VSS VSS sky130_fd_pr__nfet_01v8 l=8 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate side: high while clamping
* input device, off while the generator runs
XP1G AG RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
* pfet cascode at MIDP stays on with 1.2 V of drive at 1.62 V, and stops BG's low level from reaching AG
XC1G BG MIDP AG VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
* nfet cascode at MIDN passes the well level up to BG and limits GATE to MIDN less a threshold
XC2G BG MIDN GATE VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
* cross-coupled pull-down to the well, weaker than the cascoded pull-up so that the pair flips
XN1G GATE HOLD VWELL VWELL sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold side: high while the generator runs
XP1H AH CLAMP VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XC1H BH MIDP AH VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XC2H BH MIDN HOLD VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1H HOLD GATE VWELL VWELL sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* well clamp
* about 1 uA at 0.6 V of gate drive empties 100 pF in tens of us; at zero VGS it leaks pA
XMC VSS GATE VWELL VWELL sky130_fd_pr__nfet_01v8 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-on clamp
* full VDD on its gate only while REF_OK is low, when the well is at or above VSS
XPP PP REF_OK VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
* cascode at VSS keeps REF_OK's VDD off a gate that sits at the well
XPC GP VSS PP VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
* wide: released with the hold side, whose high level is only a few hundred mV at 1.62 V
XNP GP HOLD VWELL VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sinks the 40 uA that a 10 us VDD ramp couples through the well junction
XMP VSS GP VWELL VWELL sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramp diode
* ten 20 um fingers: the 32 uA that a 10 us ramp couples through the array's 200 pF at ss and 0 C
* stop the well at 0.46 V, where 20 um let it reach 0.54 V; off at zero VGS once the well is
* below VSS, 64 pA at ff, 70 C and a depth of 0.75 V
XMD VSS VWELL VWELL VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=200 ad=32 as=32 pd=230 ps=230

* p-well at VWELL in the pump deep n-well, 24 by 14 um
* bottom area folded into the perimeter: the kit card's series resistance goes as 1/area and breaks the transient
XJW VWELL VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=412
.ends wwb_clamp
