scan test deck
VDD vdd 0 1.8
X1 a y vdd 0 pair
.subckt pair A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN Y A W W sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ W VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=20
.ends pair
.end
