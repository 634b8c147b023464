Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the
architecture in hand. They worked concrete cases through it by hand and reported the faults they
could show. No circuit was simulated for the review itself. Each fault below is fixed in the
architecture, and the last column names the test or run that covers it now. Where that bench is not
built yet, the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At the slow corner the rings run near 60 counts a window. With 1% frequency sigma few pairs
       differ by more than two counts, so random challenges leave the macro rows with no judged bit,
       and a swapped sign would pass.
     - high
     - Ring sigma of at least 2% at typical and 1.5% at every corner (duty 0.4%). Challenges are
       taken from a survey of each seed's sixteen rings. The bench prints the bits it judged, and a
       run needs at least one (two at typical).
     - ``macro`` bench, rows ``macro_typ_checked`` and ``macro_corners_checked``; ``make survey``
       and its table in ``tests/cases/``
   * - 2
     - Five offset-binary trim bits span 15.5 steps each way. A 0.1% step reaches only 1.55%, while
       the range must cover the untrimmed offset, and the weight moves about 1.5 to 1 with the input
       pair's overdrive across corners.
     - medium
     - Step window 0.16 to 0.30% duty and range at least 2.5% each way at every corner, later
       narrowed to 0.24% by case 9.
     - ``trim`` bench prints step and range at every corner
   * - 3
     - A slow trip-voltage ramp lags in the comparator, always in the ramp's direction, and cannot
       reach the trips of codes 0 and 31.
     - medium
     - Trips are approached from both sides and averaged, the lag is printed, and each approach is
       resolved to 0.02% duty anywhere in the range.
     - ``trim`` and ``range`` benches; unit tests of the trip arithmetic in ``tests/``
   * - 4
     - At slow_cold with the MIM cap 10% low, a 5% mirror error and VREF 20 mV low, 35% duty takes a
       pump to 0.33 V, where the input pair has about 30 mV of overdrive and misses the 10 ns
       decision, so the latch repeats the previous bit.
     - high
     - Swing budgeted at VREF +/-200 mV, sources saturated with 0.32 V across them, input pair
       decides 5 mV within 10 ns from 0.32 V, SR latch cleared before each decision so a miss
       reads 0.
     - ``duty_range`` row at every corner; the passives-against-transistors run outside CI (not run
       yet, listed in ``signoff/pending``)
   * - 5
     - With START synchronised, DONE stays high for several cycles after START and shows the
       previous bits, so a tester that waits on DONE as a level reads each trim decision one step
       late.
     - low
     - START and CH are timed to CLK, DONE falls on the edge that samples START, bits are valid
       from DONE's rising edge.
     - The SystemVerilog tester of the ``macro`` bench waits for DONE to fall and rise; the logic
       bench case is not built yet
   * - 6
     - Two rings near 110 MHz give an edge every 0.3 ns, so the macro costs about ten times the
       CPU first estimated, and separate runs for each challenge and trim do not fit in CI.
     - high
     - One trim a run followed by all of its challenges, three challenges at typical and one at
       the other corners, faults on short rows only.
     - The README records the measured ngspice rate of the macro and the CI wall time
   * - 7
     - A synchronous 10-bit counter at 110 MHz costs about 65 uW a path in sg13g2 cells, so the
       logic alone passes its share of the 0.4 mW budget.
     - medium
     - Few flops at the oscillator rate (a two-bit prescaler under the upper bits).
     - ``power`` row, synthesised logic on transistors
   * - 8
     - Long-channel rings that fit the power budget give about 0.4% frequency sigma, too little
       for finding 1, while short-channel rings with MIM loads cost about 87 uW each.
     - medium
     - Near-minimum short-channel devices, stacked where power needs it, 50 uW a running ring.
     - ``osc`` bench with mismatch samples, and ``make survey``, which prints the frequency and
       duty sigma; ``power`` row

Second review of the plan
-------------------------

