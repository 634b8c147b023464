Design notes
============

Each design failure met while building the macro is kept here with its cause and its fix. Figures
name the bench and corner that gave them. None comes from a model. Figures of the drawn duty path
come from its extracted netlist where a bullet says so, the rest from schematic netlists.

Oscillator
----------

- A ring with two-transistor stacks in every stage gave only 1.5% frequency sigma at typical. The
  stack averages two draws, so its threshold mismatch falls by about the square root of two. We went
  back to single minimum devices (0.15 um by 0.13 um), which fit the power budget at 43 uW.
- Loading only two of the five nodes raised the sigma to 3.1%, but the ring then took 60 uW and ran
  at 36% duty, so every node carries the same 43 fF cap_cmim instead.
- Frequency sigma at typical is 1.89% over 60 seeds of the ring alone, under the 2% that the
  architecture budgets. It is 1.8 to 2.4% at the other corners, above their 1.5% floor. No variant
  within 50 uW and near 50% duty did better, so the shortfall stands on the pending list.
- Seeds 1 to 10 happen to read low (1.0% at typical), so a 10-sample mismatch run understates the
  ring's spread by about half. Spread figures are therefore taken from the longer runs.

Selector
--------

- The first output buffer gave a 158 ps edge at the slow corner. The second stage was widened to
  2 um and 4 um, which gives 142 ps at slow and 92 ps at typical.
- A pull-down on the shared node, meant to hold it while nothing is selected, moved the path's duty
  from -0.12% to -0.59% and added 62 ps of delay. It was removed. The sequencer keeps one select
  line asserted instead, so the shared node is never left floating.

Duty path
---------

- The trim weight spread 2.4 to 1 across corners at first. The input pair sat near strong
  inversion at fast with a strong tail, and short trim units lost inversion at ss and -40 C. A
  current-limiting 1u/0.5u tail, a 16u/1u pair and 0.15u/0.35u units bring it to about 1.5 to 1,
  the pair's own kT/q spread between slow_cold and slow.
- With a 0.3u/1u tail the comparator took 14 ns to decide at 0.32 V common mode at slow_cold. The
  1u/0.5u tail brings it to 4.9 ns.
- Minimum reset switches left 70 mV of V1 - V2 after 140 ns at slow_cold, because a mid-rail
  transmission gate is near threshold there. 8u/0.5u switches settle it within 60 ns.
- The trim step is 0.23% at typical but only 0.155% at slow_cold, under the 0.16% floor, and the
  range there ends at -2.31 to -2.39%, short of 2.5%. The step from code 15 to 16 is also only
  about 0.1% at typical against 0.23% from 14 to 15, so the MSB unit is mismatched against the
  lower bits. At typical the tester's rule leaves 0.21 to 0.22% (codes 14 of seeds 1 and 2), near
  the 0.25% limit. Both stand on the pending list until the trim array is resized.
- The first ``in_range`` test compared the untrimmed offset with the centre of the offsets at
  codes 0 and 31. Those offsets already contain the untrimmed offset, so the answer was always 1. It
  now asks whether zero lies in the middle 90% of the span between the offsets at codes 31 and 0,
  that is whether the codes can cancel the offset with margin.
- The first trim bench took 8 CPU minutes a sample at typical and 14 at the other corners, where it
  characterised the path a second time at 27 C. The 27 C code now comes from one equal-duty
  integration and the tester's decisions on the held difference, fine two-way trips are taken at
  codes 0, 15, 16 and 31 and the chosen codes only, and each decision shares its edges with the
  next move. A sample now takes 3 to 4 CPU minutes with the trip resolved to 0.02% duty.
- At slow_cold the first time point failed at IBIAS in the trim decks. A 100 fF pad cap on IBIAS
  did not cure it. ``.option rshunt=1e12`` cured it for seeds 1 and 2 and moved no figure by more
  than 1e-4%, but not for every seed (below).

- In the first whole CI run, 12 of the 40 range samples at slow_cold stopped with "timestep too
  small" in one of their decks, each time near a comparator decision. ngspice names IBIAS as the
  node in trouble, but a rerun of sample 11 that saved it shows IBIAS steady at 0.5576 V up to the
  stop, so the fault is one of convergence in the bench and not an oscillation of the bias. The 28
  samples that ran all gave ``in_range = 1``. Feeding IBIAS from a 10 Mohm source with about
  0.5 pF on the pin let sample 11 run through, but in a 40-sample rerun samples 4, 6 and 8 stopped
  in the same way, so that change was not kept. The row stands on the pending list until the cause
  is found.

- The code-15-to-16 step of the first trim array was short by design, not only by mismatch. Each
  unit takes its channel charge through its driver while the integrating node falls, and the
  shared minimum inverter of the INP side (and the pin resistance on the INN side) let the
  source and drain follow, more for sixteen units than for one. In a nominal comparator deck the
  15-to-16 step was 0.68 of the average step. Every bit now has its own final inverter on each
  side, 0.5 um wide a unit, and the 15-to-16 step equals the average (1.538 against 1.537 mV at
  typ).
- The units are now 0.5 by 0.5 um for matching. Their weight is brought back down by loading each
  integrating node with about 150 fF of cap_cmim (250 fF in all), and the input pair is three
  times wider (48u/1u) so the low common-mode decision stays fast (8.1 ns at 0.32 V, slow_cold,
  nominal deck). The average step is now about 0.15% at typ and fast, 0.14% at slow and 0.10% at
  slow_cold.
- With the heavier integrating nodes a 0.5 um precharge left memory when the comparator was
  clocked back to back, so decisions alternated and V1 - V2 was kicked by about 0.4 mV. The
  precharge devices of intp and intn are now 2 um, and the bench leaves 10 ns low between
  decisions. The lag is now at most 0.015% duty.
- At slow_cold a +6 mV input at 0.95 V common mode was decided 0 in a nominal comparator deck, for
  the old and the new sizes alike, because both integrating nodes fall to about 0.09 V before the
  latch resolves. The pumps stay between 0.39 and 0.69 V at slow_cold in the duty bench, so no
  row reaches it, but the architecture's 0.32 to 0.95 V range is not met at its top.
