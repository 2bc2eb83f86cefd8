# wetwell-bias

wetwell-bias is SKY130 hard IP that holds the isolated p-well under the NMOS of an 8T SRAM array at a trimmed -0.60 V, from one 1.62 to 1.98 V supply and a 1 MHz clock, on at most 1.0 uA. A cross-coupled negative charge pump in deep n-well pulls charge out of the well. A nanoamp comparator watches a diode-stack divider between a trimmed MOS reference and the well, and lets clock edges through to the pump only while the well is shallower than the target. Depth means -V(VWELL), so the nominal well has a depth of 0.60 V.

```
 TRIM[4:0] --> wwb_ref --VREF--> wwb_sense --VTAP--> wwb_comp --PUMP_REQ--> wwb_clkgate --STEP,BOOST--> wwb_nonov --PH1,PH2--> wwb_pump --> VWELL
 VDD ------->    |  \--IBN----------------------------->^                      ^  CLK, EN                                      (weak + strong)
                 \--REF_OK--------------------------------------------------- -/----------------> wwb_clamp (VWELL to VSS while EN or REF_OK is low)
```

This is the first transistor-level cut. Every analog block is a hand-written SPICE subcircuit on `nfet_01v8`, `pfet_01v8`, `cap_mim_m3_1` and deep n-well, and the load is the critical row and column of a 16x16 8T array with its periphery, two lump cells for the other 225 cells and the kit's p-well junction as the rest of the well. Nothing is drawn yet, so every figure below comes from the schematic.

## Results

Each figure names the `signoff sim` run that made it (configuration `signoff/wetwell.toml`, corner tt unless named). Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which CI prints.

| Row | Limit | Figure | Run |
|---|---|---|---|
| main_tt: settled depth from power-on | 0.57 to 0.63 V | see `signoff/pending` | system, tt, schematic |
| main: read errors after power-on | 0 | 0 | system, tt, schematic |
| ripple with 50 nA added | at most 30 mV | 6.9 mV | ripple, tt, schematic |
| pump-down of the pump alone to 0.57 V | | 27 us | pump_block, tt, schematic |
| array read errors at -0.45, -0.60, -0.75 V | 0 | 0, 0, 0 | array_block, tt, schematic |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | IP and array supply; the array deep n-well is tied to it |
| VSS | ground | 0 V | ground and substrate |
| CLK | input | CMOS | 1 MHz clock |
| EN | input | CMOS | high runs the generator; low stops the pump and clamps the well to VSS |
| TRIM[4:0] | input | CMOS | trim code, 0 shallowest, 31 deepest; code 14 gives -0.60 V at typical |
| VWELL | analog output | 0 to -0.80 V | isolated p-well of the array NMOS |

The subcircuit is `wwb_top VDD VSS CLK EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VWELL` in `cells/wwb_top.sp`.

## Operation

During power-on the clamp holds the well at VSS, first through a ramp diode and then through a power-on clamp whose gate follows VDD while REF_OK is low. When REF_OK and EN are both high the clamp releases, and BOOST runs both pump halves until the comparator first stops them. While BOOST is high half of each upper sense device leaves the stack, which moves the trip about 55 mV shallow, so the strong half stops short of the target and the weak half (0.25 pF per phase) finishes. In regulation the clock gate decides before each CLK edge, rising and falling, whether that edge may advance the pump by one phase. EN low stops the pump and clamps the well back to VSS.

## Using it

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

On a fresh machine:

```
make sim     # the whole circuit at typical: settled depth, settle time, read errors, then the supply current
make test    # what CI runs: the pytest suite, signoff run signoff/wetwell.toml, then signoff/pending
```

`make sim` prints the system bench's `depth_v`, `settle_us` and `read_errors` and the supply bench's `idd_ua`.

## Benches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the corners of `signoff/wetwell.limits.toml`, with a Python measurement in `wwb/post.py` where the deck can't measure itself. CPU times are for one run at tt on this machine.

| Bench | What it runs | CPU time |
|---|---|---|
| system | power-on from VDD = 0 with the array, code 14, then the write-read pattern at 180 us; device scan of every junction and gate oxide | about 9 min |
| trim | trip level of every code through reference, sense stack and comparator, the well ramped across each code's trip | about 7 min |
| supply | regulation with the array idle, well pre-charged | about 15 min |
| ripple | regulation with 50 nA added to the well, generator and well lump | about 3 min |
| mismatch | level of the first pump stop without BOOST, 30 fixed seeds | about 30 s a sample |
| leakage | one array column with the well forced to 0 and -0.60 V | about 2 s |
| ref_block | reference alone: start-up, every code, 0, 27 and 70 C | about 100 s |
| pump_block | pump alone: pump-down, weak step, device scan | about 4 s |
| array_block | array alone at forced well levels: pattern and standby current | about 35 s |

The write-read pattern (`wwb/pattern.py`) has six 1 us cycles with 100 ns word-line pulses. It writes the accessed cell to 0 with the row in checkerboard, writes the other 15 column cells to 1, reads 0, writes the accessed cell to 1, writes the other column cells to 0, and reads 1. It then strobes the storage nodes of the 30 other simulated cells. Any wrong read or flipped bit counts as one error.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and `wwb_top` |
| array/ | the 8T cell, the array load and the generated pattern includes |
| benches/ | the benches and the trim stimulus |
| wwb/ | measurements, the device scan and the include generators |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configuration, the copied lock and the pending list |
| doc/ | design failures and the design review |
