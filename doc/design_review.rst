Design review
=============

The review of the plan named eleven failing cases, a second review of the plan added two more, the review of the revised lock measurement added six (14 to 19), the review of the extracted core added one (20), and the review of the budget and the shifter added four (21 to 24). The rows keep the numbers of the shared review. The table-based sizing added a row of the project's own (P1). Each row gives the case, its severity, what the design does about it and the test or sign-off item that covers it. A case whose part is not built yet names the pending row that stands for it in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Load gates tied to VTUNE make the load source-gate voltage follow VDD, so a 100 mV step moves the ring by far more than the lock range.
     - high
     - The load gates hang on a diode-connected PMOS replica fed with a fixed share of IBIAS and the VTUNE transconductor current, with a MIM capacitor from that node to VDD. The sizing predicts the pushing at every corner from the output conductance of the fixed-share, VTUNE and bias devices in its tables, and ``gilds compare`` holds the prediction to the tuning bench's figure within a factor of 2. The extracted core still moves by 1.3 % to 2.7 % for 100 mV, which lies inside a third of the measured RF4 half range at every corner. The vstep bench counts no slip through a 100 mV step down and up at any corner, and none for 150 mV in a run outside CI (``doc/sizing.md``).
     - ``push_pct`` of the tuning bench and its prediction at every corner (step ``compare``); row ``vdd_step`` at every corner
   * - 2
     - A slip of a divide-by-4 moves the output by one input period, which a phase-jump count over half an output period misses.
     - high
     - The vstep bench unwraps the phase of every output crossing against the input from its locked value before the step and counts whole input periods moved, deciding at half an input period, and runs the lock test over the last 20 cycles of each 200-cycle window.
     - row ``vdd_step``; tests ``vstep-jump-down``, ``vstep-jump-up``, ``vstep-jump-short``, ``vstep-wrap``, ``vstep-drift``, ``vstep-not-locked``
   * - 3
     - A VTUNE point where the ring dies read as a low fmin and passed tuning_low.
     - high
     - The span is 0.3 V to 1.5 V, the fixed share keeps the loads on over it, and a point without full swing voids the sweep, which then prints failing values.
     - tests ``bench-dead-top``, ``bench-dead-bottom``, ``bench-amplitude``; tuning bench at every corner
   * - 4
     - A start pulse on a port moves only the common mode, so the ring starts late from round-off.
     - medium
     - A differential current kick into o1p and o1n, which are labelled in the layout. Settling is counted from the first crossing of 80 % of the final amplitude, and a run without it voids the sweep.
     - tests ``startup-schematic``, ``startup-extracted``; row ``startup``
   * - 5
     - The core alone has no OUT at VDDO/2.
     - low
     - The observed signal is a template setting, the zero crossing of O4P minus O4N for the core. The comparison with OUT waits for the top cell.
     - tuning bench; ``pmilfd4:spec:duty_outp``
   * - 6
     - With M5 and M6 in deep triode, a quarter width could widen the lock range instead of narrowing it.
     - high
     - The gates of M1 to M4 are AC coupled and biased from their own node vb2, which lifts sa and sb above the saturation voltage of M5 and M6 at every corner. The fault ``m56_quarter`` makes the sizing cut M5 and M6 to a quarter of their fingers. The sizing predicts that the ring then stops at every corner, and in the sign-off run of `.ci/run` on commit 3104b03 it gave no full swing at all five corners, so the rf4 bench printed a lock range of 0.
     - headroom bench and row ``m56_saturation``; fault ``m56_quarter`` (row ``rf4_lock_range``); test ``predict-m56-quarter``
   * - 7
     - A doubled load width could pass both tuning rows.
     - medium
     - Planted as ``pmos_load_double``, a patch that makes the sizing double the load fingers it derives. Before the entry ran, ``gilds predict`` on the faulted sizes gave a slow end of 1.84 GHz to 2.09 GHz at every corner and a stage gain at the fast end of 0.67 to 0.96 (1.80 GHz to 1.96 GHz and 0.65 to 0.96 on the re-sized core), below the square root of 2, so the row that catches it is tuning_low at all five corners. In the sign-off run the fast end stopped at every corner and the whole sweep at ss_hot and ff_hot, and tuning_low read 99 GHz at all five.
     - fault ``pmos_load_double``; its prediction in ``doc/sizing.md``
   * - 8
     - The sign-off budget fits in 60 minutes only with both cores busy.
     - high
     - Every bench runs at a 20 ps step with the KLU solver, which moved the tuning and lock figures by under 1 % of their limits against 10 ps, and the whole run was timed on two cores.
     - ``doc/budget.md``
   * - 9
     - The duty and vstep shares left out their VTUNE search, fault rebuilds and the direct-mixing runs.
     - medium
     - The rf4 bench counts its own VTUNE search (at most 5 runs, then 4 for each end of the window) in ``doc/budget.md``, as do its two fault entries and the rebuild of ``m56_quarter``. The vstep bench takes the first VTUNE that locks rather than the window search, and its cost with its search is in ``doc/budget.md``. The duty bench is not built.
     - ``doc/budget.md``; ``pmilfd4:spec:lock_mc``
   * - 10
     - Sizing for a fixed current needs far more node capacitance than the circuit has.
     - medium
     - ``gilds size`` derives the stage current from the node capacitance, swing and frequency (I = 2 pi f C V), closes the stack with M5 and M6 in saturation at ss_cold, and ``gilds predict`` states the core current at every corner, ff_cold included.
     - ``doc/sizing.md``; row ``core_current``; ``core_ma_max`` and ``m56_margin_mv`` in step ``compare``
   * - 11
     - Six bisection steps over 30 % resolve too coarsely near the 8 % limit.
     - medium
     - Each RF4 edge is sought by seven bisection steps between 4.0 GHz and 20 % away, which resolves 0.16 % of the centre, and each is then moved inward by the resolution of the lock test, 0.0625 %. The reported edge therefore lies up to about 0.22 % inside the true edge, and a true range up to about 8.4 % can print under 8 %. Each RF2 edge is sought in the same way between 2.0 GHz and 35 % away, which resolves 0.27 %, and is moved inward by 0.125 %.
     - rf4 and rf2 benches at every corner; tests ``rf4-range-above``, ``rf4-range-below``, ``rf4-edge-next-step``, ``rf4-edge-resolution``, ``rf2-range-above``, ``rf2-range-below``, ``rf2-step-outside``
   * - 12
     - A Monte Carlo sample without injection, whose free-running frequency ends within 0.25 % of 1.0 GHz, passes the lock test, so lock_mc cannot see a sample that fails to lock.
     - high
     - Not built: the duty bench must also require lock at the same VTUNE with the input 1 % above and 1 % below 4.0 GHz, where a free-running ring drifts by about 20 % of a period over the window. The lock test of the rf4 bench passes a free-running ring within 0.0625 % of the input over four, and the case ``rf4-free-running`` shows that such a ring at the first search point still prints the failing values, because its edges close to nothing.
     - test ``rf4-free-running``; ``pmilfd4:spec:lock_mc``
   * - 13
     - A large start pulse can keep a ring running that would not start from noise.
     - medium
     - Every run of the tuning bench starts from rest with a kick of 2 aC into o1p and out of o1n, which parts them by 0.11 mV to 0.12 mV on the schematic and by 0.35 mV to 0.42 mV on the extracted netlist (tt, both ends of VTUNE), at every corner and every VTUNE point including both ends, and must reach full swing within 15 ns.
     - row ``startup`` at every corner; test ``startup-extracted``
   * - 14
     - The VTUNE search of a lock bench stops at the first VTUNE that locks, which can be an end of the window in which the centre frequency locks. The divider then works next to a lock edge, so a good Monte Carlo sample fails the 1 % check and a supply step unlocks it.
     - high
     - The rf4 bench carries the bisection on to both ends of that window, to one part in 32 of the VTUNE span, checks the window's middle and seeks the edges there. The vstep bench moves VTUNE toward the middle, by a quarter of the narrowest predicted VTUNE window of RF4 lock (0.05 V), at most twice, when the step unlocks the divider; the duty bench, not built, will do the same when one side of its check fails.
     - tests ``rf4-window-first``, ``rf4-narrow-window``, ``vstep-move-up``, ``vstep-move-down``; rf4 bench at every corner; ``pmilfd4:spec:lock_mc``
   * - 15
     - At the measured cost of an extracted run, the lock, step and duty benches with their faults need more than the CI time on two cores.
     - high
     - The 20 ps step was measured against 10 ps on the extracted core and kept for the tuning and lock benches. ``alter`` on the VTUNE source was not taken, because a 5 ns run at tt cost 1.58 s with ``alterparam`` and ``reset`` and 2.10 s with ``alter``, and a whole deck with one run loaded and ran in under 3 s, not the 15 s load of the plan. ``doc/budget.md`` keeps the cost of every bench and fault and the CI wall time on two cores.
     - ``doc/budget.md``; CI wall time on two cores
   * - 16
     - One bisection step outside a lock edge the phase creeps so slowly that the lock test passes about a third of such runs, which can report a range wider than the true one.
     - medium
     - The lock test needs each of 10 observed intervals to be four input periods within 1 % and the phase to move by under 0.025 input periods over them, after 10 settling cycles. One edge step outside an edge the phase creeps by at least 0.05 input periods over the window, twice the limit, and each edge is reported inward by the test's resolution, 0.0625 %. A behavioural stand-in that follows Adler's equation holds this at both edges.
     - tests ``rf4-step-outside``, ``rf4-edge-next-step``, ``rf4-edge-resolution``
   * - 17
     - A factor-of-2 check on the VTUNE of lock passes a sizing with no pull model or a reversed one.
     - medium
     - ``gilds compare`` holds the pull, ``vtune_lock`` of the rf4 bench less ``vtune_1g`` of the tuning bench, against the predicted pull at every corner, and fails on a wrong sign, a ratio outside 0.5 to 2 or a corner without lock.
     - step ``compare``; tests ``compare-pull-limits``, ``compare-pull-sign``, ``compare-pull-measured-sign``, ``compare-no-lock-pull``, ``predict-pull``, ``rf4-pull``
   * - 18
     - With the gate voltage of M5 and M6 held by the IBIAS diode, a quarter width cuts the injected and the ring current alike, so the lock range can fail only because the ring stops.
     - medium
     - The sizing predicted the faulted figures before the entry ran: M5 and M6 carry a quarter of the current, the stage gain falls under the square root of 2 at every VTUNE point and corner, and the ring stops, so the row fails by a ring that no longer runs and not by a smaller range (``doc/sizing.md``). The entry measured this in the CI run of commit 3104b03.
     - fault ``m56_quarter``; test ``predict-m56-quarter``
   * - 19
     - Probe runs found frequencies and differential offsets of the core that followed the size of the start kick and held for as long as they were simulated, which read as several stable oscillation states.
     - high
     - The states came from the kick source, not the circuit. Written as a pulse of width 0, the kick stayed at its peak for the whole run, because ngspice takes that width as the stop time. Every kick is now a current triangle of 20 ps, and from such kicks, a common-mode kick and a VDD ramp the core settles to one state at every corner and VTUNE point.
     - rows ``state_spread`` and ``state_offset`` at every corner; fault ``held_kick``; tests ``states-*``
   * - 20
     - The supply and bias routing of the extracted core moved its rest point: VDD inside the core sat up to 16 mV below its pin and VSS up to 17 mV above, because the core current returned round the tap rings, and IBIAS and vlg moved by 18 mV and 19 mV. The extracted netlist held 1,844 resistors on VSS, and a probe with that net shorted ran a transient in a third of the time.
     - high
     - The core current returns over a ground bus, a ground bar and a metal 3 trunk, and comes from a metal 3 supply bar and a column beside each load; every tap ring is tied once and carries no supply current, and the DC current of vlg no longer flows where the load gates take their voltage (``doc/layout.md``). The supply wiring sits within 0.4 mV of VDD and 0.9 mV of VSS on the earlier sizes and within 1.4 mV and 1.1 mV on the re-sized core. The nets still move by up to 21 mV (23 mV re-sized) through the drain and source resistance that extraction gives each device, so the rest-point check stays open in ``signoff/pending``. The VSS net now extracts with 1,273 resistors and the tuning deck costs 12 % less a simulated ns, not the half that was the target, because most of the remaining loops of VSS come from the p-well's body links and the contacts of the tap rings (``doc/budget.md``).
     - step ``restcheck`` in ``make test`` (tests ``restcheck-*``), open as ``gilds:restcheck``; ``gilds cost`` (tests ``cost-*``)
   * - 21
     - The budget's target column sums to 97 to 120 CPU-minutes against the 100 of two cores once rf2 is costed like rf4, shifter_nmos re-runs the duty bench and ilfd4_direct runs the rf4 bench, and every figure was a cost of the core while the benches were to move to the top cell.
     - high
     - The core's benches stay on the extracted core and load stage 4 with two copies of the shifter's receiver on a supply of their own (VDDO), as the top cell will. The shifter has its own bench on the extracted shifter alone, and the fault ``shifter_nmos`` re-runs only that bench. ``doc/budget.md`` gives the cost of the shifter bench and of the extracted shifter a simulated ns. The top cell, the duty bench, the Monte Carlo rows and ilfd4_direct are not built, and their cost is measured when they are.
     - ``doc/budget.md``; CI wall time on two cores; the top cell and its benches in the next issue
   * - 22
     - A Monte Carlo sample passed lock_mc when it locked at 3.96, 4.00 and 4.04 GHz at one VTUNE, which any range of 2 % shows, so a sample whose mismatch left a 5 % range passed although rf4_lock_range asks 8 %.
     - medium
     - The duty bench, which will test 3.84, 4.00 and 4.16 GHz at one VTUNE, is not built yet.
     - ``pmilfd4:spec:lock_mc`` in ``signoff/pending``
   * - 23
     - A step on VDD alone moves the shifter's input common mode from 1.3 V to 1.7 V against a fixed VDDO, past the input range of an NMOS pair with PMOS loads near 1.6 V.
     - medium
     - The shifter's receiver is AC coupled and self-biased, so the common mode sets no term of its duty cycle, and its bench runs both ends of the common-mode range at every corner. The amplifier that was weighed against it is predicted within 12 mV of leaving saturation at 1.7 V at ss_cold (``doc/shifter.md``). The vstep bench steps VDD alone, and the receivers that load stage 4 stay on VDDO. Counting slips on OUT needs the top cell.
     - shifter bench at every corner; rows ``shifter_duty_outp`` and ``shifter_duty_outn``; vstep on the top cell in the next issue
   * - 24
     - A mis-sized shifter NMOS planted through the design input changes both polarities alike, so halving the input pair lowers the gain and leaves the duty cycle, and the sizing had no duty figure with which to predict the catch.
     - medium
     - The sizing predicts the duty cycle from the receiver's offset, the second inverter's threshold and the rise-fall delay of each stage, held against ngspice with a deliberate imbalance. The fault changes the last NMOS of the OUT path only, through the helper from which both the netlist and the layout take each path's sizes, at one finger of five, which the prediction places at 58.6 % to 67.7 % at every corner.
     - fault ``shifter_nmos`` on row ``shifter_duty_outp``; tests ``predict-shifter-imbalance``, ``predict-shifter-fault``
   * - P1
     - Sizes derived from interpolated device tables can be off wherever the tables or their interpolation are.
     - medium
     - The tables are swept from the kit's combined library at every corner, and a table that is missing, cut, of another corner or garbled is refused with its file and line. One test holds the interpolated ID, gm, gds and gate capacitance of each device to an ngspice operating point off the grid, at tt and ss_cold, within 2 %. The drain and source junctions are summed over each finger's area, perimeter and gate edge as the netlist gives them, from a junction table whose sum is held to the device table and to an ngspice operating point within 1 %, and the poly resistors are read with their ends; until the re-sizing of 2026-12-25 the inner drain strips of the pair counted at a quarter of their area without their gate edge, and the resistors' ends were folded into the sheet (``doc/sizing.md``). ``gilds compare`` then holds every prediction to the extracted figure within a factor of 2 at every corner.
     - tests ``tables-*``, ``predict-junction``, ``predict-resistance``; step ``compare``
