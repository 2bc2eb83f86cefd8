leakage: standby current of one array column against the well level

* supplies, line drivers on their own rail
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VWELL vwell 0 0

* column: 16 cells and their periphery
XC0 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XC1 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XC2 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XC3 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XC4 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XC5 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XC6 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XC7 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XC8 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XC9 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XC10 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XC11 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XC12 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XC13 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XC14 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XC15 wwl wbl wblb rwl rbl foot vdd 0 vwell wwb_cell8t
XP wbl wblb rbl pre we data rd vdd 0 vwell wwb_array_column

* column share of the well junction, area folded into the perimeter as in wwb_array
XWELL vwell vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=2.49e4

* read output load
XLP rdload rd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN rdload rd 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* idle lines from kit inverters: word lines, enable and data low, feet high, precharge on
XDP1 wwl vdrv vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN1 wwl vdrv 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2 rwl vdrv vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN2 rwl vdrv 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP3 foot 0 vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN3 foot 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP4 pre vdrv vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN4 pre vdrv 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP5 we vdrv vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN5 we vdrv 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP6 data vdrv vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN6 data vdrv 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* alternate the stored data down the column
.nodeset v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)=0 v(xc2.qb)={vdd}
.nodeset v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0
.nodeset v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)=0 v(xc8.qb)={vdd}
.nodeset v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.nodeset v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)=0 v(xc14.qb)={vdd}
.nodeset v(xc15.q)={vdd} v(xc15.qb)=0

.save i(vdd)

.control
* well at 0 V
tran 10n 2u
meas tran idd_zero avg i(vdd) from=1u to=2u > /dev/null
let column_na_0v = -idd_zero * 1e9
echo "column_na_0v = $&column_na_0v"
set zero_na = "$&column_na_0v"

* well at -0.60 V
alter vwell dc=-0.60
tran 10n 2u
meas tran idd_deep avg i(vdd) from=1u to=2u > /dev/null
let column_na_060v = -idd_deep * 1e9
echo "column_na_060v = $&column_na_060v"
let ratio = $zero_na / column_na_060v
echo "ratio = $&ratio"
.endc

.end
