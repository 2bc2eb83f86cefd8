Design failures
===============

Each entry gives what failed, why, and what changed. Every figure comes from
a schematic run on this machine with the kit under ``$PDK_ROOT``, in these runs:

* kit junction card: a standalone deck of the card alone, and the array's and
  pump's block benches (``array_block``, ``pump_block``);
* comparator and narrow pfets: development decks of ``wwb_comp`` alone, with a
  20 nA bias stand-in and a driven tap, run with ``signoff sim`` at tt, ss and
  ff; these decks are not kept in the project;
* clamp and ramp: a development deck of ``wwb_clamp`` with the well lump and a
  current stand-in for the pump, at tt, ss and ff, not kept either;
* pump: ``pump_block`` at tt, ss and ff;
* start delay: a development deck of ``wwb_clkgate`` and ``wwb_nonov`` at tt,
  not kept;
* overshoot, floating well and unsettled runs: ``system`` at tt, and at ss and sf
  in the whole ``signoff run``;
* trim time-out and mismatch pre-charge: ``trim`` and ``mismatch`` in the whole
  ``signoff run`` and in the clean-clone CI run.

Kit junction card in transient
------------------------------

The p-well to deep n-well card (``diode_pw2dn``) and the substrate to deep
n-well card (``diode_ps2dn``) carry a series resistance that scales as
1/area. At the well lump's 4.35e5 um2 the transient current came out as
round-off: a 20 nA sink drove the lump to -7.8 V within nanoseconds, tens of
mA appeared on VWELL, and a whole-circuit run stalled. Every instance now
gives a token area and folds the bottom area into the perimeter at the
card's own ratio (0.38 fF/um2 against 0.37 fF/um), which keeps the corner
spread of the capacitance and slightly softens its bias dependence.

Narrow pfets in the comparator's hysteresis mirror
--------------------------------------------------

A 0.42/16 pfet meant to carry 1/20 of the 2/4 bias unit carried about seven
times that, because narrow pfets in this kit run stronger than their W/L
says. The hysteresis came out near 30 mV instead of 4 mV. The mirror is now
a series stack of 1 um wide long devices, and every mirror in the comparator
repeats one unit instead of scaling width.

Comparator recovery after a long decision
-----------------------------------------

With a current-mirror first stage, the stage output saturated at 0.85 V
during a long pump burst and took 3 to 4 us to return to the trip point at
2 mV of overdrive. The first stage now has diode loads with half-size
cross-coupled devices (a gain of about 2 whose nodes never collapse), and
the second stage is a pseudo-differential pair folded by a pfet mirror. The
delay at 4 to 5 mV of overdrive fell to 0.6 to 0.8 us at tt, ss and ff, still
above the 0.5 us budget; see the pending list.

Clamp level shifter that did not flip
-------------------------------------

Two faults stopped the clamp from releasing. The cross-coupled nfets were
as strong as the cascoded pull-up of the other side, and the pfet cascodes,
biased at VDD/2, had less gate drive than the pfet threshold (about 0.9 V in
this kit). The pfet cascodes now take a bias near 0.45 V (MIDP) and the nfet
cascodes one near VDD/2 (MIDN), from one diode stack, and the cross-coupled
nfets are long and narrow so the pull-up always wins.

Well lifted during the VDD ramp
-------------------------------

Before VDD could turn on any gate, the well's junction to the array deep
n-well lifted VWELL with VDD to 0.58 V. A short, wide nfet with its gate on
the well (off at zero VGS once the well is below VSS) now carries the ramp
current below 0.5 V at tt and ff.

Release of the clamp at full VDD
--------------------------------

A power-on clamp gate driven to VDD could not be discharged by the level
shifter's weak hold side at 1.62 V, and the clamp held the well against the
pump for over 10 us. The power-on clamp is now a separate, smaller nfet whose
gate reaches VDD only while REF_OK is low, and a wide nfet on the hold side
releases it.

Pump overshoot and floating wells
---------------------------------

With 2 um clamps the rising flying nodes reached +1.2 V. The clamps are now
5 um (weak half) and 12 um (strong half). The transfer p-wells floated while
their switches were off and were forward-biased by 0.58 V at ss on falling
edges. A long, large-gate nfet from each p-well to VWELL now pulls the well
down with its node. A forward bias of 0.45 to 0.56 V on the rising edge, from
a node's p+ into its clamp n-well, remains; see the pending list.