A second reading of the plan worked four more cases through the trim search, the START handshake and
the macro bench's references. They are numbered apart from the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The tester keeps the largest code that still gives DUTY_BIT = 1, so the residual lies
       anywhere within one step. With a 0.30% step a part can be left at 0.28%. A trim bench that
       picks the nearest code instead never shows this.
     - high
     - Trim step 0.16 to 0.24% at every corner with mismatch, and the ``trim`` bench chooses its
       code by the tester's rule.
     - ``trim`` bench (``offset_pct``, ``step_pct``); unit test of the tester's rule in
       ``tests/``
   * - R2
     - A tester that holds START until DONE rises makes level-sampling logic start the same pair
       again, so every later answer is stored one pair late.
     - high
     - START is accepted only when sampled high after being sampled low, and only in IDLE or
       DONE.
     - RTL of ``viora_logic``; the held-START case of the logic bench is not built yet and is
       listed in ``signoff/pending``
   * - R3
     - The macro bench took its reference frequencies with both rings of a pair running side by
       side, so coupling between rings would move the reference together with the bit and hide.
     - medium
     - Each chosen ring is measured in the same run with all other rings stopped, by a response
       that selects it on both paths, and those counts and duties set both thresholds and signs.
     - ``macro`` bench
   * - R4
     - At a corner with one challenge a seed, a dead duty path passes when both seeds expect
       DUTY_BIT = 0, because a cleared latch reads 0 and the trim ends at code 0.
     - high
     - Challenges are chosen with both differences above their thresholds, and at each corner the
       two seeds expect opposite values of each bit. The bench fails a run whose challenge does
       not meet this.
     - ``make survey`` table with its unit test; ``macro`` bench

Review of the first landing
---------------------------

