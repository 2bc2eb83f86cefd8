* pump_block: wwb_pump pump-down, weak step and stress

.param boost=1
.param well0=0

* supply
VDD vdd 0 {vdd}

* phase stimuli, 50 ns dead time, both plates low in the gap
VS1W s1w 0 pulse(0 {vdd} 100n 2n 2n 448n 1u)
VS2W s2w 0 pulse(0 {vdd} 600n 2n 2n 448n 1u)
VS1S s1s 0 pulse(0 {vdd*boost} 100n 2n 2n 448n 1u)
VS2S s2s 0 pulse(0 {vdd*boost} 600n 2n 2n 448n 1u)

* plate drivers
XD1 s1w ph1w vdd 0 drive_weak
XD2 s2w ph2w vdd 0 drive_weak
XD3 s1s ph1s vdd 0 drive_strong
XD4 s2s ph2s vdd 0 drive_strong

* device under test
.include cells/wwb_pump.sp
XDUT ph1w ph2w ph1s ph2s vwell 0 wwb_pump

* well lump, about 100 pf at a depth of 0.60 v
* Fold the 4.35e5 um2 bottom area into the perimeter, because the kit card's series
* resistance scales as 1/area and leaves no usable transient current at that area.
XWELL vwell vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=3.85e5
* array and lump leakage
ILEAK vwell 0 20n

.ic v(vwell)={well0}

* weak plate driver
.subckt drive_weak A Y VDD VSS
XP1 M A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 M A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 Y M VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 Y M VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drive_weak

* strong plate driver
.subckt drive_strong A Y VDD VSS
XP1 M A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 M A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP2 Y M VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 Y M VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drive_strong

.control
set noaskquit

foreach run 1 2
  if $run = 1
    * pump-down with both halves, stopped once past the target depth
    echo "running pump-down, both halves"
    stop when v(vwell) < -0.58
    tran 1n 150u 0 10n
    let mid = 0.5 * vecmax(v(ph1w))
    meas tran edge when v(ph1w)=$&mid rise=1
    meas tran reach when v(vwell)=-0.57 fall=1
    let pumpdown_us = (reach - edge) * 1e6
    print pumpdown_us
  else
    * weak half alone from a depth of 0.60 v
    echo "running weak steps from a depth of 0.60 v"
    delete all
    alterparam boost=0
    alterparam well0=-0.6
    reset
    tran 1n 7u 0 10n

    * sample the well before each falling plate and after its transfer
    let total = 0
    let count = 0
    let t = 2.54u
    while count < 8
      meas tran before find v(vwell) at=$&t
      let tafter = t + 0.2u
      meas tran after find v(vwell) at=$&tafter
      let total = total + before - after
      let count = count + 1
      let t = t + 0.5u
    end
    let weak_step_mv = total / count * 1e3
    print weak_step_mv
  end

  * device scan of this run
.include build/scan/pump_block.inc
end

.endc

.end