Array well lump and strobes
---------------------------

The array's well lump showed the junction card fault above and was mended
the same way. Every strobe measure of the write-read check printed as a
figure, so the strobes now write to /dev/null and only ``read_errors`` is
printed; a failed strobe still counts as an error. The leakage bench needs
the column subcircuit listed as a cell of its own.

Regulation overshoot after power-on
-----------------------------------

In the first whole-circuit run the well settled at a depth of 0.69 V with VREF
at 0.63 V. REF_OK rose 7 us after the start of the VDD ramp, while VREF was
still at 0.3 V, and the pump started against a sense tap that the VDD ramp
and the well's lift had left 0.2 to 0.3 V above its DC value; the stack's
diodes carry picoamps at that VREF and could not restore it. The 0.3 pF
divider also coupled the pump-down into VREF and dragged it down by 0.25 V.
A start delay of about 40 clock cycles in the clock gate alone did not help
(depth 0.69 V): the stale tap charge outlived it. The tap is now held at VSS
while the pump may not run, so its first error is toward a stop, the divider
is 0.1 pF over the tap and 0.15 pF under it so that the comparator's input
capacitance no longer pulls the divider's ratio below one half, and the start
delay is about 15 cycles.

Ripple counter for the start delay
----------------------------------

The first start delay was a six-stage ripple counter of transmission-gate
toggle flops. It counted wrongly: the two clock phases of each stage overlap
for a gate delay at every edge, more on the slow edge of a ripple stage, and
the flop's loop raced through both latches in that overlap. Buffering the
toggle input and sharpening each stage's clock helped but left double counts.
The delay is now a switched-capacitor staircase: each low clock phase shares
about 17 fF from VDD into 1 pF, and an inverter trips after about 40 cycles,
a count set by the capacitor ratio.

Well floating during the start delay
------------------------------------

With the clamp still released by EN and REF_OK, the well floated for the
length of the start delay and the run stopped with a time step too small at
a sense node. The clamp now takes the clock gate's RUN, which rises only when
the pump may start, while its power-on clamp still follows REF_OK.

Bench mechanics
---------------

The stimulus include of the write-read pattern carried ``.save`` lines, and
the first whole-circuit run kept only those nodes, so the device scan had no
data; the generator now has ``--save-all``. An output step of 2 ns also set
ngspice's largest internal step to 2 ns, which doubled the run time, and
``.options interp`` with a larger internal step gave corrupt vectors in the
whole-circuit run; the system deck now uses a 10 ns step without ``interp``.

Trim bench time-out
-------------------

With a 20 ns output step the trim bench's 790 us run was held to 20 ns internal
steps and did not finish within its 30 minutes at tt. The output step is now
100 ns, and the bench finished in under 11 minutes in the clean-clone CI run.

Mismatch pre-charge
-------------------

Pre-charged to -0.58 V, three of 30 samples were already deeper than their own
trip, so the pump never ran and the sample gave no figure. The well now starts
at -0.50 V, and the figure is the first pump stop with BOOST low, because a
sample's first stop can be the BOOST stop 55 mV shallow of its level.

Lost figures of an unsettled run
--------------------------------

When the well had not settled by the end of a power-on run, the measurement
stopped at the settle time and the run gave no figure at all, read errors
included. The settle and start-up times are now printed as a lower bound, the
whole run, with a note, which fails their rows and keeps the other figures.

Trim bench without a settled reference
--------------------------------------

The first trim bench stepped the code every 20 us and ramped the well across
each code's expected trip. VREF had not settled within those windows, so at tt
and ss no trip fell inside a window, and at ff the even codes tripped early, which
showed as a 96 mV step. The trim bench is now a command bench (``wwb/trim.py``).
Each code's VREF comes from an operating point, so it is settled by construction,
and the code's trip is the well depth at which the tap meets the comparator's own
trip level. That level is measured once by ramping the comparator's input at
1 mV/us. One regulated run on the well lump at the code nearest 0.60 V gives the
offset from trip to regulated mean. In ``signoff sim signoff/wetwell.toml trim``
the largest step is 17.4 mV at tt and 19.8 mV at ff, and the bench takes under
2 CPU-minutes at tt instead of 11.

