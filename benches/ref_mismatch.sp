reference under mismatch: VREF at code 13 with its loads

* supply and trim drivers: each source holds the inverse of its bit and feeds a kit inverter
Vsupply vdd 0 {vdd}
Vdrive vdrv 0 {vdd}
Vtrim0 trim_in0 0 0
Xdrive0_p trim0 trim_in0 vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrive0_n trim0 trim_in0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vtrim1 trim_in1 0 {vdd}
Xdrive1_p trim1 trim_in1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrive1_n trim1 trim_in1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vtrim2 trim_in2 0 0
Xdrive2_p trim2 trim_in2 vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrive2_n trim2 trim_in2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vtrim3 trim_in3 0 0
Xdrive3_p trim3 trim_in3 vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrive3_n trim3 trim_in3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vtrim4 trim_in4 0 {vdd}
Xdrive4_p trim4 trim_in4 vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrive4_n trim4 trim_in4 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xref vdd 0 trim4 trim3 trim2 trim1 trim0 vref ibn ref_ok wwb_ref

* sense stack seen from VREF: two diode-connected devices of six 1.5/1 fingers, bodies at their sources
* The upper p-well gets no pw2dn junction here. The kit diode's series resistance (9e-10 ohm
* over the area in um2) breaks the solver's current balance at nanoampere nodes.
Vsense_meter vref sense_top 0
Xsense_upper0 sense_top sense_top sense_mid sense_mid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_upper1 sense_top sense_top sense_mid sense_mid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_upper2 sense_top sense_top sense_mid sense_mid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_upper3 sense_top sense_top sense_mid sense_mid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_upper4 sense_top sense_top sense_mid sense_mid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_upper5 sense_top sense_top sense_mid sense_mid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_lower0 sense_mid sense_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_lower1 sense_mid sense_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_lower2 sense_mid sense_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_lower3 sense_mid sense_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_lower4 sense_mid sense_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsense_lower5 sense_mid sense_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* sense divider capacitor: 0.2 pF MIM
Xsense_cap vref 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* comparator bias load: diode-connected pfet at VDD
Vibn vdd ibn_src 0
Xcomp_diode ibn ibn ibn_src ibn_src sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
* A failed operating point would fall back to a transient one, so the run checks the ready flag too.
op
let vref_v = v(vref)
let ref_ok_v = v(ref_ok)
echo "vref_v = $&vref_v"
echo "ref_ok_v = $&ref_ok_v"
.endc

.end
