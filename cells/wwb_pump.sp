* wwb_pump: cross-coupled negative charge pump

.subckt wwb_pump PH1W PH2W PH1S PH2S VWELL VSS

* drawn core
* Magic extracts no well junction, so the junction stand-ins sit here on the core's well
* ports, where LVS of the core does not see them and every simulation still does.
XCORE PH1W PH2W PH1S PH2S VWELL VSS PWA_W PWB_W NWA_W NWB_W PWA_S PWB_S NWA_S NWB_S wwb_pump_core

* weak p-well junctions to the pump deep n-well
* 3 x 4 um well around one switch group, 7 ff at 1 v
* The kit card's series resistance scales as 1/area and makes the transient junction
* current meaningless at real areas, so the bottom area is folded into the perimeter.
XJ1W PWA_W VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=26
XJ2W PWB_W VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=26

* weak n-well junctions to the substrate
* The extraction carries each clamp n-well's capacitance to the substrate (a few fF), so
* the stand-in is a token junction that keeps the diode and adds no capacitance of its own.
* The combined library has no ps2nw card, so the deep n-well junction stands in.
XJ3W VSS NWA_W sky130_fd_pr__model__parasitic__diode_ps2dn area=0.001 perim=0.1
XJ4W VSS NWB_W sky130_fd_pr__model__parasitic__diode_ps2dn area=0.001 perim=0.1

* strong p-well junctions to the pump deep n-well
* 4 x 5 um well around one switch group, 11 ff at 1 v, area folded into the perimeter
XJ1S PWA_S VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=37
XJ2S PWB_S VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=37

* strong n-well junctions to the substrate
* token junctions, as for the weak half
XJ3S VSS NWA_S sky130_fd_pr__model__parasitic__diode_ps2dn area=0.001 perim=0.1
XJ4S VSS NWB_S sky130_fd_pr__model__parasitic__diode_ps2dn area=0.001 perim=0.1
.ends wwb_pump