DC sweep through the comparator
-------------------------------

A first code table swept the well in a DC analysis with the comparator on the
tap. The comparator's hysteresis folds the transfer curve, so every sweep point
after the flip fell back to gmin and source stepping, and two codes took ten
minutes in a development deck at tt. The comparator now loads IBN with its input
held at 50 mV, away from the tap, and the well depth that puts the tap at the
comparator's trip level is found by a secant search over operating points, 32
codes at a time.

Secant search at the cold corner
--------------------------------

At ss and 0 C the tap of the shallowest codes bends with depth, because junction
leakage competes with the stack's femtoampere currents there. A plain secant
search overshot and did not converge for codes 0 to 2 within five rounds (a
development run of the code table at ss). The search now keeps the bracket found
so far, bisects when a secant step leaves it, and limits each step to 0.1 V until
a bracket exists. The same bend makes the shallow steps at ss up to 25.6 mV.

Pre-charged runs at the slow corner
-----------------------------------

At ss the operating point of a pre-charged run leaves the clock gate's
start-delay node at 0.55 V, below its inverter's threshold. RUN therefore starts
low, and the clamp pulls the well from -0.58 V to VSS within 3 us. When RUN rose
at 2.5 us the clamp's level shifter stayed in its clamping state (GATE at 0.96 V,
HOLD at 0.12 V) and the power-on clamp's gate stayed at 1.41 V, so the well was
held at VSS for the rest of the run. This is why the ripple bench saw a single
pump stop at ss. Every pre-charged bench now starts in the state of a generator
in regulation, with the start-delay node at VDD and the BOOST latch cleared by
``.ic``. These figures come from a development deck of the regulated run at ss.
From power-on the level shifter flips normally at ss. In a development copy of
the system bench at ss with extra nodes written, HOLD reached 0.45 V and the
power-on clamp's gate followed the well once RUN rose at about 35 us. The next
note gives the cause for the same state after an EN cycle; that it is also the
cause here is not shown.

EN taken low and high again at the slow corner
----------------------------------------------

At ss, with the generator regulating at code 13 and the array on the well, EN
was taken low and then high again in a development deck. While EN was low the
clamp took the well to VSS. After EN rose, RUN rose at the end of the start
delay, but the clamp's level shifter stayed in its clamping state and XMC held
the well at VSS to the end of the run. At tt and ff the same cycle returned the
well to its level. With the well at VSS, the hold side's nfet cascode XC2H,
gated at MIDN, lets HOLD reach only MIDN less a threshold, and at ss that lies
below the threshold of the pull-down XN1G, so GATE stays high. A longer XN1H
raised HOLD a little and did not flip the shifter, so it was not kept. Not
mended: the shifter has to flip in both directions at every corner with margin
(item ``clamp-flip-ss`` in ``signoff/pending``), and no bench of the project
takes EN low and high again yet.

Limit cycles of milliseconds at the cold corner
-----------------------------------------------

With the pre-charge fixed, the regulated run at ss and 0 C stopped the pump at
7.8 us and then relaxed the well by only 3.4 mV in 590 us, about 0.75 nA into
127 pF. A limit cycle there lasts over a millisecond, so a fixed 200 or 600 us run
holds no full cycle (``trim`` at ss in ``signoff sim``). A regulated run that
holds no full cycle is now repeated for the length that its own relaxation rate
gives for 12 mV, up to 3 ms.

EN falling next to a clock edge
-------------------------------

The ``en_edge`` bench (``signoff sim`` at all five corners) found three faults,
which are open and listed in ``signoff/pending``:

* The clock gate's BOOST latch sets as RUN falls. When EN falls 5 ns after a
  clock edge, BOOST rises while the phase just decided is still high, so the
  strong plate gets a 55 to 100 ns runt pulse and an undecided phase follows.
  This forward-biases a strong flying node into its clamp n-well by 0.45 V.
  Gating BOOST with RUN and ENOK and putting the late input of each nand on its
  upper nfet removed the runt at ff, but with that change the bench stalled at
  ss, so it is not in the cells.
* The long-channel delay stages of the non-overlap generator overshoot the rails
  on ordinary edges, 2.17 V of oxide at ff and 2.20 V at fs.