- The trim bench was rewritten around one held integration. One 1 us window of equal duty saves
  every node, and each later run starts from that state with ``.ic`` (without ``uic``, which left
  the kit models' internal nodes at zero and made the pump slews 40% low). Each run clocks the
  tester's next trial code on the held level and probes every open trip once with pump pulses,
  so five runs give the tester's code, and the bit weights come from codes 15, 16, 17, 18, 20 and
  24 resolved to 0.02% duty. Within about 0.2 mV of a trip decisions come late and read 0, so a
  trip is taken as the single change that disagrees with the fewest decisions. A sample takes 1.5
  to 4.3 CPU minutes (range at slow_cold median 1.9, trim at fast median 2.7), short of the 1
  minute aimed at. Each window costs about 4,000 time points and each decision with its move about
  160.
- Transients still stop with "timestep too small" at node ibias, always during a comparator
  decision taken with a long time step: 6 of 40 range samples at slow_cold, trim sample 6 at fast
  and trim sample 2 at slow_cold in design runs. The duty bench at fast with IBIAS at 11 uA
  stopped in 2 of its 9 transients on the first-landing circuit. Three fixes were tried, and none
  cured it in a run of many samples. The first landing fed IBIAS from 10 Mohm with 0.5 pF on the
  pin. Then 0.5 pF of cap_cmim went on VBN, VBNC, VBP and VBPC, which the pump switches kick by up
  to 12 mV at every edge. Last, an NMOS took the place of the zero-current rppd that filtered
  VBNC, which cured the one sample that had been cut down to an 11 s reproducer. In that reproducer any small change (the
  pin capacitance, 0.5 pF on IBIAS, the filter) lets the run through, so only a run of many
  samples judges a fix, and the cause is not found yet. The decoupling and the NMOS filter are
  kept, because they quiet the bias lines.
- Diagnostics of the stop, run after the three attempts and changing no design file. With the
  probe runs of the trim bench at reltol 1e-3 (the windows kept at 1e-4), five of eight samples
  (two at each corner) stopped at node ibias and the other three found no clean fine crossing, so
  a looser probe tolerance is no way to a faster bench, and the stop grows with the time step.
  Every stop came about 0.7 ns after a rising comparator clock, with Newton failing down to a
  step of 6e-21 s. An ideal 10 kohm in place of the rppd ``xrn1`` did not cure it (slow sample 2
  stopped the same way). Five cut-down decks of those stops each ran through under any of three
  unrelated changes (``xrn1`` ideal, the IBIAS pin cap 7.9 um in place of 8 um, one VREF divider
  resistor ideal), which confirms that a single deck cannot judge a fix.
- Cause of the stops, found in the review of the third landing (``doc/design_review.rst``, row
  17). A watcher that printed every node at every Newton iteration showed each stop beginning in
  one attempt with a step of 110 to 540 ps, taken 1.4 to 3.4 ns after the comparator clock's edge
  while the StrongARM and its SR latch regenerate. The kit's PSP103 has no voltage limiting, so
  the update threw outp, outn or q far past the rails (q went to -40 V and then on to 1e7 V), the
  next evaluation was NaN, and ngspice started every shorter retry from that NaN until the step
  fell to 1e-19 s. ngspice names ibias only because it is the first node of the matrix after VDD.
  The three attempts above changed the bias, so none could cure it.
- Fix: every deck that clocks the comparator carries a breakpoint source, a PWL voltage on a
  node of its own through a resistor to ground, whose corners force short steps through each
  decision. ngspice then holds the step near half the corner spacing. In the trim and range
  decks the corners fall every 200 ps from 0.2 to 14 ns after each rising CMP: near a trip DOUT
  settles up to 9.96 ns after the clock, so a 10 ns span left no margin, and DOUT is read at
  15 ns. On a typical deck of seven decisions a decision cost 0.84 s more at 125 ps over 10 ns,
  0.43 s at 200 ps and 0.15 s at 250 ps over 6 ns. The duty, power and macro decks take corners
  every 125 ps from 0.2 to 11 ns after the clock edge that raises the comparator clock, and the
  macro bench fails a deck whose comparator clock comes outside its corners. In design runs on
  the extracted duty path, 110 trim and range samples ran to their ends with no stop, and so did
  the power deck and every macro deck. The duty bench at fast still stopped in mid-window, away
  from any decision (Drawn duty path, below).
- The duty bench ran once with IBIAS at 9 and 11 uA at every corner (``signoff sim
  signoff/viora.toml duty --corner typ,slow,slow_cold,fast --at ibias_ua=9,11``, schematic, no
  mismatch). Every run that ended met every row, and the gain follows the bias current. At fast
  with 11 uA, 2 of the 9 transients stopped with timestep too small at node ibias, at 242 ns and
  497 ns, in the middle of the integration window and not at a comparator decision.

  ========== ======= ================ ================= =============== ================
  Corner     IBIAS   Gain (mV/%)      Wrong decisions   Linearity (%)   50 vs 250 MHz (%)
  ========== ======= ================ ================= =============== ================
  typ        9 uA    8.79             0                 0.168           0.045
  typ        11 uA   10.79            0                 0.169           0.059
  slow       9 uA    8.31             0                 0.137           0.140
  slow       11 uA   10.02            0                 0.189           0.154
  slow_cold  9 uA    8.59             0                 0.043           0.261
  slow_cold  11 uA   10.48            0                 0.053           0.244
  fast       9 uA    9.29             0                 0.187           -0.047
  fast       11 uA   stopped          stopped           stopped         stopped
  ========== ======= ================ ================= =============== ================

- The sweep ran again on the paced, extracted duty path (``signoff sim signoff/viora.toml duty
  --corner typ,slow,slow_cold,fast --at ibias_ua=9,11`` on commit dd7a23c, before the shields,
  with the 0.5 ns step limit and gear). All 56 transients ran to their ends, none decided wrong,
  and the gain follows the bias current. At 9 uA the gain at slow is 7.86 mV/%, under the 8 mV/%
  that the specification asks at the nominal 10 uA.

  ========== ======= ================ ================= =============== ================
  Corner     IBIAS   Gain (mV/%)      Wrong decisions   Linearity (%)   50 vs 250 MHz (%)
  ========== ======= ================ ================= =============== ================
  typ        9 uA    8.07             0                 0.239           -1.080
  typ        11 uA   9.94             0                 0.220           -0.948
  slow       9 uA    7.86             0                 0.260           -0.788
  slow       11 uA   9.52             0                 0.297           -0.663
  slow_cold  9 uA    8.10             0                 0.281           -0.903
  slow_cold  11 uA   9.88             0                 0.268           -0.778
  fast       9 uA    8.28             0                 0.229           -1.396
  fast       11 uA   10.24            0                 0.195           -1.234
  ========== ======= ================ ================= =============== ================

- One typical trim sample ended on the bench's own check (sample 9 in the design runs, sample 3
  in a later run of 10 samples at typ, slow_cold and fast): the chosen code 19 decided 0 at the
  held level, and so did code 20. The tester's rule and the weight model disagree there, and the sample
  is a listed miss.

Drawn duty path
---------------

- In tall PMOS rows a 1 um ntap1 left a neck under 1 um between its own buried layer and the one
  that the well generates (NBL.a). Each tap is now drawn as tall as its row, so the two merge.
- Via landings of 0.29 um were under the Metal1 minimum area (M1.d), and ring contacts placed by
  division fell off the 5 nm grid. Landings are now 0.31 um and every box is snapped.
- With every spine to the right of the rows, intp and intn carried about 310 fF of wire and the
  cascode drains about 45 fF. Spines now run beside their pins, and each cascode sits in one piece
  beside its switches.
- A 1.1 fF imbalance between intp and intn gave 3 wrong decisions at typ and 2 at slow_cold at
  code 15. Every row and channel is now mirrored about one axis, which brings the imbalance to
  0.1 fF (56.5 against 56.6 fF extracted).
- A strap on pump 1's mirror node ran beside pump 2's switching net and pumped charge into it at
  every cycle, which gave 45 mV between V1 and V2 at equal duty. Straps now go only to nets with
  halves on both sides, in the quietest channel. About 2 mV remains (pump 1's mirror node carries
  14.2 fF of wire against 8.8 fF on pump 2), and the trim takes it up.
- Loops over Python sets made the GDS differ from run to run with the hash seed. The loops are
  sorted, and three hash seeds give the same GDS.
- On the extracted netlist the duty bench reads a gain of 9.00 mV/% at typ and 8.98 at slow_cold
  (limit 8), with no wrong decision, but a frequency shift of -1.03% and a linearity of 0.44%
  against 0.05% and 0.17% on the schematic. The cascode drain wiring, shared with the plate at
  every edge, is the likely cause. Both figures are reported only.
- The drawn path's own run at fast did not end inside its time limit on a loaded machine. One
  1.23 us transient of the duty bench at fast, run beside seven other simulations, took 413 s on
  the extracted netlist against 269 s on the schematic (962 coupling capacitors, many under
  1 aF), so the nine-transient bench took about an hour there. Its row is the gain alone, so
  ``signoff/viora_duty.toml`` now runs ``benches/duty_gain.sp``: two transients that put 35% on
  one pump and 65% on the other and then the reverse, whose four points give the slope with the
  pumps' offset cancelled. Both duty decks share ``benches/duty_fixture.sp``. On the extracted
  netlist at typ it reads 9.17 mV/% and a pump offset of -4.5 mV (``signoff sim
  signoff/viora_duty.toml duty --corner typ``, 4.7 minutes of wall time), against 9.00 from the
  nine-point fit of the whole bench, whose 0.44% linearity accounts for the difference.
