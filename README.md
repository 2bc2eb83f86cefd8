# wetwell-bias

wetwell-bias is SKY130 hard IP that holds the isolated p-well under the NMOS of an 8T SRAM array at a trimmed -0.60 V, from one 1.62 to 1.98 V supply and a 1 MHz clock, on at most 1.0 uA. A cross-coupled negative charge pump in deep n-well pulls charge out of the well. A nanoamp comparator watches a diode-stack divider between a trimmed MOS reference and the well, and lets clock edges through to the pump only while the well is shallower than the target. Depth means -V(VWELL), so the nominal well has a depth of 0.60 V.

```
 TRIM[4:0] --> wwb_ref --VREF--> wwb_sense --VTAP--> wwb_comp --PUMP_REQ--> wwb_clkgate --STEP,BOOST--> wwb_nonov --PH1,PH2--> wwb_pump --> VWELL
 VDD ------->    |  \--IBN----------------------------->^                      ^  CLK, EN                                      (weak + strong)
                 \--REF_OK--------------------------------------------------- -/----------------> wwb_clamp (VWELL to VSS while EN or REF_OK is low)
```

Every analog block is a hand-written SPICE subcircuit on `nfet_01v8`, `pfet_01v8`, `cap_mim_m3_1` and deep n-well. The pump core (`wwb_pump_core`, both halves, their bulk switches and clamps, the pump deep n-well and its ring) is drawn by `layout/wwb_pump.py` and every bench simulates its extracted netlist (wire capacitance). The other blocks are simulated from their schematics with estimated wire loads. The load is the critical row and column of a 16x16 8T array with its periphery, two lump cells for the other 225 cells and the kit's p-well junction as the rest of the well.

![pump core layout](doc/layout_pump.png)

The well lump is a perimeter-only instance of the kit's p-well to deep n-well card, because the card's series resistance breaks the transient at the well's real area. Its saturation current (jsw) is 45% of what the area card (js) gives a 4.52e5 um2 well, 2.9 pA against 6.6 pA at 27 C, so the lump leaks about 0.7 nA less than a real well at 70 C.

## Results