* In the clamp's level shifter, AH and BH float while XP1H turns off and are
  lifted 0.14 V above VDD, 2.87 V to a well at -0.76 V at ff.

Idle pattern times
------------------

The idle write-read pattern holds its lines until 1 s, and ``wwb/pattern.py``
printed its PWL times with seven digits, so at 1 s the 100 ns edges collapsed
onto one time and ngspice warned of non-increasing PWL points in every supply
run. The times now carry ten digits, and the regenerated includes rise
strictly.

CI time
-------

``.ci/run`` took 36 minutes on a clean clone here and 2444 s in CI, over the 30
minutes it must fit. Three causes:

* Every long deck took ngspice's default step limit, its 10 ns print step. A
  50 ns limit keeps the figures (doc/numerics.rst) and cuts the whole-circuit
  run from 13 to 8.9 minutes (``signoff sim`` of the system bench at tt, schematic).
* The device scan's ``let`` commands took about 18 ms each, 90 s for a scan of
  4907 pairs even after a 1 us run: each made a new vector in a plot that held
  every internal node. The scan now reuses one vector, and the runs save only
  the nodes that their measures and scans read, which leaves about 3 s.
* The extremes bench ran the array through a 188 us power-on and a 160 us step
  (22 minutes at tt). The array now sits only in two short pre-charged pattern
  runs, one at each code; the power-on and the step run on the well lump. The
  bench takes 5.7 minutes (``signoff sim`` of the extremes bench at tt, schematic).

A settle time against an unsettled reference
--------------------------------------------

With the 50 ns step limit the system bench at ss met the settle row, 141 us,
with the well at 0.30 V instead of 0.60 V: VREF was still rising at 180 us, and
the well, which follows it, happened to stay within 5% of its own window mean.
The post took that mean as the final level. Now the well's settle time is the
run's lower bound while VREF is outside its band, and at ss the row is open
again with the reference's slow start as its cause.

Well lifted by a fast VDD ramp
------------------------------

During a 10 us ramp the array's 200 pF from deep n-well to p-well couples
about 32 uA into the well before any gate of the clamp has drive, and only the
ramp diode carried it. At ss and 0 C its threshold let the well reach 0.531 V
in the system bench (clean-clone CI run of 4ac02bc, schematic), past the 0.5 V
limit of the ramp. The diode is now ten 20 um fingers instead of one. A
development deck of the clamp alone with the well lump at ss, 0 C and 1.62 V
gives 0.538 V with the old diode and 0.464 V with the new one on a 10 us ramp,
and 0.485 V on a 5 us ramp (schematic). At ff, 70 C and a depth of 0.75 V
the wider diode leaks 64 pA.

Stack nodes below VSS
---------------------

Once the array's periphery was printed apart, the generator's worst forward
bias in the system bench was a nand's stack node, 0.44 V below VSS at tt
(clock gate X16, clean-clone CI run of 4ac02bc). When both inputs fall together
the top device turns off with its channel charge, which the floating node
between the two nfets takes; a development deck of one nand gave 0.38 V at ss.
Every nand of the clock gate and the non-overlap generator now has an nfet
gate on each stack node, which accumulates as the node dips and holds it near
0.11 V. A pfet gate to VDD was tried first and dropped, because the dip would
add to VDD across its oxide. The EN edge bench at tt (``signoff sim``,
schematic) shows 0.16 V at most on a stack node, where it showed 0.42 V.

Code table at ff
----------------

The first trim bench measured each code's trip in a 20 us window of one long
run, and at ff its even codes tripped early, so that codes 30 and 31 lay 96 mV
apart. With every code's VREF taken from an operating point, the clean-clone
CI run of 4ac02bc (schematic) gives steps of 17.5 to 19.8 mV at ff, 18.4 mV on
average over the even and over the odd steps alike, and one 15.4 mV step where
bit 4 switches. The alternation was VREF still settling in its window, not the
circuit.

Pump forward bias on the plate edges
------------------------------------

The pump alone forward-biases a node's p+ into its clamp n-well on the rising
plate edge and a p-well into its node's n+ on the falling edge. Near a
discharged well the opposite node gives the clamp little gate drive, so a
rising node overshoots VSS by about 0.9 V, and the n-well switch, a pfet gated
at VSS, conducts only past its own threshold. Three attempts, each run as
``signoff sim signoff/wetwell.toml pump_block`` with a changed copy of the
pump:

