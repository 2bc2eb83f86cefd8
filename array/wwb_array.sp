* wwb_array: critical row and column of the 16x16 8T array

.subckt wwb_array VDD VSS VWELL WWLA WWLR RWLA FOOTA PREB WEA DA WER DE DO RDA

* accessed row drivers
XDWA WWLA WWL0 VDD VSS VWELL wwb_array_driver
XDRA RWLA RWL0 VDD VSS VWELL wwb_array_driver
XDFA FOOTA FOOT0 VDD VSS VWELL wwb_array_driver

* other row drivers
* WWLR raises the 15 other write word lines together, so that one cycle writes
* the opposite data into the whole critical column. Their read lines stay idle.
XDW1 WWLR WWL1 VDD VSS VWELL wwb_array_driver
XDW2 WWLR WWL2 VDD VSS VWELL wwb_array_driver
XDW3 WWLR WWL3 VDD VSS VWELL wwb_array_driver
XDW4 WWLR WWL4 VDD VSS VWELL wwb_array_driver
XDW5 WWLR WWL5 VDD VSS VWELL wwb_array_driver
XDW6 WWLR WWL6 VDD VSS VWELL wwb_array_driver
XDW7 WWLR WWL7 VDD VSS VWELL wwb_array_driver
XDW8 WWLR WWL8 VDD VSS VWELL wwb_array_driver
XDW9 WWLR WWL9 VDD VSS VWELL wwb_array_driver
XDW10 WWLR WWL10 VDD VSS VWELL wwb_array_driver
XDW11 WWLR WWL11 VDD VSS VWELL wwb_array_driver
XDW12 WWLR WWL12 VDD VSS VWELL wwb_array_driver
XDW13 WWLR WWL13 VDD VSS VWELL wwb_array_driver
XDW14 WWLR WWL14 VDD VSS VWELL wwb_array_driver
XDW15 WWLR WWL15 VDD VSS VWELL wwb_array_driver
XDR1 VSS RWL1 VDD VSS VWELL wwb_array_driver
XDR2 VSS RWL2 VDD VSS VWELL wwb_array_driver
XDR3 VSS RWL3 VDD VSS VWELL wwb_array_driver
XDR4 VSS RWL4 VDD VSS VWELL wwb_array_driver
XDR5 VSS RWL5 VDD VSS VWELL wwb_array_driver
XDR6 VSS RWL6 VDD VSS VWELL wwb_array_driver
XDR7 VSS RWL7 VDD VSS VWELL wwb_array_driver
XDR8 VSS RWL8 VDD VSS VWELL wwb_array_driver
XDR9 VSS RWL9 VDD VSS VWELL wwb_array_driver
XDR10 VSS RWL10 VDD VSS VWELL wwb_array_driver
XDR11 VSS RWL11 VDD VSS VWELL wwb_array_driver
XDR12 VSS RWL12 VDD VSS VWELL wwb_array_driver
XDR13 VSS RWL13 VDD VSS VWELL wwb_array_driver
XDR14 VSS RWL14 VDD VSS VWELL wwb_array_driver
XDR15 VSS RWL15 VDD VSS VWELL wwb_array_driver
XDF1 VDD FOOT1 VDD VSS VWELL wwb_array_driver
XDF2 VDD FOOT2 VDD VSS VWELL wwb_array_driver
XDF3 VDD FOOT3 VDD VSS VWELL wwb_array_driver
XDF4 VDD FOOT4 VDD VSS VWELL wwb_array_driver
XDF5 VDD FOOT5 VDD VSS VWELL wwb_array_driver
XDF6 VDD FOOT6 VDD VSS VWELL wwb_array_driver
XDF7 VDD FOOT7 VDD VSS VWELL wwb_array_driver
XDF8 VDD FOOT8 VDD VSS VWELL wwb_array_driver
XDF9 VDD FOOT9 VDD VSS VWELL wwb_array_driver
XDF10 VDD FOOT10 VDD VSS VWELL wwb_array_driver
XDF11 VDD FOOT11 VDD VSS VWELL wwb_array_driver
XDF12 VDD FOOT12 VDD VSS VWELL wwb_array_driver
XDF13 VDD FOOT13 VDD VSS VWELL wwb_array_driver
XDF14 VDD FOOT14 VDD VSS VWELL wwb_array_driver
XDF15 VDD FOOT15 VDD VSS VWELL wwb_array_driver

* precharge line, 48 gates
XDP PREB PRE VDD VSS VWELL wwb_array_driver

* accessed column periphery
XP0 WBL0 WBLB0 RBL0 PRE WEA DA RDA VDD VSS VWELL wwb_array_column