All figures come from the schematic, from the run of `.ci/run` on a clean clone of commit 4ac02bc on this machine, which differs from this version only in the system post's settle rule and in text (`signoff run signoff/wetwell.toml`, every corner that a row names), except where a row says otherwise. Rows that are not met, and parts that are not built, are listed with their figures in `signoff/pending`, which CI prints.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| main_tt: settled depth from power-on at tt | 0.57 to 0.63 V | 0.602 V, met | system |
| main: read errors after power-on | 0 | 0 at all five corners | system |
| settle: to within 5% from VDD at 90% | at most 150 us | 117 us tt, 62 us ff; at ss the well follows a VREF that has not settled by 180 us (pending; the system post read again on the CI run's folders) | system |
| ref_start | at most 50 us | 75 us tt, 54 us ff, beyond 171 us ss (pending) | system |
| supply current in regulation at tt | at most 1.0 uA | 0.43 uA, met | supply |
| ripple with 50 nA added | at most 30 mV | 5.9 mV tt, 4.6 mV ss, 10.2 mV ff | ripple |
| trim span | 0.45 V and 0.75 V | 0.39 to 0.89 V tt, 0.34 to 0.85 V ss, 0.33 to 0.90 V ff | trim |
| trim step | at most 20 mV | 17.4 mV tt, 25.6 mV ss (pending), 19.8 mV ff | trim |
| trim_temp: trimmed at 27 C, 0 to 70 C | at most 25 mV | 8.6 mV tt, 20.7 mV ss, 10.9 mV ff | trimtemp |
| write-read at the -0.45 V and -0.75 V codes | 0 errors | 0 at all five corners, each with the well pre-charged at its code | extremes |
| junction and oxide at the span's ends | 2.8 V, 1.98 V | 8.5 to 21.2 V at a non-physical node of the reference (pending) | extremes |
| EN falling 5 ns after a CLK edge | 1.98 V oxide, 0.3 V forward, 2.8 V junction | 1.76 to 2.20 V, 0.39 to 0.55 V, 2.48 to 2.92 V over the five corners (pending) | en_edge |
| sigma before trim, tt | at most 20 mV | 26.0 mV over 29 of 30 samples, from their post logs; sample 24 gives no value (pending) | mismatch |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | IP and array supply; the array deep n-well is tied to it |
| VSS | ground | 0 V | ground and substrate |
| CLK | input | CMOS | 1 MHz clock |
| EN | input | CMOS | high runs the generator; low stops the pump and clamps the well to VSS |
| TRIM[4:0] | input | CMOS | trim code, 0 shallowest, 31 deepest; code 13 gives -0.60 V at typical |
| VWELL | analog output | 0 to -0.80 V | isolated p-well of the array NMOS |

The subcircuit is `wwb_top VDD VSS CLK EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VWELL` in `cells/wwb_top.sp`.

## Operation

During power-on the clamp holds the well at VSS, first through a ramp diode and then through a power-on clamp whose gate follows VDD while REF_OK is low. REF_OK rises once a timer in the reference has run out after VREF passed its pre-charge level. When REF_OK rises, the sense tap is released from VSS, and once EN is high the clock gate waits about 15 clock cycles before it lets the pump start. Then the clamp releases and BOOST runs both pump halves until the comparator first stops them. While BOOST is high half of each upper sense device leaves the stack, which moves the trip about 55 mV shallow, so the strong half stops short of the target and the weak half (0.25 pF per phase) finishes. In regulation the clock gate decides before each CLK edge, rising and falling, whether that edge may advance the pump by one phase. EN low stops the pump and clamps the well back to VSS.

The VDD ramp must take at least 5 us. A faster ramp couples more current through the array's 200 pF from deep n-well to p-well than the clamp's ramp diode can carry below 0.5 V at ss and 0 C. `make ramps` runs power-on at the 5 us end and at a 1 ms ramp, at tt and ss, on the well lump:

| Ramp | Corner | Highest well voltage during the ramp | REF_OK after VDD at 90% | VREF error when REF_OK rises |
|---|---|---|---|---|
| 5 us | tt | 0.443 V | 34.3 us | 3.7% |
| 5 us | ss | 0.484 V | 19.6 us | 17.0% |
| 1 ms | tt | no figure: ngspice stopped at 154 us, with VDD at 0.28 V, on a time step too small at a trim driver of the bench | | |
| 1 ms | ss | see `signoff/pending` (item ramp-range) | | |

These figures come from the schematic with the pump core extracted (`make ramps` on this machine). The slow end of the range is therefore not shown yet, and the 1 ms figure above is no bound.

## Using it

You need the SKY130 kit under `$PDK_ROOT`, ngspice, KLayout's Python module, Magic and Netgen, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

On a fresh machine:

```
make sim     # the whole circuit at typical: settled depth, settle time, read errors, then the supply current
make test    # what CI runs: the pytest suite, signoff run of signoff/pump.toml and signoff/wetwell.toml, then signoff/pending
make layout  # draws the pump core into build/layout/wwb_pump.gds
make ramps   # power-on at the 5 us and 1 ms ends of the VDD ramp range, tt and ss, outside CI
make crossings  # the block benches and the system bench at the crossings of the ranges, outside CI
```

`make sim` prints the system bench's `depth_v`, `settle_us` and `read_errors` and the supply bench's `idd_ua`.

## Benches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the corners of `signoff/wetwell.limits.toml`, with a Python measurement in `wwb/post.py` where the deck can't measure itself. Times are those of `signoff sim` of one bench at tt on this machine, with no other run sharing the cores; each ngspice run has one thread.

| Bench | What it runs | Time at tt |
|---|---|---|
| system | power-on from VDD = 0 with the array, code 13, then the write-read pattern at 180 us; device scan of every junction and gate oxide | 8.9 min |
| trim | command bench: trip level of every code from operating points, one regulated run for the offset | 1.7 min |
| extremes | command bench: code table and regulated offsets choose the -0.45 V and -0.75 V codes; power-on at the -0.75 V code on the well lump; the array and generator pre-charged at each code, then the write-read pattern; the -0.45 V code stepped to the -0.75 V code on the well lump; device scans of all four runs | 5.7 min, two runs side by side |
| trimtemp | command bench: code search at 27 C, regulated mean at 0, 27 and 70 C | 1.2 min (ss 10 min) |
| en_edge | EN dropped 5 ns after a CLK edge, three cases, device scan | 0.5 min |
| supply | regulation with the array idle, well pre-charged | 4.8 min |
| ripple | regulation with 50 nA added to the well, generator and well lump | 76 s |
| mismatch | level of the first pump stop without BOOST, 30 fixed seeds; each run ends at its first stop | 128 s for the 30 samples side by side on 8 cores |
| leakage | one array column with the well forced to 0 and -0.60 V | 2 s |
| ref_block | reference alone: start-up, every code, 0, 27 and 70 C | 100 s |
| pump_block | pump alone: pump-down, weak step, device scan | 5 s |
| array_block | array alone at forced well levels: pattern and standby current | 35 s |

`.ci/run` on a clean clone of commit 4ac02bc took 24.6 minutes of wall time and 189 CPU-minutes on 8 cores, 24.4 minutes of it in `signoff run`, and ended SIGNOFF OPEN with every failure on the pending list. The system bench's post was changed after that run, so that the well's settle time counts only once VREF has settled; it was run again on that run's folders, and only the settle figure at ss changed, from 141 us to the 171 us lower bound.

The write-read pattern (`wwb/pattern.py`) has six 1 us cycles with 100 ns word-line pulses. It writes the accessed cell to 0 with the row in checkerboard, writes the other 15 column cells to 1, reads 0, writes the accessed cell to 1, writes the other column cells to 0, and reads 1. It then strobes the storage nodes of the 30 other simulated cells. Any wrong read or flipped bit counts as one error.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and `wwb_top`; `wwb_pump_core` is the drawn part of `wwb_pump` |
| layout/ | the klayout.db script that draws the pump core, and the script that renders its picture |
| array/ | the 8T cell, the array load and the generated pattern includes |
| benches/ | the benches and the trim stimulus |
| wwb/ | measurements, the device scan and the include generators |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configurations (`wetwell.toml` for the generator, `pump.toml` for the drawn pump core), the copied lock and the pending list |
| doc/ | design failures, the design review, the mismatch budget (mismatch.rst), the step-limit study (numerics.rst) and the layout picture |