* Plate drivers with a quarter of the pull-up width: 0.46 V at tt on the
  extracted pump, against 0.43 V, because the n-well then follows its node
  less through its own capacitance.
* p-well switches gated from the well instead of the opposite node: the p-well
  figure fell to 0.30 V at tt, but the n-well figure, the worst, did not move
  (0.52 V, schematic with the n-well stand-ins at full size).
* Each n-well switch returning its n-well to a 0.35 V floor instead of VSS,
  from an ideal source in that trial: 0.48, 0.52 and 0.42 V at tt, ss and ff
  (schematic), against 0.52, 0.56 and 0.45 V, because the 0.9 V overshoot
  exceeds any floor that keeps the n-well's junction to a node at -1.98 V
  under 2.8 V.

None was kept. The overshoot itself has to shrink, for example with a clamp
that has gate drive near a discharged well, before the 0.3 V row can hold.

BOOST ended by the first transfer
---------------------------------

With the larger comparator and its 155 fF on the tap, the system bench at tt
(``signoff sim``, schematic) ended BOOST 0.3 us after the pump started, and
the weak half alone pumped the well, 0.545 V in the settled window. The tap's
reset held it at VSS, which is the trip point, until the pump started, and the
first transfer moved the tap past the falling trip before the stack's nanoamp
currents could lift it. The reset now ends with REF_OK, so that the tap rises
during the clock gate's start delay: at tt the settled depth is 0.572 V and the
settle time 145.6 us. At ss and 0 C the stack's currents are far smaller, the
tap is still near VSS when the pump starts, and the well reaches only 0.13 V by
180 us. A tap reset that leaves the tap at its own level with the well at VSS,
half of VREF, is the fix still to be made.

Non-physical nodes in long-channel chains
-----------------------------------------

The reference's core chain of seven 0.5/20 nfets reached 9.1 V at an inner
node during the VDD ramp, whatever the step limit or method. Diode-connected
clamps now bound each inner node of that chain. In the system bench the same
kind of solution then appeared at other floating long-channel nodes of the
reference: the drains of the two 2/20 kick devices near -3.9 V, and the inner
nodes of the two 0.5/20 pfet hold chains near -3.2 V (clean-clone run of
.ci/run, schematic). Each of those nodes now has an nfet clamp to VSS, off with
its gate at VSS while the node sits above VSS. The reference bench alone had
shown none of them, so the system scan is the check.

Regulated mean under mismatch
-----------------------------

The mismatch bench was changed to take the regulated mean between the first
two pump stops after BOOST, with the array cells' 5.4 nA of well current on the
lump. Without mismatch a limit cycle at tt lasts about 100 us (stops at 11.7
and 112.6 us, ``signoff sim``, schematic), but in the clean-clone trial run 27
of the 30 samples had not closed their first cycle within 160 us, so the row
had no value. Thirty samples of a whole cycle would take about 100 CPU-minutes.
The bench takes the first stop with BOOST low again, 11.7 mV sigma over the
same 30 samples' files, and the regulated mean stays on the pending list.

Bench source above a ramping supply
-----------------------------------

Both 1 ms power-on runs of ``make ramps`` stopped near VDD = 0.3 V (154 us at
tt, 182 us at ss) on a time step too small at node ``tl``, the output of a
bench inverter for the low trim inputs. Its input source held the final VDD
from t = 0 while the inverter's supply was still ramping, so its gate sat far
above its rails. The source now ramps with VDD. The 1 ms runs have not been
made again.

First command on a fresh clone
------------------------------

On a fresh clone ``make sim`` stopped after 2 s on every row with "there is
no file build/layout/wwb_pump.gds", because its target built the scans but
not the pump layout that every bench simulates. The target now depends on
``layout`` as well, and ``tests/test_make.py`` checks on a copied tree
without ``build/`` that a dry run of each bench target draws the layout and
writes the scans before its first ``signoff`` line. The next fresh-clone run
stopped after the system bench, because ``signoff sim`` exits non-zero when a
row is missed (ref_start, system_junction and system_oxide at tt) and make
did not go on to the supply bench. Both benches now go in one ``signoff sim``
call.

Idle pump in the model's leakage run
------------------------------------

