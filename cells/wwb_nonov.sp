* wwb_nonov: two-phase non-overlap generator and plate drivers

.subckt wwb_nonov STEP BOOST PH1W PH2W PH1S PH2S VDD VSS

* step inverter
* minimum devices: one gate load, edges a few per microsecond
XP0 STEPB STEP VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN0 STEPB STEP VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* phase 1 set, waits for both phase 2 plates low
X1 STEPB PH2W PH2S N1 VDD VSS wwb_nonov_nor3
* phase 2 set, waits for both phase 1 plates low
X2 STEP PH1W PH1S N2 VDD VSS wwb_nonov_nor3

* dead-time delays
X3 N1 D1 VDD VSS wwb_nonov_delay
X4 N2 D2 VDD VSS wwb_nonov_delay

* weak plate drivers
X5 D1 PH1W VDD VSS wwb_nonov_drive_weak
X6 D2 PH2W VDD VSS wwb_nonov_drive_weak

* strong plates only under boost
X7 D1 BOOST G1S VDD VSS wwb_nonov_nand2
X8 D2 BOOST G2S VDD VSS wwb_nonov_nand2
X9 G1S PH1S VDD VSS wwb_nonov_drive_strong
X10 G2S PH2S VDD VSS wwb_nonov_drive_strong
.ends wwb_nonov

* three-input nor
.subckt wwb_nonov_nor3 A B C Y VDD VSS
* series pull-up widened to match one nfet
XPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPB P2 B P1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPC Y C P2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1
* minimum pull-downs
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wwb_nonov_nor3

* two-input nand
.subckt wwb_nonov_nand2 A B Y VDD VSS
* minimum devices
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA Y A M VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
* stack node capacitor
* The top device's channel charge pulls the floating stack node below VSS when both inputs fall
* together; a 4/1 nfet gate that accumulates as the node dips, twice the clock gate's for
* devices twice as wide, holds the dip.
XCM VSS M VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends wwb_nonov_nand2

* dead-time delay, two long-channel stages so both edges see one rise and one fall
.subckt wwb_nonov_delay A Y VDD VSS
* long channels set about 20 ns per stage at tt
XP1 M A VDD VDD sky130_fd_pr__pfet_01v8 l=6 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 M A VSS VSS sky130_fd_pr__nfet_01v8 l=6 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.1 pf load fixes the stage delay against the gate capacitance spread
XC1 M VSS sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XP2 Y M VDD VDD sky130_fd_pr__pfet_01v8 l=6 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 Y M VSS VSS sky130_fd_pr__nfet_01v8 l=6 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2 Y VSS sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
.ends wwb_nonov_delay

* weak plate driver, 0.25 pf plate
.subckt wwb_nonov_drive_weak A Y VDD VSS
* restores the slow delay edge
XP1 M A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 M A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* plate edge about 5 ns into 0.3 pf
XP2 Y M VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 Y M VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wwb_nonov_drive_weak

* strong plate driver, 0.6 pf plate, inverting
.subckt wwb_nonov_drive_strong A Y VDD VSS
* fan-out of four from the nand
XP1 M1 A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 M1 A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 M2 M1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 M2 M1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* plate edge about 5 ns into 0.7 pf
XP3 Y M2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 Y M2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wwb_nonov_drive_strong
