# wetwell-bias

wetwell-bias is SKY130 hard IP that holds the isolated p-well under the NMOS of an 8T SRAM array at a trimmed -0.60 V, from one 1.62 to 1.98 V supply and a 1 MHz clock, on at most 1.0 uA. A cross-coupled negative charge pump in deep n-well pulls charge out of the well. A nanoamp comparator watches a diode-stack divider between a trimmed MOS reference and the well, and lets clock edges through to the pump only while the well is shallower than the target. Depth means -V(VWELL), so the nominal well has a depth of 0.60 V. If you use the IP, read the [datasheet](doc/datasheet.rst) first.

```
 TRIM[4:0] --> wwb_ref --VREF--> wwb_sense --VTAP--> wwb_comp --PUMP_REQ--> wwb_clkgate --STEP,BOOST--> wwb_nonov --PH1,PH2--> wwb_pump --> VWELL
 VDD ------->    |  \--IBN----------------------------->^                      ^  CLK, EN                                      (weak + strong)
                 \--REF_OK--------------------------------------------------- -/----------------> wwb_clamp (VWELL to VSS while EN or REF_OK is low)
```

Every analog block is a hand-written SPICE subcircuit on `nfet_01v8`, `pfet_01v8`, `cap_mim_m3_1` and deep n-well. The pump core (`wwb_pump_core`, both halves, their bulk switches and clamps, the pump deep n-well and its ring) is drawn by `layout/wwb_pump.py` and every bench simulates its extracted netlist (wire capacitance). The other blocks are simulated from their schematics with estimated wire loads. The control logic (`rtl/wwb_ctrl.sv`) is part of `wwb_top`. The supply, EN edge and code_step benches simulate it as the flow's routed gate netlist on the kit's standard cells (`cells/wwb_ctrl.sp`, written by `wwb/gates.py`), each cell extracted by signoff from the kit's own layout with wire capacitance. The system, ripple, extremes, trim, trimtemp, mismatch and model benches take a stand-in of the logic as it stands in regulation (`benches/wwb_ctrl_held.sp`: CODE equal to TRIM, DEEPEN low, READY high), because the logic's 1852 kit devices make a bench about three times slower, nearly twice that with the tighter truncation-error test (`.option trtol=1`) that its flops need at transistor level, and the system bench at tt did not finish in 30 minutes with them even before that test (item control-logic in `signoff/pending`). It holds the applied code that drives the reference, steps it one LSB every 16 cycles toward a new TRIM, and raises READY. The load is the critical row and column of a 16x16 8T array with its periphery, two lump cells for the other 225 cells and the kit's p-well junction as the rest of the well.

![pump core layout](doc/layout_pump.png)

The well lump is a perimeter-only instance of the kit's p-well to deep n-well card, because the card's series resistance breaks the transient at the well's real area. Its saturation current (jsw) is 45% of what the area card (js) gives a 4.52e5 um2 well, 2.9 pA against 6.6 pA at 27 C, so the lump leaks about 0.7 nA less than a real well at 70 C.

## Results

The figures come from the run of `.ci/run` on a clean clone of commit 68abc8d on this machine, with an empty HOME (`signoff run` of every configuration, at every corner that a row names; 48.5 minutes, SIGNOFF PASS for the pump core and SIGNOFF OPEN for the generator, 34 of 61 spec items passed). In that run the supply, EN edge and code_step benches simulate the control logic's routed gate netlist and the other whole-circuit benches a stand-in (see Control logic). The pump core is extracted (wire capacitance) in every bench; the other blocks and the array are schematics, so a figure marked "schematic, pump extracted" comes from that mix. Rows that are not met, and parts that are not built, are listed with their figures in `signoff/pending`, which CI prints. A later run of `.ci/run` on a clean clone of 8869d1b with an empty HOME, whose supply, EN edge and code_step benches set `.option trtol=1` for the logic's flops (see Control logic), took 84.6 minutes and ended SIGNOFF PASS for the pump core and SIGNOFF OPEN for the generator, with 35 of 61 spec items passed and every failure on the pending list; in it code_step_dwell was met (16 cycles) and the supply current was 0.403 uA. The bench times below come from that run; the other figures of the table were not compared with it row by row and stay those of 68abc8d. The [datasheet](doc/datasheet.rst) was generated from the clean-clone run at f6e9fc1, before the control logic, and is not yet generated again.