The first well run of the model's extraction held the well with a source and
took the leakage from an operating point with every block on the well. It
gave 11.5 nA at 0.60 V at tt against 1.5 to 2.2 nA at 0.55 and 0.65 V, because
the pump's cross-coupled flying nodes have no defined operating point with the
pump idle. The leakage run now leaves the pump out. The model's unloaded
period at tt went from 120 us to 787 us, near the transistors' run, and its
unloaded error fell from 0.90 to 0.42 mV (``signoff sim ... model --corner
tt``).

Pump table point at ff
----------------------

The model's pump run with BOOST high at 0.55 V and ff stopped on a time step
too small at 1.14 us. The runs at 0.50 and 0.60 V complete, so the table's
point moved to 0.50 V. Gear integration got past the point but ran many times
slower.

One netlist for each mismatch sample
------------------------------------

The kit draws mismatch in netlist order, so the same block in another deck of
the same sample got another draw (VREF 0.6025 V against 0.5857 V for the same
seed). Every run of a sample in the model's mismatch record now uses the one
netlist of that sample, and the comparator runs leave out only the sense
stack at its end, which ``tests/test_model.py`` checks.

Clock gate in the pump-table run at ss and 70 C
-----------------------------------------------

In the model's pump-table run at ss, 1.62 V and 70 C, STEP stays high and
the pump makes no transfer, even from a start with Q, QB and D set. The
edge-select latch output LA is both the latch's feedback node and the driver
of QN, and it flips as the latch closes. The clock gate is not changed yet,
so the model's parameters at ss stop at 27 C (item clkgate-ss-hot).

BOOST on every deeper step of the control logic
-----------------------------------------------

In the first cut of wwb_ctrl, every move toward a deeper code raised DEEPEN,
which sets the clock gate's BOOST latch. BOOST also moves the trip about
60 mV shallow, more than one 15 mV step, so on a short deeper step the
comparator held the pump off until leakage had lifted the well past the
offset. In the logic bench around the model's plant at tt, READY came
2174 us after a one-code deeper step. DEEPEN is now raised only for a move
with more than four codes still to go, and READY then comes 645 us after a
one-code step, a whole limit cycle after the dwell (logic bench, model).

Forward bias inside the kit cells
---------------------------------

In a first cut of the whole circuit with a Yosys gate netlist of the logic,
the system bench at tt (schematic, pump extracted) read system_forward
0.524 V against 0.270 V before, at the keeper stack node a_600_413 of
sky130_fd_sc_hd__dlclkp_1, and 0.31 to 0.49 V at stack nodes of nine other
kit cells (five dfrtp_1 flops, a211o_1, nor2_1, xor2_1 and mux2_1). Decks of the kit's clock gates alone,
extracted from the kit's layout by Magic, at tt: with GATE changing just
after a CLK rise, as the logic drives it, the worst node is 0.28 V above VDD
for GATE edges of 2 to 500 ns; with GATE changing while CLK is low and the
enable latch is open, the input stack node a_381_369 rises 0.43 V above VDD
and an nfet stack node falls 0.43 V below VSS. dlclkp_2, dlclkp_4 and the
sdlclkp cells give the same 0.39 to 0.45 V. A rising gate couples through
the overlap capacitance of the device that it turns off into a stack node
of about 0.5 fF that no device then holds. The project's own cells carry a
MOS capacitor on such nodes (see "Stack nodes below VSS"); the kit's cells
cannot. Not mended: with the held stand-in in the system bench the row no
longer sees these nodes, and the EN edge bench, which simulates the gate
netlist, has its forward-bias row open for other causes (item control-logic).

Run time with the logic's gate netlist
--------------------------------------

The first routed netlist of the logic had 156 cells and 1666 devices, against
1352 devices in the rest of the system bench with its array. In the first cut
with a Yosys netlist, at tt, the system bench took 24.5 minutes against 8,
the supply bench 22 against 5, the ripple bench 12.6 against 1.3 and the EN
edge bench 6 against 0.5. With the routed netlist (28 hold buffers and 16
port buffers more) the system bench at tt did not finish within its 30
minutes, and the supply bench took 24.0 minutes. The logic alone, 30 us with
CLK running, spent 43 s in the transient, 4.3 ms an iteration, and 65 s more
in reading and expanding the kit cells. The system, extremes, trim,
trimtemp, mismatch and model benches therefore take the logic as it stands
in regulation (benches/wwb_ctrl_held.sp), and only
the supply, ripple and EN edge benches simulated the gate netlist. The
routed netlist now has 169 cells and 1852 devices, because its hold buffers
are clkdlybuf4s25_2 cells (see "Oxide of the kit's delay cells").

