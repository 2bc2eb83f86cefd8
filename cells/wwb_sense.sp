* wwb_sense: diode-stack divider between VREF and the well

.subckt wwb_sense VREF VTAP VWELL BOOST REF_OK VDD VSS

* boost select
* minimum inverter, static input
XPI BOOSTB BOOST VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNI BOOSTB BOOST VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tap reset
* Until REF_OK rises the tap is held at VSS. At power-on the VDD ramp and the well's lift
* couple a few hundred mV into the tap, which the stack's nanoamp currents remove only slowly.
* The reset ends with REF_OK, not with the pump's start, so that during the clock gate's start
* delay the stack lifts the tap from VSS, the trip point, toward its level with the well at VSS.
* A tap released at VSS as the pump starts was pushed past the trip by the first transfer and
* ended BOOST at once.
XPR RSTN REF_OK VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR RSTN REF_OK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long channel: off at zero VGS with pA of leakage, strong enough to empty the tap in ns
XTR VTAP RSTN VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* upper device, VREF to N1, own p-well at N1 in a deep n-well at VDD
* six 1.5/1 units: about 3 nA at 0.30 V, 9 um2 a unit against a 6 mV tap error budget
XU11 VREF VREF N1 N1 sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU12 VREF VREF N1 N1 sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU13 VREF VREF N1 N1 sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* three units leave the stack while BOOST is high: twice the VGS slope moves the trip about 55 mV shallow
XU14 G1 G1 N1 N1 sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU15 G1 G1 N1 N1 sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU16 G1 G1 N1 N1 sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* switch and discharge for the boost units; small, nA through them
XS1 VREF BOOSTB G1 N1 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1 G1 BOOST N1 N1 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* upper device, N1 to VTAP, own p-well at VTAP in a deep n-well at VDD
* same units as above
XU21 N1 N1 VTAP VTAP sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU22 N1 N1 VTAP VTAP sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU23 N1 N1 VTAP VTAP sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU24 G2 G2 VTAP VTAP sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU25 G2 G2 VTAP VTAP sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU26 G2 G2 VTAP VTAP sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* switch and discharge for the boost units
XS2 N1 BOOSTB G2 VTAP sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2 G2 BOOST VTAP VTAP sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* lower device, VTAP to N2, own p-well at N2 in a deep n-well at VSS
* identical to the upper devices: the tap sits at 0 V when the depth equals VREF
XL11 VTAP VTAP N2 N2 sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL12 VTAP VTAP N2 N2 sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL13 VTAP VTAP N2 N2 sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL14 VTAP VTAP N2 N2 sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL15 VTAP VTAP N2 N2 sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL16 VTAP VTAP N2 N2 sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* lower device, N2 to VWELL, own p-well at VWELL in the same deep n-well
XL21 N2 N2 VWELL VWELL sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL22 N2 N2 VWELL VWELL sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL23 N2 N2 VWELL VWELL sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL24 N2 N2 VWELL VWELL sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL25 N2 N2 VWELL VWELL sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL26 N2 N2 VWELL VWELL sky130_fd_pr__nfet_01v8 l=1 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* divider capacitors
* 0.1 pF over the tap and 0.255 pF under it: the extra 155 fF stands for the comparator's input
* pair (its gate capacitance at tt in the comparator bench's operating point), so the tap follows
* fast well steps at half, as the stack does; small, so a pump-down couples little into VREF,
* whose source runs on nanoamps
XCU VREF VTAP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCD VTAP VWELL sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* p-well junctions, 14 by 8 um wells
* the kit card's series resistance goes as 1/area and breaks the transient, so the bottom area is folded into the perimeter
XJU1 N1 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=156
XJU2 VTAP VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=156
XJL1 N2 VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=156
XJL2 VWELL VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=156
* deep n-well to substrate, 32 by 12 um each
XJDU VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=0.001 perim=472
XJDL VSS VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=0.001 perim=472
.ends wwb_sense