- Every bench now simulates the drawn path as extracted, through signoff's ``extracted`` key:
  Magic's netlist less its 38 shorted dummies (``layout/drop_dummies.py``, run by ``make``).
  The gain deck at typ gives 9.169 mV/% and a pump offset of -4.487 mV on both netlists, in 3.7
  minutes against 4.3 (``signoff sim signoff/viora_duty.toml duty --corner typ``, and with ``-D
  extracted=`` for Magic's own).
- On the extracted path the trim and range benches found no trip at first. The TRIM1 lines couple
  about 0.9 fF into each integrating node in opposite senses, so a code change after the window
  moved the held V1 - V2 by 0.36 to 0.62 mV, and the short pump pulses of the probe staircase lost
  their symmetry, so a falling staircase could miss the trip. The benches now set each code on the
  falling comparator clock and start the next pump pulse only once the kick has settled. After
  every run they fit the kick of each trim bit and a table of pulse lengths to every move measured
  in that sample, and plan each probe from the level expected after its own code change. After a
  few runs the planned level is within 10 to 60 uV of the measured one. Trips are bracketed by
  bisection from the code-16 trip outward and resolved as finely as their rows read them: 0.016%
  duty at the trimmed code, 0.03% at the weight codes 15 to 24 (the untrimmed offset reads the
  middle of codes 15 and 16), 0.1% for the range's end codes then. In design runs of the CI seeds
  every sample ran to its end and gave its figures: trimmed offset at most 0.126% at typ, 0.118%
  at slow, 0.097% at slow_cold and 0.114% at fast, largest single step at most 0.157%, and 39 of
  40 range samples in range.
- The trim lines themselves are now shielded from the integrating nodes. Magic counts sidewall
  coupling on one metal out to 8 um, and the spine of ``xcmp_trim1_b`` ran 3.1 um from the v1
  spine for 48 um with nothing between them, as ``xcmp_trim1_n`` did beside v2. Each pump-output
  spine now runs between two Metal4 VSS lines three pitches away, tied by a Metal5 strap to the
  VSS spine. Every net that switches with the code (the TRIM pins and the ``xcmp_trim*`` driver
  nets) now couples at most 0.23 fF to either node, and its couplings to v1 and v2 differ by at
  most 0.052 fF, against 0.82 fF before. The shields add 6.3 and 6.5 fF to v1 and v2, and at two
  pitches they would have added about 14 fF. The device lines of the extracted netlist are
  unchanged, so every mismatch draw stays the same. The gain deck at typ reads 9.224 mV/% and a
  pump offset of -4.378 mV (``signoff sim signoff/viora_duty.toml duty --corner typ``), and the
  codes away from typical were searched again on the shielded path (below).
- A sample still cost more than the budget in the CI run of commit 848be48: 1.9 CPU minutes at
  typ and 2.5 to 2.7 at the other corners, whose sample also runs the tester at 27 C in a window
  of its own, and 1.5 minutes a range sample (``trim_speed`` in ``signoff/pending``). A paced
  decision cost about 500 time points (about 320 of them the pacing corners, the rest the pump
  pulse, the code change and the clock edges) against the 200 planned, and a typical sample took
  34 decisions.
- Three changes since. Fine trips close by bisection as soon as their bracket is within 0.016%
  duty, and the staircase up and down only resolves a bracket that late decisions turned inside
  out: the lag that the staircase cancelled had been at most 0.015% duty, and in typ sample 1 the
  bisection had bracketed the code's trip to 0.015% before its staircase took five more decisions.
  The range bench reads only the trips of codes 0 and 31, because ``in_range`` depends on them and
  the held level alone (the untrimmed offset cancels out of it), brackets both to 0.4% duty first
  and narrows them only while the brackets leave the answer open, down to 0.02%; the untrimmed
  offset at slow_cold comes from the trim bench. Trim and range decks take the trapezoidal rule: a
  window run of typ sample 1 took 15,605 Newton iterations against 20,037 with gear and ended
  0.013% duty apart (V1 - V2 of -2.438 against -2.574 mV), and a one-decision probe run 1,550
  against 1,759.
- In the CI run of commit ae56fe7 a trim sample took a median of 20,900 time points and 34.5
  decisions at typ and 26,700 to 28,500 points and 38 to 42 decisions at the other corners, and a
  range sample 9,800 points and 11 decisions, against about 23,400 points for the first typical
  sample and 1.5 minutes a range sample before. The machine ran slower that afternoon (a fixed
  one-decision trim deck took 4.4 to 4.6 s idle against 2.3 s in the morning), so the minutes of
  that run (2.4 at typ, 3.1 to 3.4 elsewhere, 1.4 a range sample) compare badly with earlier runs;
  the time points do not depend on the machine. Most decisions go to the anchor trip and to
  one-sided probes that overshoot: in typ sample 6 of a design run the code-16 trip took nine
  probes, after its third had gone 10 mV past it.
- With its end trips narrowed until the verdict is certain, the range bench finds 36 of 40
  samples at slow_cold in range (``signoff sim signoff/viora.toml range``, shielded path,
  trapezoidal rule), where the CI runs had found 39 with the end trips read to 0.1%. Samples 14,
  15 and 30 sit 0.008 to 0.024% duty outside the middle 90% at the top of the range, and sample
  10 0.26% below it. Sample 15 run again with gear reads 0.005% inside with the old bench and
  stays open at 0.02% with the new one, so these three samples lie on the bound within the
  numerical spread of the two rules (0.013% in a window). The design itself is short: the step at
  slow_cold is 0.082 to 0.095% duty, so the codes reach about 1.3 to 1.45% each way against the
  1.5% that the architecture budgets. A trim unit about 12% heavier would reach 1.5% with the
  largest step at fast near 0.18%, but it moves every stored code, so it waits for the next change
  of the duty path (made below, with the 9 um plates).
- The first narrowed range bench stopped a sample whose verdict was still open at 0.02% duty, as
  sample 15 was with gear, and the range sample then failed. Such a sample sits on the bound, so
  the middles of its brackets now decide it. An end bracket that late decisions turn inside out
  is taken low to high, where ``range_verdict`` had refused it. Neither case came up in the CI run
  of commit ae56fe7.
- Tried for the same end and dropped: pacing by a sine and a cosine of 2 ns on two 1 pF
  capacitors in place of breakpoint corners (ngspice starts again at a tenth of the last step
  after every breakpoint) gave fewer time points in a one-decision run (511 against 553) but 155
  rejected steps against 57 and more iterations (1,892 against 1,759). In an offline model of the
  planner (the bench's own planning code against a synthetic duty path with the measured step,
  offset sigma and pulse response), narrower or wider priors, a slower widening of one-sided
  probes and an anchor that waits for the tester's code each moved the mean decisions of a
  sample by less than two. A 0.5 ns step limit in the drawn path's gain deck took the same time
  and read 9.230 against 9.224 mV/% at typ, so that deck keeps its 1 ns.
- The trim step at slow_cold is 0.090 to 0.096% on the extracted path, so the codes reach about
  1.4% each way against the 1.5% budgeted, while the untrimmed offset has a sigma of 0.63% there.
  ``duty_trim_range`` holds at its limit: 39 of 40 samples, and sample 10 sits at -1.36% with code
  0 leaving +0.07%.
- The duty bench takes its gain and linearity from the twelve points of its six decision runs
  and keeps the 50 against 250 MHz run, seven transients in place of nine. At fast on the
  extracted path two of them (35.25 against 34.75% and 65.25 against 64.75%) stopped at 992 ns,
  in mid-window on a rising input edge and 208 ns before the comparator clock, with timestep too
  small at node ibias. The comparator's pacing does not reach there. The deck now limits the step
  to 0.5 ns, and run 0 of that deck then ran through with a limit of 0.25 ns and of 0.5 ns.
- The untrimmed offset at slow_cold has a sigma of about 0.63%, against the 0.3% that the
  architecture planned, so 90% of the trim range is only about 1.9 sigma and ``duty_trim_range``
  rests on which draws the seeds make. The pumps give nearly all of it: in the ten trim samples at
  slow_cold of the CI run of commit ae56fe7 the held V1 - V2 spread with a sigma of 6.5 mV (sample
  10: -13.8 mV, an untrimmed offset of -1.38%), while in sample 10 the comparator's own trip at
  code 16 sat near -0.5 mV. To split the pumps' part, the window deck of sample 10 (extracted path, slow_cold) ran
  with the kit's mismatch turned off (``mm_ok=0``) in every device but one group, over seeds 21 to
  26. Against the same seed with no mismatch at all, the pump switches alone moved V1 - V2 by
  -15.2 to +5.0 mV, the mirrors by -2.2 to +5.9 mV, the steering gates and the cascodes by less
  than 1.3 mV, and the reset switches and the comparator by less than 0.02 mV. Turning the mismatch
  off in one group of one seed instead moved V1 - V2 in ways that no group explains (the bias
  devices, which both pumps share, moved it by 24 mV), as if the draws of the devices that follow
  changed with it, so groups are compared by their spread over seeds.
- Cause: at slow_cold the 0.3 um switches carry 0.18 V (source) and 0.20 V (sink) at 2 uA with only
  an estimated 0.1 to 0.2 V of overdrive, so they sit in saturation, and their threshold mismatch
  (20 mV sigma for the NMOS) sets the cascode's drain and with it the current. Widening them works
  on the offset: with the widths edited in that extracted netlist, 18 seeds (1 to 10 and 21 to 28)
  gave a V1 - V2 sigma of 5.2 mV at 0.3 um, 3.1 mV at 1 um and 2.4 mV at 2 um, with the mean near
  -2.5 mV in all three. It costs gain that the path does not have to spare: drawn at 2 um the gain
  fell to 8.04, 8.48 and 8.53 mV/% at typ, slow_cold and fast (``signoff run
  signoff/viora_duty.toml``, against 9.23, 9.01 and 9.55), and drawn at 1 um to 8.07 at typ and 7.88
  at slow (``signoff sim signoff/viora.toml duty``, against 8.99 and 8.71), under the
  specification's 8. The window deck with only the widths edited lost 2% at slow_cold and 4% at typ
  at 1 um, so most of the loss comes with the drawn devices; it was not split further. The switches
  stay at 0.3 um. Taking them wider needs the pump's gain back first, for example a cascode drain
  with less capacitance, a change of the pump left for later.
- Range widened instead: the comparator's plates on the integrating nodes went from 10 by 10 um
  (150 fF) to 9 by 9 um (122 fF), so one trim unit weighs about 9% more (step 0.094 to 0.107% at
  slow_cold in the range bench, 0.082 to 0.095% before). The range bench then found 39 of 40
  samples in range (``signoff sim signoff/viora.toml range --corner slow_cold --samples 40``):
  sample 14 is 0.18% outside and sample 5 0.07% inside, so the row holds with little to spare.
  The trim bench (10 samples at each corner) met ``duty_offset_trimmed`` with worst residuals of
  0.124, 0.123, 0.092 and 0.142% at typ, slow, slow_cold and fast, and its largest single steps
  were 0.163, 0.164, 0.132 and 0.185%, inside the 0.20% budget with 0.015% to spare at fast.
  Magic lists the devices of the new layout in another order, so each seed now draws other
  mismatch than before, and the 36 of 40 of the earlier layout do not compare sample by sample.
  The CI run of commit 1c5f4cc gave the same figures to the last digit: 39 of 40 in range, and the
  trim residuals and steps above.
- The trim bench divided every % figure by a gain taken from the slews of long pump pulses. That
  gain reads high against the duty gain at the bench's own input (both pumps clocked at 50 MHz),
  because each input edge loses charge at the cascode drain, so the residuals, drifts and steps
  above read low. The bench now runs one more 1 us window with pump 1 at 50.5% and pump 2 at 49.5%
  and takes the gain from its held V1 - V2 less that of the equal window. The pulse slews still plan
  the probes, and both gains are printed (``gain_mv_per_pct`` and ``pulse_gain_mv_per_pct``). The
  range bench keeps the pulse gain, because ``in_range`` is a ratio of levels that no gain
  changes, and the second window would add about 45% to each of its 40 samples (figures below). In the trim bench (extracted duty path, samples 1 to 10, commit f32bf9b) the
  input gain read 8.69 to 9.08 mV/% at typ against 10.53 to 10.73 from the pulses, and 10.03 to
  10.40 at fast against 11.77 to 12.02, 16% and 14% lower. Every sample ran to its end and kept the
  tester's code. The worst trimmed residual is 0.147% at typ and 0.162% at fast, and the largest
  single step 0.194% and 0.203%, against 0.124, 0.142, 0.163 and 0.185% in the pulse gain's units in
  the CI run of commit 1c5f4cc. The extra window adds about 4,400 time points to a typical sample
  and 4,700 to a fast one, so a sample took 21,000 to 25,600 points at typ and 30,400 to 33,250 at
  fast (5.2 to 6.7 and 7.3 to 8.5 CPU minutes, with the machine's load average near 8 on its eight
  cores).
- With the gain at the input, the largest step at fast is over the 0.20% that the architecture gives
  the trim array (0.203% in sample 10 and 0.202% in sample 1). The 9 um plates made a unit about 9%
  heavier for the range at slow_cold, and the weight grows from slow_cold to fast, so the array now
  has no margin at either end. It is not fixed yet.
- A fast sample of an earlier design run (one of ten samples drawn with ``--seed``) failed its own
  confirmation at a near tie. The bench took its code from the weight model, whose trips at codes 15
  to 24 are resolved to 0.03% duty, and the model put the trip of code 13 under the held level. The
  fine trip of code 13 then lay 0.016% above the held level, and the decision at the held level at
  code 13 read 0. A negative residual means DUTY_BIT 0, so the probed trip and the held decision
  agreed, and it was the model's code that was off, by more than the fine bracket within which the
  bench let the tester's code stand. The model adds the weights of several coarse trips for a code,
  so its error exceeds a fine bracket: at the kept code it reached -0.029% at fast and +0.029% at
  typ in the runs above (``model_error_pct``). In those 20 samples no decision at the held level at
  a probed code lay on the wrong side of that code's trip by more than half its bracket. The bench
  now keeps the code that the tester keeps, from the five decisions at the held level by the
  MSB-first rule, resolves the trip of that code to 0.016% and prints the model's code beside it
  (``model_code``, equal to the kept code in all 20). The row judges the residual of the kept code.
  The confirmation (1 at the code and 0 one code above, with code 0 needing no 1 and code 31 no 0)
  is read from the decisions at the held level and fails the sample when it does not hold. The
  MSB-first search always decides both of these codes, so only a missing or garbled decision fails
  it.
- The range bench at slow_cold (extracted duty path, samples 1 to 4, commit f32bf9b) ran to its end
  in every sample with the new gain, 6.85 to 7.19 mV/% against 9.39 to 9.46 from the pulses, and put
  all four in range. That gain is far under the duty bench's, so the window deck of sample 1 ran
  again with pump 1 further from pump 2 (``trim.window_sequence``, same header and netlist). V1 - V2
  at the end read -18.69, -9.28, -1.04, 5.91, 14.27 and 34.11 mV at -2, -1, 0, +1, +2 and +4% duty
  between the pumps. The slope between neighbours grows from 6.95 mV/% across 0 to +1% to 9.41
  between -2 and -1% and 9.92 between +2 and +4%, and a line through all six has 8.60 mV/%. Near
  equal duty the falling edges of both pumps lie within a few tenths of a nanosecond of each other
  (0.1 ns each way for the 1% step), and the path's gain there is lower than the chord over a few
  percent. The 1% step therefore reads the gain near that point only, and the equal window's own
  level carries the same edge term. Which gain should convert the offsets, and whether the equal
  window should keep its edges on both pumps at the same instants, is not settled yet. The range
  bench went back to the pulse gain for this reason and for its cost.

Crossings
---------

The shortest bench of each block ran once at the crossings of the supply, temperature and passive
ranges (``make crossings``, ``benches/crossings.toml``, seed 1, no mismatch, schematic). The duty
figures in brackets are of the resized trim array, the others of the first landing's duty path.
One macro response (challenge 11 at code 16, ring 1 on both paths, the resized duty path) ran at
each crossing (``VIORA_SEQUENCE='fixed 16\n11' signoff sim benches/crossings.toml macro``); the
last two took 283 s and 364 s of ngspice. Every block ran to the end and met every figure. The thinnest margin is the duty gain
with the passives at wcs and fast transistors, where ff costs about 3% and the 10% larger
cap_cmim the rest.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Ring (MHz)
     - Start-up (ns)
     - Selector edge (ps)
     - Duty gain (mV/%)
     - Wrong decisions
     - Macro response
   * - ss, 1.08 V, -40 C, passives bcs
     - 77.35
     - 6.54
     - 115.8
     - 11.67 (11.49)
     - 0 (0)
     - 64 cycles, 76 and 76
   * - ff, 1.08 V, 105 C
     - 122.72
     - 4.13
     - 97.0
     - 9.54
     - 0
     - 64 cycles, 121 and 121
   * - ss, 1.20 V, 27 C, passives bcs
     - 97.38
     - 5.15
     - 101.8
     - 11.33
     - 0
     - 64 cycles, 97 and 97
   * - ff, 1.20 V, 27 C, passives wcs
     - 140.03
     - 3.62
     - 80.4
     - 8.81 (8.69)
     - 0
     - 64 cycles, 139 and 139

The limits are 50 to 250 MHz, 80 ns, 150 ps, 8 mV/% and no wrong decision. With the comparator's
9 um plates the duty bench ran again at the four crossings (``signoff sim benches/crossings.toml
duty``, schematic, seed 1): gains of 11.56, 9.43, 11.22 and 8.72 mV/% in the order of the table,
and no wrong decision. The other benches and the macro response were not run again, since the
plates are inside the comparator alone. At the slow-cold
crossing each operating point starts with a singular matrix at the internal node of the VREF
divider's rppd (``xbias.xrv3``), and gmin stepping then finds it.

Whole macro
-----------

- After the shields went in, ``make codes`` ran again at slow, slow_cold and fast (2026-12-26,
  reltol 1e-4, gear, both seeds, beside about ten other runs). Slow found 13 and 13 and slow_cold
  16 and 14, the stored codes. At fast signoff's 100-minute limit of the macro bench ended both
  searches after four of their five responses. Their decisions (seed 1: 0 at 16, 1 at 8, 0 at 12,
  1 at 10; seed 2: 0 at 16, 1 at 8, 1 at 12, 0 at 14) put the codes at 10 or 11 and at 12 or 13,
  so the stored 11 and 12 stand, and the decisions that the macro bench asks for them (1 one code
  below, 0 two codes above) follow from these searches' decisions.
- The kit's cap_cmim takes an area mismatch draw (``agauss``) in the mismatch library, and draws
  are taken in netlist order. With the IBIAS pin capacitor placed ahead of the macro in the macro
  decks, every ring and the duty path were redrawn, so the typical runs' challenges no longer
  matched the survey (ring 3 of seed 2 read 52.86% duty against 49.23% surveyed) and the code
  searches belonged to other draws. The capacitor now follows the macro instance, a test checks
  that no kit device comes before it, and a survey run of both typical seeds gave back every
  ring within 0.04 counts and 0.015% duty. The codes were searched again after the fix.
- The macro deck saves the node of every selected ring, and the bench prints for each response
  the duty of both rings on their own nodes and at OUT1 and OUT2 inside the gated window. In the
  CI run of commit 848be48 (extracted duty path, survey's draws) the twelve challenges over the
  four corners moved a pair's difference by -0.17 to +0.19% duty from its standalone value. The
  selector's part (OUT against the ring's node in the window) was -0.19 to +0.24% and the
  coupling part (the node in the window against the ring alone) -0.10 to +0.17%. One ring on
  both paths read -0.25 to +0.27% apart at OUT1 and OUT2, all of it in the selectors, which is
  the path offset that the trim cancels at the trim ring.

  ========== ==== ===== ========= =============== ======== ======== ========
  Corner     Seed Pair  Alone (%) OUT1 - OUT2 (%) Shift    Selector Coupling
  ========== ==== ===== ========= =============== ======== ======== ========
  typ        1    01    +1.186    +1.012          -0.174   -0.146   -0.028
  typ        1    14    -2.172    -2.339          -0.167   -0.123   -0.044
  typ        1    40    +0.986    +0.864          -0.122   -0.185   +0.063
  typ        2    13    +3.442    +3.403          -0.039   +0.064   -0.103
  typ        2    3b    -2.102    -1.997          +0.105   -0.061   +0.166
  typ        2    b1    -1.340    -1.149          +0.191   +0.240   -0.048
  slow       1    01    +1.333    +1.213          -0.121   -0.026   -0.095
  slow       2    31    -3.858    -3.758          +0.100   +0.084   +0.016
  slow_cold  1    01    +1.379    +1.299          -0.079   -0.007   -0.072
  slow_cold  2    35    -3.501    -3.503          -0.001   -0.053   +0.052
  fast       1    12    -2.652    -2.765          -0.114   -0.177   +0.063
  fast       2    5d    +2.762    +2.857          +0.096   +0.132   -0.035
  ========== ==== ===== ========= =============== ======== ======== ========
- In the first landing, 7 of 84 responses run at typical, slow_cold and fast lasted 65 CLK
  cycles, and at fast with reltol 1e-4 a ring selected on both paths counted 197 and 205. Two
  faults of the co-simulation met here. The tester made CLK inside its own co-simulation, and d_cosim cannot take back a time
  step that the co-simulator has already run, so each rejected step stretched a clock period. CLK
  now comes from a pulse source in the deck through the same 1 kohm, and the tester follows it.
- The lost ring edges had a different cause. The logic drove its count pins straight from the
  ripple counters, so every count changed an output of its d_cosim instance while the rings ran.
  d_cosim then cuts the time step back to that output and drops the input changes it had queued
  later in the step as belonging to another future. Its record of the inputs already holds their
  new values, so the repeated step sees no change and the edge is never delivered. ngspice printed
  no warning for it. The counts are now held in the CLK domain at COMPARE, beside FREQ_BIT and
  DUTY_BIT, so no output of the logic moves while the rings run. The pins also stay still during
  the window, which a real part wants as well.
- Replay of identical responses at reltol 1e-4 (``make replay``: challenge 11, ring 1 on both
  paths, at code 16, twice in one run, seeds 1 and 2, schematic). Before the change, at fast, ring
  1 counted 67 on path 1 and 195 on path 2 in seed 1, and the tester printed about 100 "XSPICE
  time is behind vtime" messages a response. After it, all sixteen responses lasted 64 CLK cycles
  (1,270.0 ns from START to DONE) and counted alike on both paths and in both responses:

  ========== ================ ================
  Corner     Seed 1 counts    Seed 2 counts
  ========== ================ ================
  typ        113, 113         123, 123
  slow       56, 56           62, 62
  slow_cold  60, 60           67, 67
  fast       195, 195         207, 207
  ========== ================ ================

  The same checks run on every response of the macro bench in CI, at reltol 1e-3 at typical and
  1e-4 at the other corners.
- In the first CI run with surveyed codes, three of the six runs away from typical failed the
  confirmation: slow seed 1 read DUTY_BIT 1 at codes 11 and 14 around its code 12, slow seed 2
  read 0 at both, and fast seed 1 read 0 at code 15 below its code 16, while the tester's own
  search on the same netlist and seed had found those codes. A rerun of the slow seed 1 deck
  that saved the pump nodes showed why. ngspice finds the operating point with every
  co-simulated output at 0, so PUMP_RST, which the logic holds high whenever it is idle, was low
  there, and V1 and V2 floated to 0.98 V. The reset then shared that charge with VREF (2 pF and
  its divider), which rose to 0.86 V and settled with about 220 ns, so each of the first responses
  integrated from a higher level: V1 ended at 0.605 V, then 0.553 V and 0.537 V for the same ring
  on both paths, against VREF at 0.54 V. The comparator's trip in codes moves with that common
  mode, so the first decisions of a run depended on their place in it. The macro decks now start
  V1 and V2 at VDD / 2 with ``.ic``, as an idle macro holds them. The same deck then ended both
  confirmation windows at 0.535 and 0.533 V with V1 - V2 at -1.576 and -1.564 mV, and the codes
  were searched again. On silicon RST_N low holds PUMP_RST high (``rtl/viora_logic.sv``), so the pumps start
  at VREF as the decks now do.
- With the pumps started at VREF and the codes searched again, the next CI run still failed two
  of the six confirmations: slow seed 1 decided 0 at code 13 below its code 14, and fast seed 1
  decided 0 at code 17 below its code 18. That slow seed 1 deck, rerun with the pump nodes saved,
  ended its window at code 13 with V1 - V2 at -1.521 mV and decided 0, where the earlier run had
  decided 1 at code 14 with -1.564 mV, and at reltol 1e-4 the same deck decided 1 at code 13 and 0
  at code 16, as the code wants. At reltol 1e-3 the comparator's decision is not resolved to one
  trim code, as the trim bench's probes at 1e-3 had shown.
- The runs away from typical, and the tester's search of ``make codes`` that stores their codes,
  now take reltol 1e-4 (``CONFIRM_OPTIONS`` in ``benches/macro.py``), references and challenge
  included. The typical runs keep 1e-3: their code comes from the tester's own search in the deck
  that also asks their challenges, so a numerical offset is trimmed out with the circuit's own.
  The searches at 1e-4 (``make codes`` on 2026-12-25, schematic, both seeds) found codes 14 and 12
  at slow, as at 1e-3, 13 and 13 at slow_cold (12 and 17 at 1e-3) and 13 and 5 at fast (18 and 14
  at 1e-3). The deck at 1e-3 thus carried a numerical offset of up to nine codes at fast, about
  1.4% duty or 14 mV of V1 - V2, far above the 1 mV measured at typical (below). A code searched
  at 1e-3 held only in the deck that searched it. Five responses took 1,183 and 1,201 s at slow,
  1,405 and 1,416 s at slow_cold and 3,477 and 3,621 s at fast, about 1.6 times the time at 1e-3.
- With those codes the macro bench at reltol 1e-4 (``signoff sim`` at slow, slow_cold and fast,
  both seeds, schematic, before the CI run) confirmed five of the six codes and judged both bits
  of each of their five challenges right (fast seed 1 took 314 s for its references and 2,658 s
  for three responses, with seven other runs on the machine). Fast seed 2 did not: its
  search had decided 0 at code 6 (its fourth response) and 1 at code 5, and the confirmation
  decided 1 at code 4 and again 1 at code 7 (its second response), so the same ring on both
  paths tripped at least two codes apart in two decks at the same tolerance. The bias has no time
  constant near a microsecond (its slowest node, VREF, settles with about 220 ns), so it is not
  the settling of the first responses that the pump start had shown. One reading, tested below:
  the step from 1e-3 to 1e-4 moved the searched code by five and nine codes at fast, so at 1e-4 a
  tenth of that, about a code, may remain and differ from deck to deck; a run at 1e-5 would tell,
  at more CPU than 1e-4. The cause is not found, and ``macro_corners`` stays in
  ``signoff/pending``. The CI run at commit 4ea2abe gave the same decisions in all six runs
  (fast seed 2 again 1 at codes 4 and 7), and both bits of the five other challenges right.
- Fast seed 2 after the CI run (ring 5 on both paths, schematic, ``scripts/response.py`` and the
  bench's replay, both seeds each time): decks of one response from reset at reltol 1e-4 decided
  0 at code 6 and 0 at code 7 (780 to 815 s each), as the search had at code 6, and a deck of two
  responses at code 7 decided 0 and 0. The confirmation deck at reltol 1e-5 decided 1 at code 4
  and 1 at code 7, as at 1e-4, so that decision is not a tolerance effect: code 7 decides 1 only
  when it follows a response at code 4, in which TRIM0 and TRIM1 switch on between the
  responses. In the search, code 6 after code 4 (TRIM1 alone) decided 0. The trim pins drive the
  comparator's trim drivers directly. The mechanism, a memory of the last code or decision in the
  comparator or its trim units, is not found; the reading above that 1e-4 leaves about a code of
  numerical offset does not explain it.
- The memory was in the bench, not in the comparator. The confirmation deck of fast seed 2 and
  a deck of two responses at code 7 were run again at reltol 1e-4 (2026-12-26, schematic) with
  the pumps, the comparator's nodes and the gates saved. In the first response of both decks,
  and in the second response of the code-7 deck, GATE1 never rose: pump 1 held VREF (0.659 V)
  through the window while pump 2 integrated to 0.675 V, so V1 - V2 was -16.1 mV, and the tester
  still read 211 and 211 counts. In the confirmation deck's second response GATE1 rose and never
  fell, both pumps integrated, and V1 - V2 was +0.97 mV, so code 7 decided 1 there and 0 in the
  other deck. The comparator resolved every decision within 2 ns and its SR latch was cleared
  before each. A trace inside the Icarus simulation (a second root module printing the gates)
  showed that the logic set gate1 and gate2 on the same ring edge, and ngspice's event dump
  (``eprvcd``) showed that d_gate1 never left 0: d_cosim dropped the output. With one ring on
  both paths the two ring inputs change a few picoseconds apart. In 420 ns decks of the same
  seed, GATE1 was lost in five of six decks that set the co-simulation's output delay to 10 ps,
  150 ps or 1 ns, with the kit buffers or resistors on EN and SEL, and both gates rose when OSC2
  entered 90 ps after OSC1. The mechanism inside d_cosim is not found. The search of
  ``make codes`` runs five such responses on one ring, so its codes, and the numerical offsets
  read from them above, cannot be trusted; those decks saved no gate, so how many of their
  responses lost one is not known.
- Fix: OSC2 enters the co-simulation through its own bridge with 100 ps of delay against 10 ps
  for OSC1 (``spice/viora_logic.spice``); both edges of GATE2 move alike, so pump 2 still
  integrates whole cycles. Whatever its cause, a lost output is now caught: every macro deck
  saves OUT1, OUT2, GATE1 and GATE2, and the bench fails a run in which a response does not
  open and close each gate once, or in which the ring edges counted on the node while the gate
  is high differ from the count that the tester read (``gate_faults`` in ``benches/measure.py``,
  tested in ``tests/test_gate_check.py``). The codes were searched again with it (``make codes``
  on 2026-12-26, reltol 1e-4, schematic, no gate fault in any of their responses): slow 14 and 12
  and slow_cold 13 and 13, as before, and fast 13 and 14 (13 and 5 before). At typical the
  tester's own search in the macro bench now ends at codes 11 and 11 (``signoff sim`` at typ,
  both seeds), where it had ended at 14 and 12, and both seeds judged all six bits right. With
  these codes ``signoff sim`` at slow and slow_cold confirmed all four codes and judged both
  bits of each challenge right, with no gate fault. In the CI run of 2026-12-26 (commit c82dff4)
  all eight macro runs passed the gate check, the six away from typical confirmed their codes,
  and every judged bit was right (6 and 6 at typical, 2 in each other run). A search at fast at reltol
  1e-3 with the gates whole still ended at codes 19 and 16, so the step to 1e-4 at fast stands on
  its own. The searches took 1,020 and 998 s at slow, 1,155 and 1,150 s at slow_cold and 2,582
  and 2,679 s at fast (the fast pair with two to six other runs on the machine).
- The 48 kit buffers that drove EN and SEL took about 30% of the macro deck's time: a 700 ns
  typical deck took 91.7 s with them and 63.9 s with a 1.5 kohm resistor from each bridge in
  their place, with 4,009 and 4,004 accepted time points (the buffer's output resistance at
  typical is 0.95 kohm pulling low and 1.74 kohm pulling high). EN and SEL hold still through a
  response, so the resistors stand in for them; GATE1, GATE2, PUMP_RST, CMP_CLK and CMP_CLR keep
  the kit's buffers. The typical macro bench with the resistors (``signoff sim``, both seeds,
  before the OSC2 bridge above, about six runs on the eight cores) took 142 and 138 s per
  simulated microsecond, and with the bridge too (ten runs on the cores) 164 and 156, against
  about 225 in the CI run of commit 4ea2abe.