| Row | Limit | Figure | Source | Bench |
|---|---|---|---|---|
| main_tt: settled depth from power-on at tt | 0.57 to 0.63 V | 0.573 V, met | schematic, pump extracted | system |
| main: read errors after power-on | 0 | 0 at all five corners | schematic, pump extracted | system |
| settle: to within 5% from VDD at 90% | at most 150 us | 108 us ff; 167.9 us tt and beyond 171 us at ss (pending) | schematic, pump extracted | system |
| floor | at most 0.80 V | 0.60 V tt, 0.62 V ff, 0.13 V ss | schematic, pump extracted | system |
| ref_start | at most 50 us | 64.6 us tt, 107.5 us ss, 86.6 us ff (pending) | schematic, pump extracted | system |
| supply current in regulation at tt | at most 1.0 uA | 0.398 uA with the logic's gate netlist (0.403 uA with trtol=1 in the run at 8869d1b), met (0.299 uA before the logic) | schematic, pump extracted | supply |
| ripple with 50 nA added | at most 30 mV | 14.9 mV tt, 12.8 mV ss, 13.5 mV ff, met | schematic, pump extracted | ripple |
| trim span | 0.45 V and 0.75 V | 0.41 to 0.89 V tt, 0.37 to 0.94 V ff; ss gives no value (pending) | schematic, pump extracted | trim |
| trim step | at most 20 mV | 17.2 mV tt, 20.5 mV ss, 20.5 mV ff (pending) | schematic, pump extracted | trim |
| trim_temp: trimmed at 27 C, 0 to 70 C | at most 25 mV | 5.0 mV tt, 11.6 mV ss, 14.1 mV ff, met | schematic, pump extracted | trimtemp |
| write-read at the -0.45 V and -0.75 V codes | 0 errors | 0 at all five corners, the well within 1.7% of each code's regulated level when the pattern starts | schematic, pump extracted | extremes |
| junction and oxide at the span's ends | 2.8 V, 1.98 V | up to 4.43 V and 3.89 V at ff, at floating stack nodes of the non-overlap generator and the array cells (pending) | schematic, pump extracted | extremes |
| sigma before trim, tt | at most 20 mV | 10.74 mV over 29 of the 30 samples, taken at the first pump stop after BOOST (the regulated mean is pending); sample 29 gives no stop within its 100 us run (pending) | schematic, pump extracted | mismatch |
| model_agreement: model against transistors, 50 nA added | at most 15 mV | 1.66 mV tt, 4.18 mV ss, 2.19 mV ff, met | model against schematic, pump extracted | model |
| leakage_cut (stretch) | at least 3 | 1.87 at ff | schematic | leakage |
| pump core DRC, LVS and its row | clean, match, 1.98 V | clean (KLayout and Magic), match, 1.46 V | extracted | pump.toml |

Block figures, also from that run: the comparator's offset is 1.83 mV sigma at the tap (comp_mismatch) and the sense stack and comparator together give 5.0 mV at the well (sense_comp_mismatch), both schematic; the reference alone gives 9.86 mV of VREF sigma (ref_mismatch) and draws 94 nA at tt (ref_block), schematic. `doc/mismatch.rst` adds these up.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | IP and array supply; the array deep n-well is tied to it |
| VSS | ground | 0 V | ground and substrate |
| CLK | input | CMOS | 1 MHz clock |
| EN | input | CMOS | high runs the generator; low stops the pump and clamps the well to VSS; at ss, EN high again after EN low does not restart the generator (pending, item clamp-flip-ss) |
| TRIM[4:0] | input | CMOS | trim code, 0 shallowest, 31 deepest; code 13 gives -0.60 V at typical |
| VWELL | analog output | 0 to -0.80 V | isolated p-well of the array NMOS |
| READY | output | CMOS | high once the comparator has stopped the pump with BOOST low at the applied code; low while the code steps |