In the clean-clone run of .ci/run at ac19879, with that netlist, the ripple
bench took 21.6 minutes at tt and 18.4 at ss, and at ff it had not finished
after 53 minutes, against its time-out of 60; the run of .ci/run on
c201078, whose circuits equal those of ac19879, failed in its spec group;
the part of its output that is kept does not name the row. The ripple bench's
figure is set by the pump, the comparator and the clock gate, and the
logic's outputs stand still in regulation, so the ripple bench now takes
the stand-in too; the supply bench keeps the gate netlist, so that the
logic's current counts in the supply row, and so does the EN edge bench.
Why ff is so much slower than tt with the gate netlist was not analysed.

Oxide of the kit's delay cells
------------------------------

With the routed netlist of 156 cells, the EN edge bench at tt (signoff sim,
schematic, pump extracted) read en_edge_oxide 2.09 V against 1.98 V, where
it had read 1.96 V at tt without the logic (signoff sim at tt on the tree
before the logic, at the non-overlap generator's x3.m): the inner node a_391_47
of two dlygate4sd3_1 hold buffers, on the release synchroniser, fell below
VSS on the edge that EN's fall sends through them. Decks of single kit cells
extracted from the kit's layout, driven by buf_1 at tt, show the inner node
0.28 V below VSS for dlygate4sd3_1 and 0.30 V for clkdlybuf4s50_1, both with
0.5 um inner devices, against 0.17 V for clkdlybuf4s25_1 and 0.13 V for
clkdlybuf4s15_1. Three attempts, each an EN edge bench at tt (signoff sim,
schematic, pump extracted):

1. The dlygate4sd and clkdlybuf4s50 cells barred from hold repair: the flow
   took 41 clkdlybuf4s25_2, and the bench read 2.02 V of oxide at the inner
   node of a clkdlybuf4s25_1 port buffer, and 0.577 V of forward bias at an
   nfet stack node of an a311oi_1 (0.573 V before).
2. Every delay cell but clkdlybuf4s15 barred: hold repair stopped at its
   buffer limit during clock tree synthesis.
3. As 1, and no port buffers: 46 clkdlybuf4s25_2, and the bench read 2.19 V
   of oxide and 0.64 V of forward bias at the nfet stack nodes of a gate
   that a port then drives.

The flow keeps the first (flow/config.mk). The row stays open at tt, at the
kit cells' own nodes (en_edge_oxide in signoff/pending).

DEEPEN in the clock gate's BOOST latch
--------------------------------------

With DEEPEN added to the clock gate's BOOST latch (X20 a nand3 in place of a
nand2, the new input at the bottom of the stack), the clean-clone run of
.ci/run at a85a85f (schematic, pump extracted, the logic's stand-in in the
system, trimtemp and mismatch benches) read settle 171 us at tt against
146.1 us and main_tt 0.5718 V against 0.5734 V; the trimtemp bench at ss
stopped because its limit cycle at 0 C needed 3015 us against its 3000 us;
mismatch sample 29 gave no first stop with BOOST low; and system_forward at
ss rose from 0.350 to 0.418 V. The first three sat at an edge of their
limits before; the likely cause, not shown by a run, is the nand3's slower
pull-down, which moves the moment BOOST ends. The latch went back
to its nand2, and DEEPEN is not wired into the clock gate (item deepen-boost).
With the nand2 back, the clean-clone run of .ci/run at b263c9f still read a
limit cycle of 3256 us in the trimtemp bench at ss and no stop in mismatch
sample 29 (see "Mismatch sample 29 from a mid-rail operating point"), so of
the four only the settle time at tt (145.1 us at b263c9f) and system_forward
are shown to move with the nand3.

A time step too small at the stand-in's READY source
----------------------------------------------------