- The typical runs now integrate by the trapezoidal rule. A 900 ns typical deck of seed 1
  (reltol 1e-3, both rings of the first response running from 210 ns) took 33,620 Newton
  iterations and 144 s of CPU with gear, 20,129 and 92 s with ``method=trap`` and 27,852 and
  126 s with ``xtrtol=10``, the three run side by side. The typical runs search their own code in
  the same deck, so no stored code depends on the method: ``signoff sim signoff/viora.toml macro
  --corner typ`` (one challenge a seed, shielded duty path) then searched codes 14 and 11 and
  judged both bits of both challenges right. The runs away from typical kept gear then, the method
  that ``make codes`` searched their codes with. The same 900 ns deck at slow took 28,294
  iterations with trap against 35,788 with gear, so moving them too would pay only after every
  code was searched again.
- The runs away from typical now take the same options as the typical ones (``xtrtol=7
  reltol=1e-3 method=trap``), for the search that stores their code and for the run that confirms
  it, because the fast runs alone (62 and 64 minutes in the CI run of commit ae56fe7, about 890 s
  per simulated microsecond) took longer than the hour of the whole CI. On the shielded path of
  commit 53933d2 the tester's search under these options (``VIORA_CONFIRM_OPTIONS``, as ``make
  codes`` runs it, both seeds) ended at slow 13 and 13, slow_cold 16 and 12 and fast 11 and 13,
  against 13 and 13, 16 and 14 and 11 and 12 with gear at reltol 1e-4, so the two methods put a
  code at most two apart (about 0.2% duty, against the 0.5% threshold of a judged duty bit). It
  took 620 to 680 s at slow and slow_cold and 1,530 and 1,550 s at fast, about 240 s per simulated
  microsecond at fast. Before the comparator's decisions were paced, gear at reltol 1e-3 had put
  fast's codes at 19 and 16 (above).
