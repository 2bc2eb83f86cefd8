Design review
=============

The plan was reviewed before design work, and its fixes are part of the
architecture. A second reading of the fixed plan found two more cases. The
table gives each finding's failing case, its severity, what the design does
about it, and the bench or test that covers it. A bench named here is a
[[bench]] of ``signoff/wetwell.toml``; where it is not built yet, the case
stands on ``signoff/pending``. The figures of the failing cases are the
reviews' hand calculations, not simulations. The drift of 16 to 24 mV comes
from the schematic ``ref_block`` bench at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A switch gated from the 0-to-VDD phases leaks the well and lifts an
       idle flying node to +1.5 V, putting up to 3.5 V on a cross-coupled
       gate.
     - serious
     - Every pump switch is gated from the opposite flying node, both plates
       are low in the dead time, and transfer p-wells follow the lower
       terminal.
     - ``pump_block`` (rows ``pump_block_oxide``, ``pump_block_junction``,
       ``pump_block_forward``) at every corner; fault
       ``switch_gated_from_phase``; ``system_forward``.
   * - 2
     - The well's junction to the array deep n-well lifts VWELL with a 10 us
       VDD ramp until the array n+ conducts.
     - serious
     - ``wwb_clamp`` holds the well with a power-on nfet driven to VDD while
       REF_OK is low, and a ramp diode acts before VDD can drive any gate.
     - ``system`` (rows ``system_ramp_well``, ``system_forward``,
       ``settle``).
   * - 3
     - A 0.5 pF flying capacitor gives 35 to 40 mV of ripple at ff with 50 nA
       added.
     - serious
     - Weak half of 0.25 pF for regulation, strong half under BOOST, a
       decision before every clock edge.
     - ``ripple`` (row ``ripple``).
   * - 4
     - One 0.35 to 0.5 pF pump settles too late at ss.
     - serious
     - The strong half (0.6 pF) runs under BOOST until the first stop.
     - ``system`` (row ``settle`` at ss).
   * - 5
     - A diode-stack VREF drifts 37 to 70 mV from 27 to 70 C.
     - serious
     - VREF carries a PTAT term in ``wwb_ref``.
     - ``ref_block`` (printed ``drift_max_mv``); ``trimtemp`` (row
       ``trim_temp``: 8.6, 20.7 and 10.9 mV at tt, ss and ff in ``signoff sim``).
   * - 6
     - A coarse ratio trim with a fine current trim jumps by 52 mV between
       corners at the segment boundary.
     - serious
     - The trim is one exponential current DAC.
     - ``trim`` (row ``trim_step``).
   * - 7
     - Code 31 at 1.98 V puts 2.8 to 2.9 V across the array junctions.
     - serious
     - The specified span is -0.45 to -0.75 V; the extremes bench runs the
       codes nearest its ends.
     - ``extremes`` (rows ``write_read_shallow``, ``write_read_deep``,
       ``junction``, ``oxide``; 0 read errors at all five corners in
       ``signoff sim``; the stress rows are pending).
   * - 8
     - Seventeen free-running flops cost 440 nA.
     - serious
     - Two synchroniser flops run freely; the rest sit behind a kit clock
       gate.
     - ``supply`` once the control logic exists (pending).
   * - 9
     - Closed-loop trim runs exceed the CI time.
     - serious
     - The code table comes from trip levels; regulated runs end after their
       pump stops; bench CPU times are tabulated in README.md.
     - ``trim``; the CI run time.
   * - 10
     - EN falling 5 ns after a clock edge gives the pump a runt phase.
     - minor
     - ``wwb_clkgate`` latches EN and REF_OK with PUMP_REQ before each edge.
     - ``en_edge`` (rows ``en_edge_oxide``, ``en_edge_forward``,
       ``en_edge_junction``; it shows a runt strong-plate pulse from the
       BOOST latch, pending as ``en-edge-runt``).
   * - 11
     - At ss a cascode gated at VSS can't pull the clamp gate to the well, so
       the clamp never releases.
     - serious
     - The shifter's nfet cascodes take MIDN (near VDD/2) and its pfet
       cascodes MIDP (near 0.45 V).
     - ``system`` at ss.
   * - 12
     - EN falls at ff with the well at -0.76 V and the clamp gate goes to VDD:
       2.74 V of oxide.
     - serious
     - While clamping, the shifter limits the clamp gate to MIDN less a
       threshold; full VDD reaches only the power-on clamp, and only while
       REF_OK is low.
     - ``en_edge`` case 3, code 31 with the well at -0.76 V (row
       ``en_edge_junction``: 2.87 V at ff, pending).
   * - 13
     - The first edges after release at ff forward-bias a rising node's p+
       into an n-well at VSS.
     - serious
     - Each clamp n-well is switched to the higher of its node and VSS.
     - ``pump_block_forward``, ``system_forward``.
   * - 14
     - A fixed BOOST offset current is larger than the sense current at ss,
       0 C, and too small at ff.
     - serious
     - The offset is a width ratio of the sense stack's own devices: BOOST
       takes half of each upper device out of the stack, which scales with
       the stack current at every temperature.
     - ``system`` (row ``settle``).
   * - 15
     - A code four steps from the PTAT balance drifts 8 mV more.
     - serious
     - Drift is shown at the nominal code and six codes either side.
     - ``ref_block`` (printed ``drift_max_mv``, 16 to 24 mV); ``trimtemp``
       at the code each of tt, ss and ff trims to.
   * - A
     - The applied trim code has no defined value at power-on, and stepping
       it from a random start breaks the 150 us start-up.
     - serious
     - For the control logic: asynchronous reset while EN or REF_OK is low,
       TRIM loaded directly on release, only later changes stepped; its
       bench starts with EN high and random flop states.
     - ``control-logic`` (pending).
   * - B
     - A PTAT share per trim bit that cancels the step's slope also cancels
       the step, so trimmed codes away from balance drift.
     - serious
     - The reference derives the 0.60 V level from a diode biased by the
       geometric mean of core and replica currents; its steps are still
       close to PTAT.
     - ``ref_block`` drift at codes 8 and 20; ``trimtemp`` (row
       ``trim_temp``).