* other column periphery, even and odd data
XP1 WBL1 WBLB1 RBL1 PRE WER DO RD1 VDD VSS VWELL wwb_array_column
XP2 WBL2 WBLB2 RBL2 PRE WER DE RD2 VDD VSS VWELL wwb_array_column
XP3 WBL3 WBLB3 RBL3 PRE WER DO RD3 VDD VSS VWELL wwb_array_column
XP4 WBL4 WBLB4 RBL4 PRE WER DE RD4 VDD VSS VWELL wwb_array_column
XP5 WBL5 WBLB5 RBL5 PRE WER DO RD5 VDD VSS VWELL wwb_array_column
XP6 WBL6 WBLB6 RBL6 PRE WER DE RD6 VDD VSS VWELL wwb_array_column
XP7 WBL7 WBLB7 RBL7 PRE WER DO RD7 VDD VSS VWELL wwb_array_column
XP8 WBL8 WBLB8 RBL8 PRE WER DE RD8 VDD VSS VWELL wwb_array_column
XP9 WBL9 WBLB9 RBL9 PRE WER DO RD9 VDD VSS VWELL wwb_array_column
XP10 WBL10 WBLB10 RBL10 PRE WER DE RD10 VDD VSS VWELL wwb_array_column
XP11 WBL11 WBLB11 RBL11 PRE WER DO RD11 VDD VSS VWELL wwb_array_column
XP12 WBL12 WBLB12 RBL12 PRE WER DE RD12 VDD VSS VWELL wwb_array_column
XP13 WBL13 WBLB13 RBL13 PRE WER DO RD13 VDD VSS VWELL wwb_array_column
XP14 WBL14 WBLB14 RBL14 PRE WER DE RD14 VDD VSS VWELL wwb_array_column
XP15 WBL15 WBLB15 RBL15 PRE WER DO RD15 VDD VSS VWELL wwb_array_column

* accessed cell
XA WWL0 WBL0 WBLB0 RWL0 RBL0 FOOT0 VDD VSS VWELL wwb_cell8t

* critical row, half-selected
XR1 WWL0 WBL1 WBLB1 RWL0 RBL1 FOOT0 VDD VSS VWELL wwb_cell8t
XR2 WWL0 WBL2 WBLB2 RWL0 RBL2 FOOT0 VDD VSS VWELL wwb_cell8t
XR3 WWL0 WBL3 WBLB3 RWL0 RBL3 FOOT0 VDD VSS VWELL wwb_cell8t
XR4 WWL0 WBL4 WBLB4 RWL0 RBL4 FOOT0 VDD VSS VWELL wwb_cell8t
XR5 WWL0 WBL5 WBLB5 RWL0 RBL5 FOOT0 VDD VSS VWELL wwb_cell8t
XR6 WWL0 WBL6 WBLB6 RWL0 RBL6 FOOT0 VDD VSS VWELL wwb_cell8t
XR7 WWL0 WBL7 WBLB7 RWL0 RBL7 FOOT0 VDD VSS VWELL wwb_cell8t
XR8 WWL0 WBL8 WBLB8 RWL0 RBL8 FOOT0 VDD VSS VWELL wwb_cell8t
XR9 WWL0 WBL9 WBLB9 RWL0 RBL9 FOOT0 VDD VSS VWELL wwb_cell8t
XR10 WWL0 WBL10 WBLB10 RWL0 RBL10 FOOT0 VDD VSS VWELL wwb_cell8t
XR11 WWL0 WBL11 WBLB11 RWL0 RBL11 FOOT0 VDD VSS VWELL wwb_cell8t
XR12 WWL0 WBL12 WBLB12 RWL0 RBL12 FOOT0 VDD VSS VWELL wwb_cell8t
XR13 WWL0 WBL13 WBLB13 RWL0 RBL13 FOOT0 VDD VSS VWELL wwb_cell8t
XR14 WWL0 WBL14 WBLB14 RWL0 RBL14 FOOT0 VDD VSS VWELL wwb_cell8t
XR15 WWL0 WBL15 WBLB15 RWL0 RBL15 FOOT0 VDD VSS VWELL wwb_cell8t