- With the 9 um plates every code moved, and ``make codes``'s searches under these options found
  slow 18 and 12, slow_cold 18 and 10 and fast 13 and 10, in 830 to 960 s at slow and slow_cold and
  1,940 and 2,030 s at fast, with the eight cores full. ``signoff sim signoff/viora.toml macro`` at
  each of the three corners then confirmed all six codes and judged both bits of every challenge
  right, with no response or gate fault; a run took about 10 minutes at slow and slow_cold (131 to
  147 s per simulated microsecond) and 25 at fast (337 and 360), against 20 to 22 and 62 to 64
  minutes with gear at reltol 1e-4 in the CI run of commit ae56fe7.
- The power deck takes the trapezoidal rule as well: 0.2671 mW at typ (``signoff sim``, shielded
  path), against 0.267 mW with gear in the CI run of commit 848be48.
  Longer steps than 100 ps still stop it. With gear on the unshielded path, 500 ps stopped at
  661 ns at ``xviora.en0`` while 200 ps ran through (0.2654 mW), and on the shielded path 200 ps
  stopped at 1,013 ns at ``xviora.xduty.xcmp_q_s2``, the comparator's latch in mid-window.
- The first whole-macro run took about 600 s of CPU per simulated microsecond at typical, six times
  the architecture's estimate. Runs of 500 ns with ``.options acct`` split the cost. The analog
  blocks alone need about 8,400 time points while two rings run, the 53 kit buffers add about 70%
  to the load time, and the co-simulated sequencer and tester add about 66% more time points. The
  last part has a plain cause: ngspice lowers ``trtol`` from 7 to 1 in any deck that holds an
  XSPICE device, so every step is about half as long. The macro deck sets ``xtrtol=7``, which
  brings the time points back to those of the analog deck and moves V1 - V2 by 0.03 mV.
