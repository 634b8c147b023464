Design notes
============

Each design failure met while building the macro is kept here with its cause and its fix. Figures
name the bench and corner that gave them. All come from schematic netlists, none from a model or
an extracted layout.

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

Whole macro
-----------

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

  At reltol 1e-3 the same checks run on every response of the macro bench in CI.
- The first whole-macro run took about 600 s of CPU per simulated microsecond at typical, six times
  the architecture's estimate. Runs of 500 ns with ``.options acct`` split the cost. The analog
  blocks alone need about 8,400 time points while two rings run, the 53 kit buffers add about 70%
  to the load time, and the co-simulated sequencer and tester add about 66% more time points. The
  last part has a plain cause: ngspice lowers ``trtol`` from 7 to 1 in any deck that holds an
  XSPICE device, so every step is about half as long. The macro deck sets ``xtrtol=7``, which
  brings the time points back to those of the analog deck and moves V1 - V2 by 0.03 mV.
- The macro deck also runs at ``reltol=1e-3``, which takes about half the time of 1e-4. Over a
  whole window it moves V1 - V2 by about 1 mV (0.09% duty, against the 0.5% threshold of a judged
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