In the clean-clone run of .ci/run at ac19879, the extremes bench at fs
stopped in its regulated run at the deep code: ngspice's time step fell to
6e-20 s at 69.5 us, with the trouble named at the branch of the stand-in's
0 V source from READY to VDD. The deck, run again alone with the bench's
.spiceinit, stopped at the same time. The stand-in drove CODE, DEEPEN and
READY through ideal 0 V sources; with each output a 1 kilohm resistor, as
a driver's output resistance, the same deck ran to its end (100 us in 43 s).
The stand-in now uses the resistors.

Mismatch sample 29 from a mid-rail operating point
--------------------------------------------------

In the clean-clone runs of .ci/run at a85a85f, b263c9f and ac19879, mismatch
sample 29 gave no pump stop with BOOST low within its 100 us, so sigma had
29 of 30 samples. The operating point at t=0 of that sample's deck (the run
at ac19879, read from its log) had solved the clock gate's STEP toggle at
mid-rail: its rising-edge latch at 0.90 V, Q at 0.22 V, and the supply at
22 uA against 0.2 uA in the other samples. The pump did not step for about
30 us and the well had reached only 0.61 V at 100 us. The same deck with the
toggle preset by .ic to the state that the other samples' operating points
give (Q high, the rising-edge latch low) stopped at 24.3 us at a depth of
0.633 V; so did the deck with the stand-in's resistors and no preset. The
mismatch deck now presets the toggle. The other regulated decks leave it to
the operating point.
In the clean-clone run of .ci/run at a282c02, with both the preset and the
stand-in's resistors, sample 29's operating point matched the other
samples', yet the pump did not step for about 30 us and the well reached
0.60 V only at 99 us, with no stop in the run. So the sample stays open
(sigma in signoff/pending); its transient is fragile and the cause is not
found.

The dwell counter of the logic's gate netlist at transistor level
-----------------------------------------------------------------

The code_step bench (signoff sim at tt, schematic, pump extracted, the
routed gate netlist of the logic) steps TRIM from code 13 to 15 in
regulation. The applied code moved 13, 14, 15 with no other code, and READY
fell at the first edge after the change, but the two moves came 15 cycles
apart without a load on the well and 14 cycles apart with 50 nA added,
against the 16 of the RTL. The same netlist simulated in Icarus with the
kit's functional Verilog models, and the RTL, give 16 cycles. A deck of the
logic alone at tt, with ideal drivers and the extracted kit cells, showed
the dwell counter advancing by two at some edges (10 to 12, 14 to 0); the
same deck with the kit's reference SPICE in place of the extracted cells
released the logic about 30 cycles late. So at transistor level the gate
netlist does not yet follow its RTL, and the figure moves with the analog
conditions around it. In that deck of the logic alone (hsa compatibility
mode, as signoff runs ngspice) the dwell flops took the right value at each
rising edge of the gated clock, 10 to 11 at 31.0 us, but then a second value
at the falling edge of CLK, 11 to 12 at 31.5 us: their outputs moved within
0.5 ns of the port clock's fall, before the clock tree's leaves fell. So the
extracted flops pass data on the falling edge, or another path reaches them;
which of the two was not shown then. Without the load, READY did not rise
within the 110 us run, because it counts only a pump stop after the dwell
and the unloaded well needs about 0.6 ms at tt to relax through the
comparator's hysteresis; the bench now adds 50 nA, as the ripple bench
does, and READY rose 32.2 us after the TRIM change. The row code_step_dwell
stood open (signoff/pending) until the fix below.

Cause and fix. The flops are not at fault: a single extracted dfrtp_1 in a deck of its own
takes D at each rising edge and holds it through the falling edge. In the
failing runs the held latches of the dwell flops flipped in one accepted
time step of about half a nanosecond at the clock source's breakpoint, with
their own clock and reset at rest (code_step bench: 11 to 12 in a step of
0.48 ns at 31.5 us, then 13 at the next edge). ngspice's truncation-error
test with its default trtol of 7 accepted those steps; a tighter charge
tolerance did not help, trtol=1 or reltol=1e-4 did, and with trtol=1 the deck
of the logic alone on signoff's models moved the code 16 cycles apart
(doc/numerics.rst, "The logic's gate netlist"). The benches that simulate the
gate netlist now set trtol=1. Whether the run with the kit's reference SPICE,
30 cycles late, had the same cause was not run again.