- The macro deck also ran at ``reltol=1e-3`` at every corner, which takes about half the time of
  1e-4 (the typical runs still do). Over a whole window at typical it moves V1 - V2 by about 1 mV (0.09% duty, against the 0.5% threshold of a judged
  duty bit) and every ring's frequency by about 0.6% alike. A near tie (122 against 121 counts)
  flipped at 1e-3, which is why the bench judges only differences above two counts. With both
  settings a response takes about 310 s at typical, so a run of ten responses takes close to an
  hour. Device evaluation is 90% of what remains.
- The first macro runs at typical (seeds 1 and 2, three challenges each) judged all six bits of
  each seed and got every one right. Each ring counted 3 to 4 more cycles in a challenge than when
  it ran alone (oscillators 0 and 4 of seed 1 gave 121 and 117 alone, 124 and 120 together). The
  shift was common to both rings of a pair in these runs, but it is why every bit is judged against
  the standalone references and not against the counts of the challenge itself.
- The same failure at IBIAS stopped the survey at slow_cold, so the macro and survey decks set
  ``rshunt=1e12`` too.
- At the slow corner both seeds judged both bits of their challenge and got them right (trim codes
  14 and 13, 1,259 s for 9 us simulated).
- ngspice's progress report has no line end, so a tester line can follow it on the same line of the
  log. The tester's lines are found anywhere on a line.
- A survey of sixteen oscillators by full responses would take over two hours a seed and corner. It
  now runs each ring alone for 320 ns behind the same kit buffers, with the sequencer replaced by
  sources, and estimates each count from the frequency over the 1 us window. The macro bench still
  measures the chosen rings by real standalone responses. The rings come first in the top level, so
  the survey draws their mismatch as a macro run does. In the macro runs at typical, the six rings
  measured alone counted 0.7 to 1.6 cycles fewer than the survey predicted (the survey runs at
  reltol 1e-4, the macro at 1e-3), against a ring-to-ring spread of about 2.3 cycles.
