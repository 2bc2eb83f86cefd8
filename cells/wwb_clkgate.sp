* wwb_clkgate: per-edge pump clock gate and boost latch

.subckt wwb_clkgate CLK EN REF_OK PUMP_REQ STEP BOOST RUN VDD VSS

* clock buffer
X1 CLK CLKB VDD VSS wwb_clkgate_inv
X2 CLKB CLKI VDD VSS wwb_clkgate_inv

* enable
X3 EN REF_OK ENOKB VDD VSS wwb_clkgate_nand2
X4 ENOKB ENOK VDD VSS wwb_clkgate_inv

* start delay
* REF_OK rises before VREF has settled, so the pump waits about 15 clock cycles after it.
* Each low clock phase shares a 17 fF charge from VDD into 0.33 pF, so the count is set by
* the capacitor ratio, and the delay node is emptied while EN or REF_OK is low.
XDP CS CLKB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
X24 CS DLY CLKB CLKI VDD VSS wwb_clkgate_tg
* 2 um square MIM, 9 fF, with about 8 fF of switch diffusion
XCS CS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* 12.7 um square MIM, 0.33 pF
XCB DLY VSS sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
* reset of both plates, minimum devices
XDR1 CS ENOKB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDR2 DLY ENOKB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long channels limit the crowbar current while the delay node climbs through the threshold
XDI1 WAITB DLY VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDI2 WAITB DLY VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
X25 WAITB WAITED VDD VSS wwb_clkgate_inv
X26 ENOK WAITED RUNB VDD VSS wwb_clkgate_nand2
X27 RUNB RUN VDD VSS wwb_clkgate_inv

* decision
X5 RUN PUMP_REQ GOB VDD VSS wwb_clkgate_nand2
X6 GOB GO VDD VSS wwb_clkgate_inv

* next state, toggled when GO
X7 QB D GO GOB VDD VSS wwb_clkgate_tg
X8 Q D GOB GO VDD VSS wwb_clkgate_tg

* rising-edge latch, transparent while CLK is low
X9 D LA CLKB CLKI VDD VSS wwb_clkgate_latch
* falling-edge latch, transparent while CLK is high
X10 D LB CLKI CLKB VDD VSS wwb_clkgate_latch

* edge select: the closed latch drives the output
X11 LA QN CLKI CLKB VDD VSS wwb_clkgate_tg
X12 LB QN CLKB CLKI VDD VSS wwb_clkgate_tg
X13 QN Q VDD VSS wwb_clkgate_inv
X14 Q QB VDD VSS wwb_clkgate_inv
X15 QB STEP VDD VSS wwb_clkgate_inv

* arm once the comparator asks for charge after the start delay
X16 GOB ARMEDB ARMED VDD VSS wwb_clkgate_nand2
X17 RUN ARMED ARMEDB VDD VSS wwb_clkgate_nand2

* boost from enable until the first stop after the start delay
X18 PUMP_REQ PRB VDD VSS wwb_clkgate_inv
X19 RUN ARMED PRB CLRB VDD VSS wwb_clkgate_nand3
X20 RUN BOOSTB BOOSTI VDD VSS wwb_clkgate_nand2
X21 CLRB BOOSTI BOOSTB VDD VSS wwb_clkgate_nand2
X22 BOOSTI BOOSTN VDD VSS wwb_clkgate_inv
X23 BOOSTN BOOST VDD VSS wwb_clkgate_inv
.ends wwb_clkgate

* inverter
.subckt wwb_clkgate_inv A Y VDD VSS
* minimum devices: the clock path sets the gate's supply current
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wwb_clkgate_inv

* two-input nand
.subckt wwb_clkgate_nand2 A B Y VDD VSS
* minimum devices
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA Y A M VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* stack node capacitor
* When both inputs fall together, the top device's channel charge pulls the floating stack node
* 0.38 V below VSS at ss (0.44 V in the system bench), forward-biasing its junction. A 2/1 nfet
* gate on the node accumulates as the node dips, adds 17 fF and holds the dip near 0.11 V; a
* pfet gate to VDD would put VDD plus the dip on its oxide.
XCM VSS M VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wwb_clkgate_nand2

* three-input nand
.subckt wwb_clkgate_nand3 A B C Y VDD VSS
* minimum devices
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* stack node capacitors, as in the two-input nand
XCM1 VSS M1 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCM2 VSS M2 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wwb_clkgate_nand3

* transmission gate, on while ON is high and ONB low
.subckt wwb_clkgate_tg A Y ON ONB VDD VSS
* minimum devices
XN A ON Y VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP A ONB Y VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wwb_clkgate_tg

* latch with inverted output, transparent while OPEN is high
.subckt wwb_clkgate_latch D QB OPEN OPENB VDD VSS
X1 D S OPEN OPENB VDD VSS wwb_clkgate_tg
X2 S QB VDD VSS wwb_clkgate_inv
X3 QB F VDD VSS wwb_clkgate_inv
X4 F S OPENB OPEN VDD VSS wwb_clkgate_tg
.ends wwb_clkgate_latch