* critical column, unaccessed
XC1 WWL1 WBL0 WBLB0 RWL1 RBL0 FOOT1 VDD VSS VWELL wwb_cell8t
XC2 WWL2 WBL0 WBLB0 RWL2 RBL0 FOOT2 VDD VSS VWELL wwb_cell8t
XC3 WWL3 WBL0 WBLB0 RWL3 RBL0 FOOT3 VDD VSS VWELL wwb_cell8t
XC4 WWL4 WBL0 WBLB0 RWL4 RBL0 FOOT4 VDD VSS VWELL wwb_cell8t
XC5 WWL5 WBL0 WBLB0 RWL5 RBL0 FOOT5 VDD VSS VWELL wwb_cell8t
XC6 WWL6 WBL0 WBLB0 RWL6 RBL0 FOOT6 VDD VSS VWELL wwb_cell8t
XC7 WWL7 WBL0 WBLB0 RWL7 RBL0 FOOT7 VDD VSS VWELL wwb_cell8t
XC8 WWL8 WBL0 WBLB0 RWL8 RBL0 FOOT8 VDD VSS VWELL wwb_cell8t
XC9 WWL9 WBL0 WBLB0 RWL9 RBL0 FOOT9 VDD VSS VWELL wwb_cell8t
XC10 WWL10 WBL0 WBLB0 RWL10 RBL0 FOOT10 VDD VSS VWELL wwb_cell8t
XC11 WWL11 WBL0 WBLB0 RWL11 RBL0 FOOT11 VDD VSS VWELL wwb_cell8t
XC12 WWL12 WBL0 WBLB0 RWL12 RBL0 FOOT12 VDD VSS VWELL wwb_cell8t
XC13 WWL13 WBL0 WBLB0 RWL13 RBL0 FOOT13 VDD VSS VWELL wwb_cell8t
XC14 WWL14 WBL0 WBLB0 RWL14 RBL0 FOOT14 VDD VSS VWELL wwb_cell8t
XC15 WWL15 WBL0 WBLB0 RWL15 RBL0 FOOT15 VDD VSS VWELL wwb_cell8t

* other 225 cells in standby, data 0 and data 1
* lines held idle at the rails as their drivers and precharge hold them
* Their leakage hardly depends on the data, since foot and read bitline both sit at VDD.
XL0 VSS VDD VDD VSS VDD VDD VDD VSS VWELL wwb_array_lump cells=113
XL1 VSS VDD VDD VSS VDD VDD VDD VSS VWELL wwb_array_lump cells=112

* rest of the well
* 100 pF at 0.60 V depth and 1.80 V, as a 4.52e5 um2 well would give.
* The bottom area is folded into the perimeter, because the kit card's series
* resistance scales as 1/area and at that area its round-off puts tens of mA on VWELL.
* The perimeter card's saturation current (jsw) is then 45% of what the area card (js)
* gives a 4.52e5 um2 well, 2.9 pA against 6.6 pA at 27 C, so the lump leaks about 0.7 nA
* less than a real well at 70 C.
XWELL VWELL VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=3.98e5
.ends wwb_array

* line driver, two stages
.subckt wwb_array_driver IN OUT VDD VSS VWELL
* long pull-ups: idle leakage at ff stays near 3 pA
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 MID IN VSS VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output stage: 16 gates or 16 read feet per line
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 OUT MID VSS VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wwb_array_driver

* column periphery: precharge, write driver, read inverter
.subckt wwb_array_column WBL WBLB RBL PRE WE D RD VDD VSS VWELL

* precharge
* long devices: restore a bitline in tens of ns, low leakage while off
XPW WBL PRE VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPWB WBLB PRE VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR RBL PRE VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable and data inverters
* minimum gate load on the shared inputs
XPE WEB WE VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNE WEB WE VSS VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD DB D VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND DB D VSS VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write driver, tristate on each bitline
* wide devices: write 16 cells at once with the well at -0.75 V at sf
XWP1 WP1 WEB VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWP2 WBL DB WP1 VDD sky130_fd_pr__pfet_01v8 l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWN2 WBL DB WN1 VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWN1 WN1 WE VSS VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWPB1 WPB1 WEB VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWPB2 WBLB D WPB1 VDD sky130_fd_pr__pfet_01v8 l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWNB2 WBLB D WNB1 VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWNB1 WNB1 WE VSS VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* read inverter
* long pull-up: off with RBL high in standby, 3 pA at ff
XPI RD RBL VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI RD RBL VSS VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wwb_array_column

* lumped cells in standby
* m on the kit devices carries the cell count, sizes as in wwb_cell8t
.subckt wwb_array_lump WWL WBL WBLB RWL RBL FOOT VDD VSS VWELL cells=1
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={cells}
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={cells}
XPD1 Q QB VSS VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={cells}
XPD2 QB Q VSS VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={cells}
XAX1 WBL WWL Q VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={cells}
XAX2 WBLB WWL QB VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={cells}
XRD MID Q FOOT VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={cells}
XRA RBL RWL MID VWELL sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={cells}
.ends wwb_array_lump