The subcircuit is `wwb_top VDD VSS CLK EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VWELL READY` in `cells/wwb_top.sp`.

## Operation

During power-on the clamp holds the well at VSS, first through a ramp diode and then through a power-on clamp whose gate follows VDD while REF_OK is low. REF_OK rises once a timer in the reference has run out after VREF passed its pre-charge level. When REF_OK rises, the sense tap is released from VSS, and once EN is high the clock gate waits about 15 clock cycles before it lets the pump start. Then the clamp releases and BOOST runs both pump halves until the comparator first stops them. While BOOST is high half of each upper sense device leaves the stack, which moves the trip about 55 mV shallow, so the strong half stops short of the target and the weak half (0.25 pF per phase) finishes. In regulation the clock gate decides before each CLK edge, rising and falling, whether that edge may advance the pump by one phase. EN low stops the pump and clamps the well back to VSS.

The VDD ramp must take at least 5 us. A faster ramp couples more current through the array's 200 pF from deep n-well to p-well than the clamp's ramp diode can carry below 0.5 V at ss and 0 C. `make ramps` runs power-on at the 5 us end and at a 1 ms ramp, at tt and ss, on the well lump:

| Ramp | Corner | Highest well voltage during the ramp | REF_OK after VDD at 90% | VREF error when REF_OK rises | Depth in the settled window, settle time |
|---|---|---|---|---|---|
| 5 us | tt | 0.443 V | 34.4 us | 3.6% | 0.591 V, 141 us |
| 5 us | ss | 0.246 V | 19.6 us | 15.8% | 0.115 V, beyond 170 us |
| 1 ms | tt | 0.295 V | 38.2 us before | 4.9% | 0.608 V, 132 us |
| 1 ms | ss | 0.039 V | 35.3 us before | 44.0% | 0.142 V, beyond 170 us |

These figures come from the schematic with the pump core extracted, in the four runs that `make ramps` makes (`signoff sim benches/ramps.toml ramp --corner C --at ramp=R`), made on this machine on the tree of 9cf9889 and again by `make ramps` on a fresh clone of 3934acf with an empty HOME, which took 13.0 minutes and gave the same figures. On the 1 ms ramp REF_OK rises before VDD reaches 90%, and at ss it rises with VREF 44% short of its level, because the REF_OK timer runs out while the reference's replica loop still relaxes at 0 C (row ref_block_ready). At ss the well is not regulated by the end of either run, for the cause that holds the settle row open (item tap-reset).

`make crossings` runs each block's shortest bench and the system bench at four crossings of the ranges (ss at 0 C and 1.98 V, ff at 70 C and 1.62 V, ss with high and ff with low passives). On a fresh clone of 3934acf with an empty HOME it took 10.9 minutes, schematic with the pump core extracted. Its misses, beyond those at the five corners, stand in the pending item crossings. The new ones are these:

* at ff_hot_low, ref_block_step_min is 0.39 mV, because codes 29 to 31 crowd together where the DAC runs out of headroom (they lie beyond the -0.75 V end of the span);
* at ss_cold_high, ref_block_shallow is 0.456 V;
* ref_block_drift is 27.5 mV at ff_hot_low and 14.6 mV at ss_cold_high;
* at ss_cold_high, en_edge_junction is 2.86 V.

## Using it

You need the SKY130 kit under `$PDK_ROOT`, ngspice, KLayout's Python module, Magic and Netgen, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

On a fresh machine:

