Step limit of the transient runs
================================

A ``.tran 10n`` line without a fourth argument makes ngspice take at most one
print step, 10 ns, per time point, even while nothing moves. The plain decks
that run for hundreds of microseconds (system, supply, ripple, mismatch) now
give a step limit of 50 ns, as the command benches already did. The step
control still shortens the step at every clock, plate and word-line edge.

The runs below compared the limits. All are schematic runs at tt (1.80 V,
27 C, nominal code 13), made with ngspice 45 from the benches' own circuits
and signoff's tt header, outside signoff. The CPU times were taken with other
runs sharing the eight cores, so only their ratios mean much.

Generator and well lump from power-on
-------------------------------------

The system deck without the array's cells, the well lump in their place,
150 us, settled window 120 to 150 us.

======== ========= ========== ============== =============== =======
limit    depth (V) settle (us) ref_start (us) well in ramp (V) CPU (s)
======== ========= ========== ============== =============== =======
5 ns     0.5894    115.1      58.74          0.4882          388
10 ns    0.5994    109.1      58.92          0.4882          254
20 ns    0.5953    112.6      58.82          0.4882          160
50 ns    0.5946    113.1      58.78          0.4882          164
======== ========= ========== ============== =============== =======

The reference start and the ramp do not move. The depth and the settle time
scatter by about 10 mV and 6 us with no trend in the limit: the 30 us window
holds only part of a limit cycle, so its mean follows the phase of the
comparator's decisions, and the settle time is the last exit from a 5% band.

Whole circuit with the array
----------------------------

The system deck itself, 188 us, without the device scan.

======== ========= ========== ============== =========== =======
limit    depth (V) settle (us) ref_start (us) read errors CPU (s)
======== ========= ========== ============== =========== =======
10 ns    0.6020    111.1      58.9           0           941
50 ns    0.6017    116.6      74.6           0           682
======== ========= ========== ============== =========== =======

The reference start jumps because VREF overshoots its settled value by 1.9 to
2.1% between 72 and 85 us, right at the 2% band of the ref_start row. In the
10 ns run the overshoot stays just inside the band and the figure is the first
entry, 59 us; in the 50 ns run it leaves the band by 0.1% and the figure is the
exit at 75 us. Both miss the 50 us row, whose pending reason gives both.

Regulated runs
--------------

============================== ======== ============================ =======
run                            limit    figures                      CPU (s)
============================== ======== ============================ =======
ripple, 50 nA added, 200 us    10 ns    depth 0.6043 V, pp 5.96 mV   248
ripple, 50 nA added, 200 us    50 ns    depth 0.6041 V, pp 5.92 mV   101
mismatch, no mismatch, 100 us  10 ns    first stop at 0.61466 V      116
mismatch, no mismatch, 100 us  50 ns    first stop at 0.61479 V      64
supply, first 30 us            10 ns    (time only)                  107
supply, first 30 us            20 ns    (time only)                  77
supply, first 30 us            50 ns    (time only)                  57
============================== ======== ============================ =======

The mismatch deck also ends its run at the first pump stop with BOOST low,
which is its figure; a sample that never stops still runs the whole 100 us.

Pausing a run
-------------

A regulated run that paused with ``stop when`` at each pump stop and went on
with ``resume`` ended as soon as its first limit cycle was in its data. At tt
and code 23 it gave the same regulated mean as the whole 250 us run (0.75824
against 0.75825 V). But after the first resume ngspice reported too many
iterations without convergence, and at code 4 the restart, a runt of PUMP_REQ
that peaks at 0.91 V with VDD at 1.80 V, no longer crossed half of VDD, so the
run found one stop where the whole run found two. A resume is not transparent,
so the regulated runs do not pause; they start at 100 us and grow from their own
relaxation. The mismatch deck stops once, at its figure, and never resumes.

The logic's gate netlist
------------------------

A deck of the logic alone (the routed gate netlist, the kit cells as signoff
extracts them, ideal EN, REF_OK and PUMP_REQ sources, TRIM stepped from code
13 to 15 at 20.25 us, 1 MHz) was run with ngspice 45 in hsa mode, one thread,
outside signoff, and the dwell counter was read once a cycle. Two model sets
were used: the kit's ``sky130.lib.spice`` at tt with an ideal clock, and
signoff's tt header with the clock through the benches' driver inverter.

============================== ============== ================================ ========
models, clock                  options        dwell counter and applied code   run
============================== ============== ================================ ========
sky130.lib, ideal              5 ns limit     16 cycles a move, 60 us          9.9 min
sky130.lib, ideal              50 ns limit    11 to 9 at 31.5 us               ---
sky130.lib, ideal              chgtol=1e-16   11 to 9 at 31.5 us, the same     4.7 min
sky130.lib, ideal              method=gear    11 to 0                          3.0 min
sky130.lib, ideal              vntol, abstol  11 to 9                          2.0 min
sky130.lib, ideal              reltol=1e-4    right to the end of 33 us        4.0 min
sky130.lib, ideal              trtol=1        right to the end of 33 us        3.6 min
signoff header, inverter       50 ns limit    wrong before the step            ---
signoff header, inverter       5 ns limit     1 to 4, code 14 to 15 at once    ---
signoff header, inverter       reltol=1e-4    16 cycles a move, 40 us          7.6 min
signoff header, inverter       trtol=1        16 cycles a move, 40 us          6.4 min
signoff header, inverter       both           16 cycles a move, 40 us          12.5 min
============================== ============== ================================ ========

Every row but the first has the 50 ns limit of the benches. The run times
were taken with other runs sharing the eight cores, so only their ratios mean
much; "---" marks a run that was not timed.

In the failing runs the flops' held latches flipped in a single accepted step
with their clock at rest: at 31.5 us, the breakpoint where the clock source
starts an edge, the slave nodes of dwell_0 and dwell_1 fell from 1.80 to
0.04 V in one step of 0.63 ns while their gated clock and reset stood still.
The code_step bench showed the same event at its own clock breakpoint (11 to
12 in one step of 0.48 ns, then 13 at the next edge), which made its 14-cycle
dwell. A tighter charge tolerance did not change it; a tighter truncation-error
test (trtol=1, 7 by default) or a tighter relative tolerance did. The benches
that simulate the gate netlist (supply, EN edge, code_step and the ramp deck)
now set ``.option trtol=1``, the cheaper of the two; the other benches keep
the defaults.

The cost is large. In signoff sim at tt the code_step bench took 25.5
minutes with trtol=1 against 13.8 minutes without it (the latter in the
clean-clone run of .ci/run at 68abc8d). In the clean-clone run of .ci/run
at 8869d1b the supply bench's one run took 69.2 minutes against 33.0 at
68abc8d, and the EN edge bench 68.0 minutes over its five corners against
52.1.