- The power bench's 50 ps print step also capped ngspice's time step at 50 ps, and the run took
  49 minutes in CI. Over the first 320 ns at typical, steps of 200 ps and 1 ns took 45% and 41%
  of the time at 50 ps, with the average within 0.2%. Over the whole response both stopped with
  timestep too small late in the window: at 1 ns at 1,262.5 ns at node
  ``xviora.xduty.xpump1.up_n``, a pump steering gate, and at 200 ps at 1,114.8 ns at
  ``xviora.sel1_3``, a select line from the synthesised logic. At 100 ps the run ended, in
  1,962 s with seven other runs on the machine, at 0.2483 mW against 0.2475 mW at 50 ps (CI run
  of commit 0574136), and the deck now takes 100 ps. The cause of the two stops is not found;
  the deck runs at reltol 1e-3 with the logic's kit cells on transistors.

Ring figures and solver settings
--------------------------------

A free-running ring puts no breakpoint at its edges, so the solver's tolerance alone sets how
finely its edges are resolved. The references of the macro bench, the model's ring runs and the
transistor side of the model row must therefore come from settings that a tenfold tighter
reltol leaves within 0.03% duty and 0.1% frequency.

- Ring 0 and ring 1 of slow sample 1, in the references' own deck (three 320 ns slots), read
  61.473, 61.492 and 56.529 counts with gear at reltol 1e-4, 61.652, 61.645 and 56.642 with gear at
  1e-5, 61.543, 61.552 and 56.574 with the trapezoidal rule at 1e-4, and 61.670, 61.664 and 56.655
  with the trapezoidal rule at 1e-5. Duty agreed within 0.03% at every setting, but both rules at
  reltol 1e-4 read the rings 0.14 to 0.30% slow. Gear at 1e-4, which the survey uses and the
  review took as converged, does not meet the frequency bound. The two rules at 1e-5 agree within
  0.03% in frequency and 0.006% in duty, and the trapezoidal rule took 572 s against 781.
- The references therefore run at the trapezoidal rule with reltol 1e-5. A ring settles within
  40 ns of its enable: over 40 to 120 ns, 60 to 160 ns and 100 to 300 ns of a slot the figures
  agreed within 0.003% duty and 0.005% frequency at slow and fast. A slot is now 135 ns and
  measures 80 ns from 40 ns, so a three-slot deck costs about half of a 320 ns one, and the
  tighter tolerance costs about as much as the shorter slots save. The survey's stored figures
  came from gear at reltol 1e-4, so their counts are about 0.2% low, alike for every ring.
- ``make convergence`` (``scripts/convergence.py``) runs each macro run's references at the
  used settings and at reltol 1e-6, and one response of each seed's first challenge at the
  macro's response settings (trapezoidal, reltol 1e-3, xtrtol 7) and at reltol 1e-5. Slow and
  fast ran on 2026-12-27 with 180 ns slots (measured from 70 to 160 ns), before the slot was cut
  to 135 ns in commit 3ceaa45, and typical and slow_cold ran with the decks of that commit.

.. list-table:: References, trapezoidal rule, reltol 1e-5 against 1e-6 (extracted duty path)
   :header-rows: 1

   * - Corner
     - Slots (rings on their paths)
     - Largest duty change (%)
     - Largest frequency change (%)
     - Seconds a deck at 1e-5 and 1e-6 (beside other runs)
   * - slow
     - 6 over seeds 1 and 2
     - 0.009
     - 0.042
     - 343 to 349, 629 to 633
   * - fast
     - 6 over seeds 1 and 2
     - 0.004
     - 0.051
     - 1,064 to 1,112, 1,745 to 1,776
   * - slow_cold
     - 6 over seeds 1 and 2
     - 0.012
     - 0.035
     - 294 to 312, 730 to 738
   * - typ
     - 14 over seeds 1 and 2
     - 0.009
     - 0.051
     - 1,302 to 1,328, 1,704 to 1,738

The responses give bits only, so they may stay at the looser settings if their in-window error
is well inside the duty threshold of 0.5%.

.. list-table:: In-window OUT1 - OUT2 of one response, reltol 1e-3 against 1e-5 (trapezoidal)
   :header-rows: 1

   * - Corner
     - Seed, challenge
     - OUT1 - OUT2 at 1e-3 (%)
     - at 1e-5 (%)
     - Change (%)
   * - slow
     - 1, 01
     - +1.177
     - +1.217
     - -0.040
   * - slow
     - 2, 31
     - -3.625
     - -3.774
     - +0.149
   * - slow_cold
     - 1, 01
     - +1.184
     - +1.306
     - -0.122
   * - slow_cold
     - 2, 35
     - -3.449
     - -3.512
     - +0.063
   * - fast
     - 1, 12
     - -2.810
     - -2.766
     - -0.044
   * - fast
     - 2, 5d
     - +2.930
     - +2.854
     - +0.076
   * - typ
     - 1, 01
     - +0.986
     - +1.054
     - -0.068
   * - typ
     - 2, 13
     - +3.384
     - +3.444
     - -0.059

The largest change at any corner is 0.149%, under a third of the threshold, so the responses
keep the trapezoidal rule at reltol 1e-3. The bench judges a duty bit only where the standalone
difference passes the threshold. The typical responses at reltol 1e-5 ran beside the CI run of
commit 72df802.

- At reltol 1e-5 the in-window duty on each selected ring's own node agreed with its reference
  within 0.01% in all eight responses (at slow, ring nodes 49.803 and 48.561%
  against references of 49.802 and 48.554%, and 49.332 and 53.193% against 49.330 and 53.184%),
  so the references on the path that each ring takes (finding 29) leave no coupling above 0.01%
  there. At reltol 1e-3 the same nodes read 0.03 to 0.15% above them, which is the response
  settings' own error.
- A response at reltol 1e-5 took 1,143 to 1,147 s at slow, 1,279 to 1,283 s at slow_cold,
  1,795 to 1,816 s at typ and 2,847 to 2,953 s at fast, against 278 to 282, 320 to 341 and 889
  to 896 s at 1e-3.

Time reversals
--------------

- ngspice backs up after a rejected step, and the Icarus shim of the co-simulated logic cannot, so
  it prints a time reversal and carries on from the later time. The logic's state then holds
  whatever it sampled up to the rejected time. Near a gate or window edge that can move the edge
  by up to one rejected step, or take a ring edge twice. The CI logs of the earlier macro runs
  held 2 to 32 reversals a challenge deck, near the gate edges of responses with two rings
  running, and none in trim or confirm responses.
- The macro bench now reads every reversal from ngspice's stderr, prints it with its response and
  its distance to the nearest gate edge, and prints their number (``time_reversals``). A reversal
  alone does not fail a run, because every response is already checked against the deck's own
  waveforms: its length in CLK cycles, each gate against the ring's node, each count against the
  ring edges inside its gate, and one ring on both paths counting alike. A reversal that moved a
  gate or a count fails the run through those checks. The converged replays of the convergence
  runs below (one response each, slow) printed none.

Model bench
-----------

- The first ``model`` runs (``signoff sim signoff/viora.toml model --corner typ --samples 2 -j 2``)
  timed out at the bench's 30 minutes in both samples, inside the comparator's characterisation,
  against the 10 CPU minutes a run that the budget gives. The two rings of the pair at gear and
  reltol 1e-4 took 528 and 564 s of CPU for 660 ns of the macro's top netlist (about 0.8 s a
  nanosecond with one ring running), and the three pump windows 749 and 759 s. The pump and
  comparator decks carry the sixteen rings and two selectors, stopped, ahead of the duty path, so
  that the duty path takes the macro's mismatch draws (a sample's draws follow the order of the
  devices), and those 440 idle devices about double the cost: the same 3.6 us pump deck without
  them took 392 s in the ``puf`` run of sample 2. The transistor response at gear and reltol 1e-4
  (1.72 us of the whole macro) was not reached.
- Cause: every part of the run reads the macro's own netlist or its draws at converged settings,
  and none of them is short. Fix, not yet made: place the bias and the duty path ahead of the
  rings in the top netlist (``scripts/gen_top.py``), so that the duty path decks draw alike without
  the idle rings, and rerun the survey and the stored codes, whose rings then draw anew; and
  shorten the ring slots of the pair to what the convergence check allows.