```
make sim     # the whole circuit at typical: settled depth, settle time, read errors, then the supply current
make test    # what CI runs: the pytest suite, signoff run of signoff/pump.toml and signoff/wetwell.toml, then signoff/pending
make layout  # draws the pump core into build/layout/wwb_pump.gds
make ctrl-netlist  # the routed netlist of make flow converted into cells/wwb_ctrl.sp, which signoff compares with its own conversion
make ramps   # power-on at the 5 us and 1 ms ends of the VDD ramp range, tt and ss, outside CI
make crossings  # the block benches and the system bench at the crossings of the ranges, outside CI
make model  # builds the real-number model under Verilator into build/model/wwb_model
make logic  # the control logic's bench around the model (Verilator) and its reset test (Icarus), in build/logic
make records  # the model's long records into doc/records, outside CI
make flow   # the control logic through the stock OpenROAD flow into build/flow, with the routed netlist build/flow/wwb_ctrl.v
make flow-picture  # the routed control logic's picture, doc/layout_ctrl.png, from the last make flow
make datasheet  # the datasheet's tables and plots from build/signoff, doc/records and build/ramps (RUNS="DIR ..." for other run folders)
python3 -m wwb.trimcalc tests/cases/trimcalc_linear.csv --target -0.60  # the trim code nearest a well voltage
```

`make sim` draws the pump core, writes the scan includes and the logic's start state, and runs the system and supply benches at tt side by side, each in its own `signoff sim` call, with a line as each starts and ends. It prints the system bench's `depth_v`, `settle_us` and `read_errors` and the supply bench's `idd_ua`, and a line for each row at tt. On a fresh clone of 5d4c7f2 with an empty HOME it took 9.9 minutes and printed a depth of 0.573 V, 146 us, 0 errors and 0.299 uA, schematic with the pump extracted. The supply bench now simulates the logic's gate netlist with `.option trtol=1`: in the clean-clone run of `.ci/run` at 8869d1b its one run at tt took 69.2 minutes, and alone in `signoff sim` beside three other runs it did not finish within 60 minutes, so `make sim` takes at least about 70 minutes, against the 15 minutes it should take; it has not been timed again on a fresh clone (item ci-time). Three rows at tt are missed (ref_start, system_junction and system_oxide, all on the pending list), so `signoff sim` and with it `make sim` end with a non-zero status.

## Model

`model/wwb_model.sv` is a real-number model of the generator in SystemVerilog, built and run by Verilator. It steps the well in time: leakage and any added load lift it through the well's capacitance, and each CLK edge that the clock gate lets through moves the charge of one weak transfer, plus one strong transfer while BOOST is high. The comparator stops the pump at the trip depth of the applied code (shallower by the BOOST offset while BOOST is high) and restarts it the hysteresis below, each after its own delay, and BOOST ends at the first stop. Every parameter comes from a block run at the corner: the code table (VREF and the trip depth of each code), the BOOST offset and hysteresis, the comparator's stop and restart delays, the charge of a weak and of a strong transfer and the well's capacitance and leakage at seven depths, each in a parameter file line that names its run. At other temperatures the parameters are interpolated between the runs at 0, 27 and 70 C, the leakage on a log scale.

The command bench `model` (`wwb/model.py`, with `wwb/extract.py`) makes every parameter at the corner that signoff gives, runs the model and a transistor-level regulated run at the code whose trip lies nearest 0.60 V, both with 50 nA added to the well from 20 mV shallow of the trip, and prints `error_mv`, the difference of their mean depths over whole limit cycles, for the model_agreement row. It also prints `error_unloaded_mv` where the unloaded limit cycle closes within 1 ms. In `signoff sim signoff/wetwell.toml model --corner C` on this machine, one corner at a time on the tree of 056b33c, whose model and benches are those of this version, the errors were 1.50 mV at tt (7.3 minutes), 4.42 mV at ss (3.5 minutes) and 2.19 mV at ff (3.5 minutes), model against schematic with the pump core extracted. Without the added load they were 0.42 mV at tt and 3.57 mV at ff. At ss and 0 C the unloaded cycle takes longer than the run, so no unloaded error is printed there.