The first whole-macro schematic was simulated at every corner and then read by one reviewer with no
part in the plan. Findings 9 to 12, 15 and 16 come from runs of what landed, 13 and 14 from the
reviewer's arithmetic. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - The tester keeps the largest code that leaves DUTY_BIT at 1, so its residual reaches the
       largest single step. At typical the worst of ten samples was 0.218% and at fast 0.202%
       against 0.25%, and the code-15-to-16 step was about 0.1% against an average of 0.23%,
       because bit 4's sixteen small units did not match bits 0 to 3.
     - high
     - Largest single step at most 0.20% at every corner with mismatch, trim units near 0.5 by
       0.5 um in one common-centroid array, and the ``trim`` bench prints the largest step it
       measured.
     - ``duty_offset_trimmed`` at all four corners, ``trim.max_step_pct`` printed by every trim
       sample
   * - 10
     - A row with samples runs at typical unless it names its corners, so the 0.25% limit was
       never judged at slow, slow_cold or fast.
     - high
     - The three trim rows name all four corners in the locked limits.
     - ``duty_offset_trimmed``, ``duty_offset_untrimmed`` and ``duty_offset_drift`` in CI
   * - 11
     - CI took 79 to 86 minutes, because the eight macro runs started after 40 minutes of block
       benches, and at 3 CPU minutes a trim sample the plan came to 68 minutes on eight cores.
     - high
     - Trim and range samples take one integration and a code sweep. Away from typical the macro
       confirms the surveyed code in two responses, and every run takes its references from a
       short run of the same netlist. The macro bench comes first in ``signoff/viora.toml``, but
       signoff starts its runs in the order of the locked rows, so the macro still starts after
       the trim and range samples. CI took 88 and 90 minutes, then 83 at commit 4ea2abe, where
       the runs away from typical take reltol 1e-4 (fast 50 minutes a run) and the power deck a
       100 ps step (34 minutes against 49), for about 546 CPU minutes in all. It stands in
       ``signoff/pending`` as ``ci_time`` and, for the order, ``ci_order``.
     - CI wall time printed by ``.ci/run``; the CPU table in the README from the CI run
   * - 12
     - Transients stopped with "timestep too small" at node ibias: 12 of 40 range samples at
       slow_cold, and 3 of 9 transients of the duty bench at fast with IBIAS at 11 uA.
     - high
     - Three recorded attempts on the bias (a 10 Mohm and 0.5 pF IBIAS source, 0.5 pF on the four
       bias lines, an NMOS in place of the zero-current rppd filter) each let a cut-down case run
       but not a run of many samples (``doc/design_notes.rst``). The cause lay in the comparator
       and is cured by pacing its decisions (row 17).
     - ``duty_trim_range`` with all 40 samples; the duty bench at 9 and 11 uA at every corner,
       outside CI, in the notes (on the paced, extracted path all 56 transients ran to their ends
       with no wrong decision)
   * - 13
     - With a 1.5% frequency sigma floor, the best of 120 pairs at 58 counts differs by about 3.1
       counts, so in 11% of seeds no pair passes both thresholds at the slow corner.
     - medium
     - Ring sigma stated in counts, at least 1.1 counts at every corner.
     - ``make survey`` table of frequency sigma at every corner (at least 1.31 counts at every
       corner for seeds 1 and 2)
   * - 14
     - Each kit device takes its mismatch draw in netlist order, so a ring expanded after an
       extracted duty path would be redrawn and the surveyed pairs would turn random.
     - medium
     - Oscillators and selectors come first in the top netlist. The survey's codes are rerun after
       a change of the duty path, and an off-plan bit fails the bench. The kit's cap_cmim takes a
       draw too, so no kit device of a bench may come before the macro (a bias pin capacitor did,
       and redrew every ring until it was moved).
     - ``scripts/gen_top.py`` order; the macro bench's plan check; the survey rerun recorded in
       the notes
   * - 15
     - Crossings had been run for the oscillator only, not for the duty path, the selector or a
       macro response.
     - medium
     - Each block's shortest bench runs once at the crossings outside CI, and is mended or listed.
     - ``make crossings`` and its table in ``doc/design_notes.rst``
   * - 16
     - The co-simulated tester and logic lost edges. 7 of 84 responses lasted 65 CLK cycles and
       counted 2 to 3 more on both paths, and at fast with reltol 1e-4 one ring on both paths
       counted 197 and 205, then 204 and 186.
     - high
     - CLK comes from a periodic source in the deck. The counts are held in the CLK domain until
       COMPARE, so the logic changes no output while the rings run (cause in
       ``doc/design_notes.rst``). The bench fails a run in which a response lasts other than 64
       CLK cycles or one ring on both paths counts more than one apart. d_cosim also dropped a
       GATE output whole with one ring on both paths, while the counts stayed right; OSC2 now
       enters the co-simulation 90 ps after OSC1, and the bench fails a run in which a response
       does not open and close each gate once or the ring edges under a gate differ from the
       tester's count.
     - the macro bench's response-length, same-ring and gate checks at every corner in CI
       (``tests/test_gate_check.py`` for the gate check); the replay of identical responses at
       reltol 1e-4 and the fast seed 2 decks with their gates saved, in the notes

Review of the third landing
---------------------------

