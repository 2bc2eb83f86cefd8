* wwb_pump: cross-coupled negative charge pump

.subckt wwb_pump PH1W PH2W PH1S PH2S VWELL VSS

* regulation half
XWEAK PH1W PH2W VWELL VSS wwb_pump_weak

* boost half
XSTRONG PH1S PH2S VWELL VSS wwb_pump_strong
.ends wwb_pump

* weak half, 0.25 pf per phase
.subckt wwb_pump_weak PH1 PH2 VWELL VSS

* flying capacitors
* 0.25 pf moves the 80 pf ff well by about 4.3 mv per transfer
XC1 A PH1 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
XC2 B PH2 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

* transfer switches
* 1 um settles 0.25 pf well inside the 450 ns phase and adds under 2 ff to the opposite node
XN1 VWELL B A PWA sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 VWELL A B PWB sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p-well to the lower of node and well
* minimum device, shares the transfer switch's gate so it turns on with it
XN3 A B PWA PWA sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The 1 um2 gate accumulates as the node falls below its p-well and drags the well down
* through the switch dead zone, which cuts the n+ forward bias on a fast edge.
XN4 VWELL A PWA PWA sky130_fd_pr__nfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 B A PWB PWB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN6 VWELL B PWB PWB sky130_fd_pr__nfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p-well junctions to the pump deep n-well
* 3 x 4 um well around one switch group, 7 ff at 1 v
* The kit card's series resistance scales as 1/area and makes the transient junction
* current meaningless at real areas, so the bottom area is folded into the perimeter.
XJ1 PWA VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=26
XJ2 PWB VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=26

* clamps to VSS
* 5 um holds the sub-nanosecond plate edge to about 0.6 v of overshoot for under 8 ff of gate load
XP1 A B VSS NWA sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP2 B A VSS NWB sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* n-well to the higher of node and VSS
* minimum device, conducts once the node passes its threshold
XP3 NWA VSS A NWA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The 1 um2 gate accumulates as the node rises past its n-well and drags the well up
* through the switch dead zone, which cuts the p+ forward bias on a fast edge.
XP4 NWA A VSS NWA sky130_fd_pr__pfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5 NWB VSS B NWB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP6 NWB B VSS NWB sky130_fd_pr__pfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n-well junctions to the substrate
* The combined library has no ps2nw card, so the deep n-well junction stands in with
* its area folded into the perimeter, about 11 ff for a 3 x 8 um well.
XJ3 VSS NWA sky130_fd_pr__model__parasitic__diode_ps2dn area=0.001 perim=14
XJ4 VSS NWB sky130_fd_pr__model__parasitic__diode_ps2dn area=0.001 perim=14
.ends wwb_pump_weak

* strong half, 0.6 pf per phase
.subckt wwb_pump_strong PH1 PH2 VWELL VSS

* flying capacitors
* 0.6 pf with the weak half gives 0.7 pf per phase at low mim for the ss start-up
XC1 A PH1 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XC2 B PH2 sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* transfer switches
* 2.5 um keeps the weak half's settling time on 2.4 times the charge
XN1 VWELL B A PWA sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XN2 VWELL A B PWB sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* p-well to the lower of node and well
* minimum device, shares the transfer switch's gate so it turns on with it
XN3 A B PWA PWA sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2 um2 gate couples the larger well down with the node
XN4 VWELL A PWA PWA sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5 B A PWB PWB sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN6 VWELL B PWB PWB sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p-well junctions to the pump deep n-well
* 4 x 5 um well around one switch group, 11 ff at 1 v, area folded into the perimeter
XJ1 PWA VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=37
XJ2 PWB VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=37

* clamps to VSS
* 12 um scales the weak clamp to 2.4 times the plate charge
XP1 A B VSS NWA sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP2 B A VSS NWB sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* n-well to the higher of node and VSS
* minimum device, conducts once the node passes its threshold
XP3 NWA VSS A NWA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2 um2 gate couples the larger well up with the node
XP4 NWA A VSS NWA sky130_fd_pr__pfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5 NWB VSS B NWB sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP6 NWB B VSS NWB sky130_fd_pr__pfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* n-well junctions to the substrate
* 3 x 15 um well around one clamp group, about 16 ff, area folded into the perimeter
XJ3 VSS NWA sky130_fd_pr__model__parasitic__diode_ps2dn area=0.001 perim=20
XJ4 VSS NWB sky130_fd_pr__model__parasitic__diode_ps2dn area=0.001 perim=20
.ends wwb_pump_strong