Review of the first cut
-----------------------

The first transistor-level cut was reviewed from its netlists and from reruns
of its benches. Each finding below names the bench and row that now cover it;
the figures are in the README's results and in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The reference starts in 338 us at ss and 302 us at sf, and codes 0 to
       3 take 0.6 to 1 ms to settle, so settle, ref_start and ripple fail at
       ss.
     - serious
     - ``wwb_ref`` drives VREF from short isolated output devices at four
       times the DAC current and pre-charges VREF at power-on, within 94 nA
       at tt; the cold corners are still slow.
     - ``ref_block`` (rows on start, one-code and span steps and current);
       ``system`` (rows ``settle``, ``ref_start``).
   * - R2
     - REF_OK rises before VDD reaches 90%, long before VREF is valid.
     - serious
     - REF_OK only once VREF is within 5% of its settled value.
     - ``ref_block`` (VREF error at the REF_OK edge); ``make ramps`` at 5 us
       and 1 ms ramps (``refok_error_pct``).
   * - R3
     - The trim bench's 20 us windows leave VREF unsettled, with no value at
       tt and ss and an even-odd alternation at ff.
     - serious
     - Every code's trip is taken with VREF from an operating point.
     - ``trim`` (rows ``trim_shallow``, ``trim_deep``, ``trim_step``); the
       alternation is shown to be settling in ``doc/failures.rst``.
   * - R4
     - Sigma is 25 to 26 mV, mostly the comparator's offset behind a first
       stage with a gain of about 2; one sample gives no figure.
     - serious
     - Block mismatch benches with their own rows; comparator and reference
       redesigned toward their budgets.
     - ``comp_mismatch``, ``sense_comp_mismatch``, ``ref_mismatch`` and
       ``mismatch`` (row ``sigma``).
   * - R5
     - A non-physical 9 V solution at a floating node of the reference's
       triode chain hides every junction and oxide figure of the scans.
     - serious
     - Clamp diodes bound every node of the core's triode chain and the two
       kick nodes; project rows on the system scan.
     - ``ref_block`` (internal nodes above VDD); ``system`` (rows
       ``system_junction``, ``system_oxide``); ``extremes`` (rows
       ``junction``, ``oxide``).
   * - R6
     - At ss and sf the pattern was read with the well at 0.35 V and 0.11 V.
     - serious
     - The depth at the pattern's start is printed and held within 5% of the
       regulated level.
     - ``system`` (row ``system_pattern_depth``); ``extremes`` (rows
       ``extremes_pattern_shallow``, ``extremes_pattern_deep``).
   * - R7
     - The forward-bias figure is worst at the array's write driver, a node
       of the load, and hides the pump's own rising-edge forward bias.
     - serious
     - The row holds the generator and the well's junctions; the load's
       figure is printed apart (``fwd_load_max_v``). Stack nodes of the
       nands no longer dip below VSS.
     - ``system`` (row ``system_forward``); ``extremes`` (row
       ``extremes_forward``); ``pump_block`` (row ``pump_block_forward``).
   * - R8
     - The perimeter-only well card carries 45% of the kit's saturation
       current for the well's area.
     - minor
     - Stated with the load in ``array/wwb_array.sp`` and the README.
     - the kit card's js and jsw.
   * - R9
     - The comparator's 0.6 to 0.8 us delay was not listed; the crossings
       row named clock-domain crossings.
     - minor
     - The delay is the project row ``comp_delay``, open in
       ``signoff/pending``; the crossings are ``make crossings``.
     - ``comp_block`` (row ``comp_delay``); ``make crossings``.
   * - C1, C2
     - The code where the PTAT term balances moves with the corner, so a
       corner trimmed away from it drifts beyond 25 mV.
     - serious
     - The drift is held at the code each of tt, ss and ff trims to.
     - ``ref_block`` (drift at each corner's trimmed code); ``trimtemp``
       (row ``trim_temp``).
   * - C3
     - A clamp n-well switched by a pfet gated at VSS turns on after the
       clamp, so the p+ conducts first (0.45 to 0.56 V).
     - serious
     - Not mended yet; listed in ``signoff/pending``.
     - ``pump_block`` (row ``pump_block_forward``); ``system_forward``.
   * - C4
     - A fast VDD ramp lifts the well past 0.5 V at ss before the clamp has
       gate drive.
     - serious
     - The clamp's ramp diode is ten times wider; the supported ramp range
       is stated and run at both ends.
     - ``system`` (row ``system_ramp_well``); ``extremes`` (row
       ``extremes_ramp_well``); ``make ramps``.
   * - C5
     - The largest trim step at ff and 70 C reaches 20.6 mV.
     - minor
     - Each corner is judged at its own temperature, with the ff step under
       18 mV as a block row.
     - ``trim`` (row ``trim_step`` at ff); ``ref_block`` (step rows).
   * - C6
     - A 0.3 pF weak half at high MIM moves an 80 pF well 6.5 mV a transfer.
     - minor
     - The weak half is 0.25 pF.
     - ``ripple`` (row ``ripple`` at ff).

Review of the corners landing
-----------------------------

The landing that drew the pump core and rebuilt the reference and the
comparator was read netlist by netlist, and its CI was run again on a clean
clone. Small decks of single blocks and a supply dip of the whole generator
were run beside it at tt, ss and ff. The figures of the failing cases come
from those runs: the run of .ci/run on a clean clone of 893a0c3 and the
review's decks beside it, with every block but the drawn pump core from its
schematic. The
table gives each finding with the run that will show it mended. A finding marked open stands with its figures in
``signoff/pending`` until the named rework lands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Status and fix
     - Covered by
   * - R10
     - The generator does not start at the cold corners: at 180 us the well
       is 0.11 V deep at ss and 0.08 V at sf. The reference's nodes after its
       replica run on about 0.09 nA at ss and 0 C, and the sense tap is reset
       to VSS, its own trip point.
     - serious
     - Open, taken by the cold-corner rework of the reference and the sense
       tap: every reference node on a few nA at ss and 0 C, the tap preset
       to its own level, the divider's capacitive ratio equal to the
       stack's.
     - ``system`` at ss and sf (rows ``settle``, ``system_pattern_depth``);
       ``ref_block`` at five corners; ``make ramps`` at 1 us and 1 ms.
   * - R11
     - REF_OK does not track VREF: at ss it rises with VREF 16% to 38% below
       its final value, because its timer runs from a core copy.
     - serious
     - Open, taken by the cold-corner rework: REF_OK from VREF itself, or
       from a timer charged by the current that sets VREF's time constant.
     - ``ref_block`` (row ``ref_block_ready``) at five corners; ``make
       ramps``.
   * - R12
     - main_tt reads 0.573 V against its 0.57 V bound and settle 146 us
       against 150 us at tt, so a small change fails either row.
     - serious
     - Open, taken by the cold-corner rework, whose faster start leaves a
       settled well in the 150 to 180 us window.
     - ``system`` at tt (rows ``main_tt``, ``settle``).
   * - R13
     - Trim steps grow at the top codes, because a two-diode stack needs
       about 570:1 of current over the span and leaves weak inversion:
       trim_step reads 20.5 mV at ss and ff.
     - serious
     - Open, taken by the cold-corner rework: a smaller current ratio (a
       three-diode stack, about 60:1) and a step at 27 C inside the window
       that the span at ss and the 18 mV step at ff allow.
     - ``ref_block`` (rows ``ref_block_step``, ``ref_block_step_ff``);
       ``trim`` at ss and ff (row ``trim_step``).
   * - R14
     - The long-channel delay stages of ``wwb_nonov`` dump channel charge
       into their outputs: 2.168 V and -0.17 V at ff, unchanged with tighter
       solver tolerances.
     - serious
     - Open, taken by the non-overlap and supply-dip rework: current-starved
       stages or slower input edges.
     - ``en_edge`` at ff and fs (row ``en_edge_oxide``); ``system`` (row
       ``system_oxide``).
   * - R15
     - The nor3 pfet stack nodes of ``wwb_nonov`` reach 2.06 V below VSS in
       the system run at ff; the event is not located.
     - serious
     - Open, taken by the non-overlap rework: those nodes saved in the
       system run at ff, the event found and its cause mended.
     - ``system`` at ff and fs (rows ``system_junction``,
       ``system_oxide``).
   * - R16
     - The EN edge bench's forward bias at ff reads 0.399 V with the default
       charge tolerance and 0.486 V with chgtol=1e-17.
     - serious
     - Open, taken by the non-overlap rework: every stress bench run again
       with chgtol and reltol ten times tighter, the tighter setting kept
       where a figure moves by more than 10 mV.
     - ``en_edge`` and ``system`` at ff; ``doc/numerics.rst``.
   * - R17
     - The pump's plate edges forward-bias the clamp n-wells by 0.35 to
       0.56 V after three recorded attempts, because each clamp is gated
       from the opposite node, which sits at the well.
     - serious
     - Open, taken by the pump clamp rework: each clamp and its n-well
       switch driven from an auxiliary node that swings from VSS to -VDD at
       any depth, and the core redrawn.
     - ``pump_block`` at ss (row ``pump_block_forward``); ``system_forward``
       at ss and sf; DRC and LVS of the redrawn core (``signoff/pump.toml``).
   * - R18
     - The clamp's level shifter leaves AH and BH floating when CLAMP turns
       XP1H off, and they rise above VDD: 2.91 V to the well at ff.
     - serious
     - Open, taken by the clamp shifter rework: a defined level for both
       nodes in every state.
     - ``en_edge`` at ff and fs (row ``en_edge_junction``).
   * - R19
     - The 8T cell's read-stack node floats above VDD: 2.85 V to the well at
       tt and 2.93 V at fs, against 2.40 V for VDD plus the depth.
     - serious
     - Open, taken by the load rework: the coupling found and the node held,
       or the figure stated as a limit of the load.
     - ``system`` at tt and fs (rows ``system_junction``, ``junction``).
   * - R20
     - The comparator's delay is 1.2 to 1.7 us at 2 mV against 0.5 us, and
       without bias at ss and sf its output rests at 'pump'.
     - minor
     - Open, taken by the cold-corner rework: smaller first-stage loads,
       more second-stage current, a long leaker that rests the output at
       'stop'.
     - ``comp_block`` at every corner (rows ``comp_delay``, ``comp_rest``).
   * - R21
     - The only circuit fault patches the drawn core's schematic and is
       caught by LVS alone; no planted slip in a schematic block moves a
       simulated figure.
     - minor
     - Mended: the fault ``trim_bits_swapped`` swaps TRIM0 and TRIM1 at the
       reference's input buffers. It breaks the monotonic code table, which
       fails the new row ``ref_block_step_min`` (smallest step at least
       7.5 mV, 12.5 to 16.9 mV over the five corners without the fault in
       schematic runs of ref_block at 3120b33,
       -16.9 mV at tt with it), and moves the code table that the model
       bench extracts.
     - ``signoff/wetwell.toml`` fault ``trim_bits_swapped``; ``model``.
   * - R22
     - A supply dip to 0.9 V for 20 us leaves the clamp's shifter released,
       so VDD's return lifts the well to +0.48 V and junctions hold it near
       +0.45 V for about 110 us; recovery is not shown.
     - serious
     - Open, taken by the supply-dip rework: the clamp returns to clamping
       whenever RUN falls, the well's rise on VDD's return stays under
       0.5 V, and recovery is shown to the end of the run.
     - a supply-dip bench at tt, ss and ff, with rows on the well's peak and
       its return to regulation.
   * - R23
     - An EN cycle at ss leaves the well clamped: the shifter stays in its
       clamping state after RUN rises and holds the well at VSS.
     - serious
     - Open, taken by the clamp shifter rework: a shifter that flips in both
       directions at every corner with margin.
     - an EN-cycle bench at tt, ss and ff, with a row on the time back to
       regulation.