- The three windows split the gain between the two pumps unevenly. In sample 2 the windows at
  119.4 MHz gave pump 1 +6.53 mV for +0.509% and pump 2 -1.30 mV for -0.485%, so the fit gave
  12.87 and 2.69 mV/%, while the difference V1 - V2 moved by 7.83 mV for 0.994%, 7.9 mV/% (the
  duty bench reads 8.99 mV/% at 50 MHz). Sample 1 gave 9.60 and 6.15 mV/% (difference 7.9 mV/%). Both pumps moved up
  together by 0.9 and 1.6 mV when their duties moved apart, as a path from one pump's duty into
  the other's level, or a drift of both levels from one window to the next, would do. The model
  takes each pump's level from its own duty alone, so such a term reaches the model's V1 - V2
  as its gain times the sum of the two rings' offsets from 50%. Sample 2's pump 2 lies under
  the 8 mV/% of the validity check, which would have failed the run. The ``puf`` run of sample 2
  (duty path in the trim bench's order, so other draws) saw the same: 10.08 and 5.46 mV/%, with
  both levels up by 1.2 mV, and its validity check refused the run after 16.8 CPU minutes
  (rings 367 s, pump windows 392 s, comparator 248 s). Sample 1 gave 8.83 and 6.83 mV/% and was
  refused after 15.7 CPU minutes.
- The transistor side ran once outside signoff, for sample 2 at typ, through the functions of
  ``benches/model.py`` with the ring and pump figures of the timed-out run above and the
  comparator of ``tests/cases/model_typ.params`` (the comparator does not enter V1 - V2). The
  whole macro at gear and reltol 1e-4 took 1,582 s of ngspice for pair 13 at code 16. It read OUT
  at 52.293 and 48.859% in the window, against 52.298 and 48.857% in the block runs, and V1 - V2
  at +20.76 mV 2 ns before the comparator clock. The model gave +25.94 mV, a duty error of 0.666%
  on the mean gain of 7.78 mV/%, over the 0.2% of ``model_agreement``. Worked by hand with both
  pumps at the difference's 7.90 mV/% and each pump's level in the equal-duty window as its
  offset, the model's V1 - V2 would be +19.28 mV, 0.186% from the transistors, so the uneven split
  gives most of the error and the margin left is small.
- Fix, not yet made: step each pump alone in its own window (and repeat the equal-duty window
  last, to see a drift), and give the model a cross term if the step of one pump moves the other.

The second attempt (``signoff sim benches/model.toml model --corner C --samples 2 -j 2`` at every
corner, commits 7105b4d to the pump windows in the pair instance) changed the bench in steps, each
run at one or more corners:

- The instance is now the pair alone (``pair_netlist``): the bias and the duty path first, both
  selectors, the pair's two rings, the macro's wire loads on the nets that it keeps, and the
  logic's part from sources, kit buffers and an XSPICE two-flop synchroniser on each ring input.
  The rings of a pair took 56 to 71 s of CPU at slow and slow_cold, 100 to 108 s at typ and 173
  to 186 s at fast, against 528 s in the whole macro.
- The first pump windows in the trim bench's deck reset the pumps for its 100 ns between windows.
  A reset shares the held levels (20 to 30 mV) with VREF, which then settles with about 220 ns at
  slow_cold, so the later windows started up to 15 mV from where the first had started, and the
  step windows read a drift as a cross term (2.5 and 0.8 mV at typ). Resets now last 2 us, and
  VREF at every release must lie within 0.1 mV of VREF at the first.
- Both pumps' inputs had their rising edges at the same instants. The windows now drive each
  pump at its own ring's frequency, pump 2 starting 0.37 of a period later.
- A pump step also moves VREF, and both levels with it. Each pump's gain is now the step that its
  own duty makes in V1 - V2, which the comparator sees, and the step windows show each pump's level
  moving by -0.4 to +0.4 mV when the other one stepped by 1% (one window past 10 us aside, below).
  The gains came out at 9.0 to 9.5 mV/% at typ, slow and slow_cold (the duty bench reads 8.99 at
  50 MHz at typ).
- Times in ``trim.Sequence.pwl`` are written with six significant digits, which is 10 ps below
  10 us and 100 ps above, so the fourth window (past 10 us) widened pump 1's pulses by 20 ps on
  average at slow_cold and moved its level by 1.2 mV. The trim bench's decks end by 1.23 us (the
  window) and 0.17 us (the decisions), so its edges keep 1 ps. The model bench now writes its own
  sources to the femtosecond.
- At fast the pumps gain 7.47 to 7.62 mV/% at the rings' 200 to 209 MHz (7.44 to 7.82 with the
  windows in the pair instance, below), under the 8 mV/% of the model's validity check, which
  refused both samples. Each input edge loses charge at the
  cascode drain (finding 31), and more so the faster the input. The pump redesign of issue 8 has
  a gain of at least 8.5 mV/% as its target.
- With the windows fed from sources through kit buffers and gated while the input was low, slow
  sample 2 missed by 0.406% and slow_cold sample 2 by 0.162%, while both samples 1 met within
  0.08%. The windows now run in the pair instance itself, with a kit buffer driven by a source in
  place of each ring, so that the pumps take their inputs through the selectors and their gates
  from the synchroniser, as in the response. That brought slow_cold sample 2 from 0.162 to 0.067%
  but moved slow sample 2 by only 0.004%, so the input edges were not the cause there. The
  windows cost 860 to 960 s of CPU a run at slow and slow_cold, 1,440 to 1,630 s at typ and 2,270
  to 2,370 s at fast.
- The rings of a pair and the transistor response run at the references' converged settings
  (trapezoidal rule, reltol 1e-5). The pump windows run at reltol 1e-4 (``WINDOW_OPTIONS``) and
  were not rerun tenfold tighter. The transistor response of typical sample 2 rerun at reltol 1e-4
  read V1 - V2 -1.80 mV against -2.03 mV, its gated duties within 0.011% and frequencies within
  0.06%, so the windows' setting may carry about 0.02% of duty into the agreement figures.
- Cause of the slow sample 2 miss, from its response's waveforms: the two pumps disturb each
  other when their input edges fall within a few nanoseconds. Both rings start with EN, so a
  pair of nearly equal frequencies (60.75 and 61.13 MHz here) keeps its edges close through the
  whole window. While OUT2's rising edges lay 4 to 2 ns after OUT1's falling edges (700 to
  1,050 ns) V2 rose at 46 mV/us instead of 28.6, and V1 rose at 37.6 mV/us instead of 26 while
  they lay within 1.3 ns, and both rings' duties at OUT stayed within 0.005% over each quarter of
  the window. The pumps share the bias lines and VREF, which each input edge kicks. The response
  read -3.79 mV where the blocks give -0.04 mV, 0.41% of duty. Typical sample 2 (121.38 and
  121.51 MHz) kept OUT2's rising edges 0.26 to 1.30 ns ahead of OUT1's through the whole window
  and read -2.03 mV against the model's -4.79 mV, 0.305%. The samples 1, whose rings differ by 2
  to 4%, met within 0.06% at typ, slow and slow_cold, and slow_cold sample 2 (1.3% apart) by
  0.067%. Pairs whose frequencies differ by a few tenths of a percent, the pairs whose frequency
  bits are weakest, are the ones whose duty bits this error reaches.
- A phase sweep confirmed it. A script run by hand (not committed) called ``pump_windows`` of
  ``benches/model.py`` on slow sample 2's header and netlist, with both inputs at 61.0 MHz and
  50% through the selectors and pump 2's source edges a fixed 0 to 12.3 ns after pump 1's, four
  windows a deck. V1 - V2 read -0.08, -0.22, -0.02 and -0.19 mV at 0, 1, 2 and 4 ns, and -1.96,
  -3.71, -4.23 and -4.03 mV at 6.2, 8.2 (pump 2 rising on pump 1's falling edge), 10.2 and 12.3
  ns, while the duties at OUT stayed within 0.02%. The pumps' difference thus moves by 4.2 mV
  (0.45% of duty) with the phase between two inputs of equal duty and frequency, and one pump's
  level alone by up to 7.6 mV. The mean over these phases, -1.8 mV, lies near the -1.96 mV at
  0.37 of a period, where the model's windows place pump 2, which is why pairs whose phase walks
  through the window agree.
- The same script, saving the bias lines in two windows of one deck, placed the coupling on VREF.
  From 600 to 1,100 ns of the window VREF rippled by 14.96 mV peak to peak with both rising edges
  together and by 0.99 mV with pump 2 rising on pump 1's falling edge, and its mean moved by
  1.0 mV. VBPC and VBNC rippled by 4.1 and 3.4 mV against 1.2 and 1.4 mV, and VBP and VBN by under
  1.1 mV in both. Each pump steers its off current into VREF (the source's while the input is
  low, the sink's while it is high), so every input edge swings VREF's load by twice the pump
  current, and two pumps switching together double the swing while opposite edges cancel it. The charge that each edge shares between a cascode drain and its output
  follows VREF at that instant, so each pump's level follows the other's phase.
- Fix, not yet made: keep each pump's off current off the shared VREF, or make VREF stiff at the
  input edges, so that one pump's edges do not move the other's level (the pump redesign of issue
  8, next to finding 37's follower), and rerun the agreement and this sweep. A model term for the phase would only describe the fault, and the phase of a
  pair of nearly equal rings is set by their start-up, so such a duty bit rests on more than the
  two rings' duties.
