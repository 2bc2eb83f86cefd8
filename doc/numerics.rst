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