What landed was read and then run on clean clones, with mismatch samples that no project run had
used, and the stops at node ibias were traced Newton iteration by Newton iteration. Findings 17 to
22 come from those runs. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - The stops named at node ibias (finding 12) are Newton divergence in the comparator, not a
       fault of the bias. Each began with a step of 110 to 540 ps taken while the StrongARM and
       its SR latch regenerated. The kit's PSP103 has no voltage limiting, so outp, outn or q left
       the rails by volts to megavolts, the next evaluation was NaN, and every shorter retry
       started from it. ibias is only the first node of the matrix. The three attempts of finding
       12 changed the bias and could not cure it.
     - high
     - Every deck that clocks the comparator forces short steps through each decision with a
       breakpoint source: corners every 200 ps from 0.2 to 14 ns after each rising comparator
       clock in the trim and range decks, every 125 ps from 0.2 to 11 ns in the duty, power and
       macro decks. The duty bench also limits its step to 0.5 ns, because two of its transients
       at fast stopped the same way behind an input edge in mid-window.
     - every trim and range sample runs to its end in CI (in design runs of the CI seeds on the
       extracted path, 40 of 40 trim and 40 of 40 range samples did); the duty bench at four
       corners; the cause in ``doc/design_notes.rst``
   * - 18
     - On the extracted duty path the trim and range benches found no trip: the TRIM1 lines
       couple about 0.9 fF into each integrating node in opposite senses, so a code change after
       the window moves the held V1 - V2 by 0.36 to 0.62 mV, and the short pump pulses of the
       probe staircase are no longer symmetric.
     - high
     - The benches plan each probe from the level measured after each code change and from the
       moves measured in the same sample. Each pump-output spine now runs between two VSS shield
       lines, so every net that switches with the code couples at most 0.23 fF to either
       integrating node and its two couplings differ by at most 0.052 fF (0.82 fF before).
     - ``duty_offset_trimmed`` at four corners and ``duty_trim_range`` on the extracted duty path
       in ``signoff/viora.toml`` (CI run of 2026-12-26 at commit 1c5f4cc, shielded path with the
       comparator's 9 um plates: every trim and range sample gave its figures, all 40 trim samples
       met with the worst at 0.142%, and 39 of 40 range samples were in range, the row's limit)
   * - 19
     - The extracted duty path cost 1.55 times its schematic, about half of the extra in 38
       shorted dummies with all four terminals on VSS.
     - medium
     - The benches simulate Magic's extraction less every device whose terminals sit on one net
       (``layout/drop_dummies.py``, run by ``make`` and given to signoff through its
       ``extracted`` key). Fingers stay as drawn.
     - ``tests/test_drop_dummies.py``; the gain deck at typ reads 9.169 mV/% and a pump offset of
       -4.487 mV on both netlists, in 3.7 minutes against 4.3 (``signoff sim
       signoff/viora_duty.toml duty --corner typ``, with ``-D extracted=`` for Magic's own)
   * - 20
     - signoff starts its runs in the order of the locked rows, not of the configuration's
       benches, so the macro runs started 26 minutes into CI and power 37 minutes in.
     - medium
     - The locked limits now list the longest runs first, and the project's copy follows them.
     - CI wall time printed by ``.ci/run``; the README's table of minutes
   * - 21
     - A pair's duty difference inside the window is not its standalone difference. One ring on
       both paths read up to 0.35% apart on OUT1 and OUT2, and a pair moved by up to 0.21% from
       its standalone difference, against the model row's 0.2%.
     - medium
     - The macro deck saves the nodes of the selected rings, and the design notes split the shift
       between the selector and the coupling of the two running rings. The model
       carries the path offset and the in-window shift from its own block runs.
     - the split in ``doc/design_notes.rst``; ``model_agreement``, which stands in
       ``signoff/pending`` until the model is built
   * - 22
     - IBIAS was an ideal 10 uA source in the macro, trim and duty benches.
     - low
     - One bias source in every bench: 10 uA from its own rail with 10 Mohm of output resistance
       and the pin's capacitance.
     - the decks and command benches in ``benches/``

Review of the model, logic and flow plan
----------------------------------------

The part not built yet (model, logic bench, flow and the last faults) and the revised CPU budget
were worked by hand by one reviewer with no part in the plan. No circuit was simulated for it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - A model pair drawn from the sigmas lands within 0.2% of one given transistor pair in only
       about one case in five, because the path offset and the in-window shift belong to the seed
       and the pair, not to the spread.
     - high
     - The instance that ``model_agreement`` compares is built from the same mismatch sample's
       block runs: each ring's own frequency and duty, each path's duty offset, and a coupling
       term fitted on other pairs and judged on a pair left out. The sigmas serve the 40-instance
       statistics only.
     - ``model_agreement`` at every corner with two samples (``benches/model.py`` builds the
       instance from its own sample's runs, but runs outside CI until it fits its budget,
       ``signoff/pending``)
   * - 24
     - The agreement row named no samples, so the rings would all have been identical, and the
       uniqueness and phi rows would have had no sigma to draw from.
     - high
     - The locked rows now give ``model_agreement`` two samples at each corner and ``uniqueness``
       and ``phi`` two at typical.
     - the locked limits; the model bench's printed seeds (outside CI, ``signoff/pending``)
   * - 25
     - A circuit slip moves the block runs and the transistors alike, so ``model_agreement``
       cannot catch the planted fault that must move a model figure.
     - high
     - The model's parameter step checks that what it measured lies where the model is valid
       (gain, path offset inside the trim range, ring frequency) and refuses to run otherwise.
       The planted circuit fault is a command fault that runs that step alone at typical.
     - the validity check and its tests in ``tests/test_model_bench.py``; the fault entry is not
       planted yet (``planted_faults`` in ``signoff/pending``)
   * - 26
     - The CPU table did not close on measured figures. At 2.2 CPU minutes a trim sample, times
       1.3 for extraction and 1.22 for pacing, the 80 trim and range samples alone came to about
       228 CPU minutes against 88.
     - high
     - A sample is budgeted in time points: about 4,000 for the window and 200 a paced decision.
       The tester's code takes its five decisions at the held level, each trip that a row reads is
       bracketed around its predicted value and resolved only as finely as the row reads it, and
       the duty bench runs seven transients in place of nine.
     - the README's table of minutes from the CI run; ``trim_speed`` and ``ci_time`` in
       ``signoff/pending`` while a sample costs more than its budget
   * - 27
     - Constraints on the oscillator clocks alone leave the ripple counter stages unclocked, and
       timing them as synchronous to CLK gives a false negative slack of about 1 ns.
     - medium
     - Each ripple stage is a generated clock, and CLK and the two oscillator families are
       asynchronous groups, because the window enters each path through its synchroniser and the
       counts are read long after it closes.
     - ``flow.setup_slack_ns`` and ``flow.hold_slack_ns`` over both corners (2.21 and 0.12 ns,
       ``signoff sim signoff/viora.toml flow`` at commit 7edc68c), and the unclocked check in
       the flow's log with its case in ``tests/test_flow.py``

Review of the fourth to sixth landings
--------------------------------------

What landed was run on clean clones with mismatch draws that no project run had used, and the CI
logs were read. Findings 28 to 33 belong to the model issue, and findings 30 and 34 to 38 to the
pump redesign that follows it. Rows whose fix is not built yet say so and stay in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 28
     - Duty and frequency read from a free-running ring were not converged at the macro's
       settings. Ring 0 at slow, sample 1, read 50.646% and 61.23 MHz at trap with reltol 1e-3
       against 50.045% and 61.65 MHz at gear with reltol 1e-5.
     - high
     - The references run at the trapezoidal rule with reltol 1e-5, where a rerun at 1e-6 moved
       every ring by less than 0.03% duty and 0.1% frequency. Gear and trap at reltol 1e-4, which
       the review took as converged, still read rings 0.15 to 0.3% slow. Each reference slot
       now measures 80 ns after 40, which pays for most of the tighter tolerance. The responses
       that give bits stay at trap with reltol 1e-3, and their in-window error against reruns at
       reltol 1e-5 is tabled.
     - the convergence table in ``doc/design_notes.rst`` (``make convergence``); the macro bench's
       references at those settings in CI
   * - 29
     - The references loaded each ring with both selectors, while a pair loads it with one, which
       moved a ring's node by up to -0.27%.
     - high
     - Each reference runs its ring on the path that it takes in the response, with the other
       selector parked on the stopped partner, and the trimmed ring on both paths, as the
       tester's responses run it (commit b04372d).
     - ``tests/test_macro_bench.py`` (slots and parking); the split that the macro bench prints for
       every response; the converged responses of the convergence table, whose ring nodes read
       within 0.01% of their references
   * - 30
     - The trim range held on the CI seeds and not on a second draw of 40 samples at slow_cold
       (37 in range, untrimmed sigma 0.76% against 0.59%).
     - high
     - Halve the random part of the untrimmed offset (the pump switches, saturated at slow_cold)
       with the gain restored, and wire the two pumps' mirror nodes alike (14.2 against 8.8 fF).
       Not built yet. It is the pump redesign after the model.
     - ``duty_trim_range`` on the CI seeds, and a second draw of 40 outside CI (not run yet,
       ``pump_offset`` in ``signoff/pending``)
   * - 31
     - The trim bench divided its offsets by the pump's current gain from long pulses, which reads
       9% high at typ and 14% at fast.
     - high
     - The trim bench runs one more 1 us window with the pumps 1% apart and divides by the gain at
       its own input. The pulse slews only plan the probes. Both gains are printed. The range
       bench keeps the pulse gain, because its row is a ratio. Still open: the 1% step reads the
       slope near equal duty, 6.95 mV/% at slow_cold against 8.60 over -2 to +4% (design notes,
       ``duty_gain_step`` in ``signoff/pending``).
     - ``tests/test_trim.py`` (known gain, factor of 2, sign, garbled windows); the trim bench
       at typ and fast, 10 samples each (commit f32bf9b), and the trim rows in CI
   * - 32
     - One trim sample failed its own confirmation at a near tie. The code came from the trip
       model, whose error reached 0.029%, more than the finest bracket.
     - medium
     - The code is the one that the five decisions at the held level give by the tester's rule,
       and its trip is then resolved finely. The model's code is printed beside it
       (``model_code``, ``model_error_pct``). A confirmation that fails still fails the sample.
     - ``tests/test_trim.py`` (a near tie where the model and the held decisions differ, and
       failed confirmations at both ends); 20 samples at typ and fast confirmed
   * - 33
     - The co-simulated logic reported time reversals that nothing read.
     - medium
     - The macro bench reads every reversal from ngspice's stderr, places it in its response and
       against the nearest gate edge, prints it and counts it (``time_reversals``). Every
       response's length, gates and counts are checked against the saved ring nodes, so a
       reversal that changed a count fails the run (commit b04372d).
     - ``tests/test_time_reversals.py`` (logs with and without reversals, placing, garbled
       lines); the macro bench's log in CI
   * - 34
     - The pump switches cannot be taken into triode at slow_cold by width. A saturated switch
       sets the cascode drain by its own Vgs, so the drain steps by the on/off threshold mismatch
       at every edge.
     - high
     - Size and draw each on/off switch pair for threshold matching, cut the drain's
       capacitance or switch at a node with full gate drive, and sweep the switches' Vds over the
       output range at every corner before layout. Not built yet.
     - the sweep in the design notes and ``duty_trim_range`` (not run yet, ``pump_offset`` in
       ``signoff/pending``)
   * - 35
     - The random offset may grow with the input frequency while every offset row is judged at
       50 MHz. The trim bench at 50, 100 and 200 MHz gave untrimmed sigmas of 0.42, 0.58 and
       0.92% at typ.
     - high
     - Run the window deck on the same samples at 50 MHz and at the rings' frequency at each
       corner, report both sigmas and size the range for the rings' frequency. Not built yet.
     - the table of untrimmed offsets at both frequencies in the design notes (not run yet,
       ``pump_offset`` in ``signoff/pending``)
   * - 36
     - A mean of 10 samples cannot judge a 0.05% systematic offset, and a 10-sample sigma judges
       0.4% poorly.
     - medium
     - Judge the systematic part on a window with the mismatch turned off at each corner and the
       sigma on the 40 range samples at slow_cold plus a second draw of 40. Not built yet.
     - the mismatch-free window at each corner in the notes (not run yet, ``pump_offset`` in
       ``signoff/pending``)
   * - 37
     - A follower that carries the pump's whole current costs accuracy (about 58 mV drain step
       with a 4 uA tail) or power (about 48 uW with a 20 uA tail).
     - medium
     - No follower unless its drain step at 250 MHz, power, stability and start-up have rows of
       their own. The switch fixes of finding 34 come first.
     - the follower's rows, if one is built (none is)
   * - 38
     - Raising the pump current to restore the gain leaves no swing margin at ss, -40 C with the
       passives at bcs.
     - low
     - Check the top and bottom of the swing at that crossing before any current is raised, and
       prefer cutting drain capacitance. Not built yet.
     - the crossing runs in the design notes (not rerun yet, ``pump_offset`` in
       ``signoff/pending``)
   * - 39
     - The datasheet omitted that START is first accepted on the fourth CLK edge after reset, the
       gain rows' 100 MHz inputs and the two-ring offset beyond the trimmed residual.
     - low
     - Stated where each is read.
     - documents only