`make records` writes the model's long records into `doc/records/` from parameters at 0, 27 and 70 C (`benches/records.toml`, one corner at a time): the trimmed error from 0 to 70 C in 5 C steps at tt, ss and ff (`trimtemp_model.csv`), the 10 ms ripple records with and without 50 nA (`ripple_model.csv`), the unloaded limit cycle at ss and 0 C (`limit_cycle_model.csv`) and, for the mismatch samples, the first stop, the regulated mean and the trimmed error at 0, 27 and 70 C (`mismatch_model.csv`). Each file's first line gives the command and what it holds, and every figure in them comes from the model. On a fresh clone of f6e9fc1 with an empty HOME, `make records` took 58.7 minutes beside the CI run, 36 of them in the mismatch record, and wrote records equal to the committed ones byte for byte (the mismatch record's header line has since gained a note that its errors are sizes). It ends with a non-zero status, because mismatch sample 6 gives no row, and the record names that sample. In these records the trimmed error stays within 10.5 mV at tt and ff from 0 to 70 C, and within 15.8 mV at ss from 0 to 25 C. The parameters at ss and 70 C are missing, because in the pump table's run the clock gate passes no edge there (item clkgate-ss-hot), so the ss record ends at 25 C. The unloaded limit cycle at ss and 0 C has a period of 18.1 ms and 10.1 mV of ripple on the well lump. Over 29 of the 30 mismatch samples the regulated mean lies 4.4 to 6.9 mV shallower than the first pump stop with BOOST low, and its sigma is 11.7 mV against 11.5 mV for the first stop. Sample 6 gives no row, because its comparator shows no hysteresis at 70 C (item comp-hysteresis-hot). Trimmed at 27 C, the samples stay within 13.6 mV of -0.60 V at 0, 27 and 70 C.

The trim calculator (`wwb/trimcalc.py`) chooses a code from a table that you measure at 27 C. The table is a CSV file with the header `code,depth_v` and one row for each code 0 to 31, each with its regulated depth in volts (positive), and lines that start with `#` are comments. Give the target as a well voltage within the specified span of -0.45 to -0.75 V. The calculator prints:

| Line | Meaning |
|---|---|
| `code = N` | the chosen code, always the first line |
| `TRIM[4:0]` | the code as bits, most significant first |
| `level` | the code's tabulated well voltage and depth |
| `error` | tabulated level minus target, in mV, negative when the code is deeper |
| `step shallower`, `step deeper` | the table's steps to the neighbouring codes |

The code whose level lies nearest the target is chosen, and a target exactly halfway between two levels gets the shallower code. The calculator exits with status 2 and a one-line message on stderr for a target outside the span, a target more than half a step beyond code 0 or code 31 of the table, and a garbled table (a missing, repeated or unknown code, a depth that is not a finite positive number, depths that do not rise with the code, a wrong header, an empty or missing file). Benches can call `load_table` and `choose`, which raise `TrimError` in the same cases.

## Control logic

The control logic (`rtl/wwb_ctrl.sv`, synthesisable SystemVerilog on sky130_fd_sc_hd) sits between the TRIM pins and the reference, and raises READY at the first pump stop with BOOST low at the applied code. That stop can come before the well has reached its level, because during the approach the sense tap can pass its trip while the well is still short of it, so READY does not tell the SoC that the well is regulated. It is part of `wwb_top`: its CODE drives the reference and READY is a port. Its DEEPEN output is not yet wired into the clock gate: a nand3 in the BOOST latch moved the figures of marginal benches (doc/failures.rst), so in `wwb_top` a deeper step runs on the weak pump half alone (item deepen-boost in `signoff/pending`); the logic bench models the BOOST latch with DEEPEN. Two flops on the free-running CLK form a release synchroniser, which is cleared asynchronously while EN or REF_OK is low. Every other flop is reset by the synchroniser's output and clocked through the kit clock gate (sky130_fd_sc_hd__dlclkp_1), which runs only until READY has risen and while a step is under way.

| Signal | Function |
|---|---|
| CODE[4:0] | applied code into the reference. It is TRIM itself while the logic is held in reset, and TRIM is loaded into it at the first gated edge after release, so the reference has settled at the requested code before the pump starts |
| step | a later TRIM change moves CODE one LSB toward TRIM, and 16 CLK cycles of dwell follow each move, so no code outside the old and new request reaches the reference |
| DEEPEN | raised by a deeper move with more than four codes still to go, and held to the end of that move's dwell. It is to set the clock gate's BOOST latch, so that both pump halves run; in `wwb_top` it is not wired yet. Smaller deeper steps run on the weak half, because BOOST moves the trip about 60 mV (four steps) shallow and the comparator would otherwise hold the pump off until leakage lifted the well |
| READY | rises at the first pump stop with BOOST low once CODE equals TRIM and the dwell is over (PUMP_REQ and BOOST pass two-flop synchronisers), falls at the first edge after a TRIM change, and falls at once with EN or REF_OK |

TRIM must be driven from the CLK domain (changed after a rising edge). EN, REF_OK, PUMP_REQ and BOOST are asynchronous. A step toward a shallower code is slow, because only leakage lifts the well, so READY then stays low for up to milliseconds. READY also waits for a whole limit cycle after the dwell, because only a stop at the final code counts.

The command bench `logic` (`wwb/logic.py`, `make logic`) runs two checks. The self-checking bench `benches/logic/wwb_ctrl_bench.sv` runs the logic with the kit's Verilog model of its clock gate around the model's plant (`model/wwb_plant.sv`, with the tt parameters in `tests/cases/model_parameters_tt.txt`) under Verilator, for seeds 1, 2 and 3. Its 21 cases cover power-on at several codes, one-code and multi-code steps in both directions, a step reversed while it runs, a random walk of TRIM, steps with 400 nA of load, a TRIM change inside the release window, REF_OK and EN dropped during a step and EN toggled at random phases of CLK, each with its expected codes, READY and DEEPEN checked every cycle. It prints `failures`. The reset test `benches/logic/wwb_ctrl_reset.sv` runs seven copies of the logic in Icarus, one from unknown flop states and six from random states of fixed seeds, powers them on with EN high and REF_OK low, raises REF_OK and cycles EN, and counts every unknown output bit in `reset_unknowns`. The bench takes about 32 s. The planted fault `tests/faults/dwell_count_short.patch` starts the dwell counter one count late, so moves come 15 cycles apart, and the bench then reports 216 failures.

The bench `code_step` runs the routed gate netlist at transistor level in the generator on the well lump at tt: regulated at code 13 with 50 nA added, TRIM steps to 15. In `signoff sim` at tt on this machine (schematic, pump extracted, the benches of commit 936d112) the applied code moved 13, 14, 15, the two moves 16 cycles apart, and no other code reached the reference; READY fell at the first edge after the change and rose 36.2 us after it. An earlier run read 14 cycles: ngspice's default truncation-error test accepted time steps in which held latches of the flops flipped with their clock at rest. The benches that simulate the gate netlist (supply, EN edge, code_step and the ramp deck) therefore set `.option trtol=1`, which makes them slower again (code_step 25.5 minutes at tt against 13.8, EN edge 14.2 minutes at tt); doc/numerics.rst gives the decks that showed it and doc/failures.rst the failure. The step runs at tt alone, because the gate netlist makes a bench several times slower.

## Control logic layout

The control logic `rtl/wwb_ctrl.sv` goes through the stock OpenROAD flow at `$FLOW_HOME` on the sky130hd platform, from Yosys synthesis to the final routed database, with the settings in `flow/config.mk` and the constraints in `flow/wwb_ctrl.sdc`. The script `wwb/flow.py` runs the flow's make targets from synth to finish on two cores in the folder you give it, and stops before `make lvs`. It then times the routed netlist with its extracted parasitics in OpenSTA (`flow/timing.tcl`), one session for each Liberty view with only that view loaded, the SDC and a derate of 5% early and late. It also counts the detailed router's DRC violations, the antenna violations and the slew, capacitance and fanout violations at each view. The command bench `flow` runs it for the rows flow_violations, flow_setup and flow_hold. `make flow` runs it into `build/flow` and leaves the routed netlist with power pins and every fill and tap cell in `build/flow/wwb_ctrl.v`, for the transistor-level simulation.

The flow repairs timing at ss, 100 C, 1.60 V and at ff, -40 C, 1.95 V. The kit has no view at 0 or 70 C and none at 1.98 V, and at these supplies the cells' delays do not all move the same way with temperature, so the sign-off timing also checks ss at -40 C and ff at 100 C. The tree is built only for the gated clock, from clkbuf_1, and CLK drives the release synchroniser and the kit clock gate (`clock_gate`, sky130_fd_sc_hd__dlclkp_1) straight from the port, because every buffer on the free-running clock draws current at 1 MHz all the time. EN, REF_OK, PUMP_REQ and BOOST are false paths into their synchronisers, CODE and DEEPEN are false paths to their asynchronous consumers, and TRIM and READY are timed against CLK with 200 ns of delay outside the block.

`make flow` on this machine, on the logic of this version, took 1.8 minutes and gave these figures:

| View | Worst setup slack | Worst hold slack |
|---|---|---|
| ss, 100 C, 1.60 V | 791.94 ns | 0.856 ns |
| ff, -40 C, 1.95 V | 797.49 ns | 0.096 ns |
| ss, -40 C, 1.60 V | 791.13 ns | 0.856 ns |
| ff, 100 C, 1.95 V | 797.46 ns | 0.120 ns |

There were no routing DRC, antenna, slew, capacitance or fanout violations. The flow reports 169 cells of 1788 um2, besides 202 fill and 31 tap cells. Of these, 20 are dfrtp_1 flops, 16 are port buffers (clkdlybuf4s25_1) and 41 are hold buffers (clkdlybuf4s25_2). The hold repair may not use the dlygate4sd or clkdlybuf4s50 cells (`DONT_USE_CELLS` in `flow/config.mk`): their 0.5 um inner devices pushed an inner node 0.27 to 0.30 V below VSS in decks of each cell alone at tt, and the EN edge bench read 2.09 V of oxide at tt on a dlygate4sd3_1 hold buffer, and 2.02 V without them (doc/failures.rst). Three runs of this version into fresh folders gave the same routed netlist.

![control logic layout](doc/layout_ctrl.png)

## Benches

Every bench is a plain ngspice deck in `benches/` or a command bench in `wwb/`, run by `signoff` at the corners of `signoff/wetwell.limits.toml`, with a Python measurement in `wwb/post.py` where the deck can't measure itself. The times are the wall times of each bench's runs in the clean-clone run of `.ci/run` at 8869d1b (84.6 minutes in all, of which the supply bench's one run took 69.2 minutes from about minute 14, so it set the time), added over its corners and samples, read from the times of its run files; each ngspice run has one thread, and the command benches run two simulations at once, so their CPU time is up to twice the figure.

| Bench | What it runs | Time over its corners |
|---|---|---|
| system | power-on from VDD = 0 with the array, code 13, then the write-read pattern at 180 us; device scan of every junction and gate oxide | 40.7 min (5 corners) |
| trim | command bench: trip level of every code from operating points, one regulated run for the offset | 12.1 min (3 corners) |
| extremes | command bench: code table and regulated offsets choose the -0.45 V and -0.75 V codes; power-on at the -0.75 V code on the well lump; the array and generator pre-charged at each code, then the write-read pattern; the -0.45 V code stepped to the -0.75 V code on the well lump; device scans of all four runs | 38.9 min (5 corners) |
| model | command bench: block runs for every model parameter, the model and a transistor-level regulated run with 50 nA added, with and without it | 17.8 min (3 corners) |
| trimtemp | command bench: code search at 27 C, regulated mean at 0, 27 and 70 C | 71.6 min (3 corners) |
| flow | command bench: the control logic through the OpenROAD flow, then timing at four Liberty views | 2.1 min (no corners) |
| logic | command bench: the control logic's bench around the model's plant (Verilator) and its reset test (Icarus) | 36 s (no corners) |
| en_edge | EN dropped 5 ns after a CLK edge, three cases, device scan | 68.0 min (5 corners) |
| supply | regulation with the array idle, well pre-charged | 69.2 min |
| ripple | regulation with 50 nA added to the well, generator and well lump | 5.1 min (3 corners) |
| code_step | the logic's routed gate netlist in regulation at code 13 with 50 nA added, TRIM stepped to 15; applied code, dwell and READY | 28.6 min (tt alone) |
| mismatch | level of the first pump stop without BOOST, 30 fixed seeds; each run ends at its first stop | 17.6 min (30 samples) |
| leakage | one array column with the well forced to 0 and -0.60 V | under 3 s |
| ref_block | reference alone: power-on, code table from operating points at the corner and at 27 C, step transients, drift at the trimmed code | 4.3 min (5 corners) |
| ref_mismatch | reference alone at code 13, one operating point a sample | 36 s (30 samples) |
| comp_block | comparator alone: trips on a 1 mV/us ramp, static trips, delay at 2 mV of overdrive, bias at 12, 24 and 48 nA | 1.5 min (5 corners) |
| comp_mismatch | comparator alone on the ramp, 30 fixed seeds | 78 s (30 samples) |
| sense_comp_mismatch | sense stack and comparator with VREF held at 0.60 V, the well ramped through the stop, 30 fixed seeds | 6.5 min (30 samples) |
| pump_block | pump alone (extracted core): pump-down, weak step, device scan | 18 s (5 corners) |
| array_block | array alone at forced well levels: pattern and standby current | 6.4 min (5 corners) |

`signoff/pump.toml` checks the drawn pump core alone: KLayout's DRC on one thread, Magic's DRC, LVS with Magic and Netgen, extraction, the pump bench on the extracted core and the two planted pump faults, in about 20 s. `signoff/wetwell.toml` plants one circuit fault in the generator, two trim pins swapped at the reference's input (`tests/faults/trim_bits_swapped.patch`), which the row ref_block_step_min catches. `.ci/run` on the clean clone of 7723eac took 41.5 minutes of wall time and 240 CPU-minutes on 8 cores and ended SIGNOFF PASS for the pump core and SIGNOFF FAIL for the generator, only because two rows on the pending list (trim_temp and ref_mismatch_sigma) had been met in that run. With those rows removed, `.ci/run` on a clean clone of b1f6a34 gave the same figures, took 36.2 minutes and 211 CPU-minutes, and ended SIGNOFF PASS for the pump core and SIGNOFF OPEN for the generator, every failure on the pending list. With the model bench and the swapped-trim fault added, `.ci/run` on a clean clone of f6e9fc1 with an empty HOME took 43.8 minutes of wall time on 8 cores, while `make records` ran beside it on two more ngspice processes for its first 40 minutes, and ended SIGNOFF PASS for the pump core and SIGNOFF OPEN for the generator, with 28 of 58 spec items passed, the planted trim fault caught and every failure on the pending list. The model bench took about 23 minutes of that run over its three corners. That is more than the 30 minutes CI aims at, mostly because of the regulated runs at 0 C (pending item ci-time).

The write-read pattern (`wwb/pattern.py`) has six 1 us cycles with 100 ns word-line pulses. It writes the accessed cell to 0 with the row in checkerboard, writes the other 15 column cells to 1, reads 0, writes the accessed cell to 1, writes the other column cells to 0, and reads 1. It then strobes the storage nodes of the 30 other simulated cells. Any wrong read or flipped bit counts as one error.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and `wwb_top`; `wwb_pump_core` is the drawn part of `wwb_pump` |
| layout/ | the klayout.db script that draws the pump core, and the script that renders its picture |
| array/ | the 8T cell, the array load and the generated pattern includes |
| benches/ | the benches, the trim stimulus and the configurations of the runs outside CI (ramps, crossings and the model's records) |
| model/ | the real-number model of the generator |
| rtl/ | the control logic |
| flow/ | the control logic's OpenROAD settings, constraints, post-CTS repair, timing script and layout picture script |
| wwb/ | measurements, the device scan, the include generators, the model's parameter extraction, agreement bench and records, and the trim calculator, and the control logic's flow script |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configurations (`wetwell.toml` for the generator, `pump.toml` for the drawn pump core), the copied lock and the pending list |
| doc/ | the datasheet (datasheet.rst, with its generator datasheet.py, generated tables and plots), the model's records (records/), design failures, the design review, the mismatch budget (mismatch.rst), the step-limit study (numerics.rst) and the layout picture |
