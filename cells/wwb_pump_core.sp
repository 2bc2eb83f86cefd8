* wwb_pump_core: drawn pump with its switched wells brought out

.subckt wwb_pump_core PH1W PH2W PH1S PH2S VWELL VSS PWA_W PWB_W NWA_W NWB_W PWA_S PWB_S NWA_S NWB_S

* weak half, 0.25 pf per phase, for regulation
* flying capacitors
* 0.25 pf moves the 80 pf ff well by about 4.3 mv per transfer
XC1W A_W PH1W sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
XC2W B_W PH2W sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

* transfer switches
* 1 um settles 0.25 pf well inside the 450 ns phase and adds under 2 ff to the opposite node
XN1W VWELL B_W A_W PWA_W sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2W VWELL A_W B_W PWB_W sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p-well to the lower of node and well
* minimum device, shares the transfer switch's gate so it turns on with it
XN3W A_W B_W PWA_W PWA_W sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The 1 um2 gate accumulates as the node falls below its p-well and drags the well down
* through the switch dead zone, which cuts the n+ forward bias on a fast edge.
XN4W VWELL A_W PWA_W PWA_W sky130_fd_pr__nfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5W B_W A_W PWB_W PWB_W sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN6W VWELL B_W PWB_W PWB_W sky130_fd_pr__nfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamps to VSS
* 5 um holds the sub-nanosecond plate edge to about 0.6 v of overshoot for under 8 ff of gate load
XP1W A_W B_W VSS NWA_W sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP2W B_W A_W VSS NWB_W sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* n-well to the higher of node and VSS
* minimum device, conducts once the node passes its threshold
XP3W NWA_W VSS A_W NWA_W sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The 1 um2 gate accumulates as the node rises past its n-well and drags the well up
* through the switch dead zone, which cuts the p+ forward bias on a fast edge.
XP4W NWA_W A_W VSS NWA_W sky130_fd_pr__pfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5W NWB_W VSS B_W NWB_W sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP6W NWB_W B_W VSS NWB_W sky130_fd_pr__pfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* strong half, 0.6 pf per phase, for boost
* flying capacitors
* 0.6 pf with the weak half gives 0.7 pf per phase at low mim for the ss start-up
XC1S A_S PH1S sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XC2S B_S PH2S sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* transfer switches
* 2.5 um keeps the weak half's settling time on 2.4 times the charge
XN1S VWELL B_S A_S PWA_S sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XN2S VWELL A_S B_S PWB_S sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* p-well to the lower of node and well
* minimum device, shares the transfer switch's gate so it turns on with it
XN3S A_S B_S PWA_S PWA_S sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2 um2 gate couples the larger well down with the node
XN4S VWELL A_S PWA_S PWA_S sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5S B_S A_S PWB_S PWB_S sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN6S VWELL B_S PWB_S PWB_S sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamps to VSS
* 12 um scales the weak clamp to 2.4 times the plate charge
XP1S A_S B_S VSS NWA_S sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP2S B_S A_S VSS NWB_S sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* n-well to the higher of node and VSS
* minimum device, conducts once the node passes its threshold
XP3S NWA_S VSS A_S NWA_S sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2 um2 gate couples the larger well up with the node
XP4S NWA_S A_S VSS NWA_S sky130_fd_pr__pfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5S NWB_S VSS B_S NWB_S sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP6S NWB_S B_S VSS NWB_S sky130_fd_pr__pfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wwb_pump_core
