# VIORA

VIORA is a hard macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 105 C) that gives a
240-bit physically unclonable response. Sixteen ring oscillators are compared in 120 pairs. Each
pair gives a frequency bit, from two 10-bit counts over a 1 us window, and a duty-cycle bit, from two
charge pumps that integrate the duty of the selected rings onto 3.6 pF and a trimmed StrongARM
comparator. Both bits come from the same window, so a response costs one measurement of 64 CLK
cycles at 50 MHz.

```
 CH[7:4]                                      +-> counter 1 (10 b) --+-> FREQ_BIT
   |   ring 0 .. ring 15    +-> selector 1 ---+                      |   COUNT1, COUNT2
 EN[15:0] (NAND enable) ----+                 +-> pump 1 --V1--+     |
   |                        +-> selector 2 ---+                +-> comparator (5-bit trim) -> DUTY_BIT
 CH[3:0]                                      +-> pump 2 --V2--+
                                              +-> counter 2 (10 b)
 IBIAS -> bias (mirrors, VREF = VDD/2) -> pumps        sequencer: window, counters, bits, DONE
```

## Results

Every figure in the table below comes from the CI run of 2026-12-27 (`.ci/run` on a clean clone
with an empty HOME, commit c46a37c, 44 minutes, which ended SIGNOFF OPEN for `signoff/viora.toml`
and SIGNOFF PASS for the drawn duty path), in ngspice with the kit's corner models, and with its
mismatch models where a row has samples. The Netlist column says what was simulated. Every bench
that includes the duty path (duty, trim, range, macro, power) simulates its extracted layout
(capacitance only, Magic's netlist less its shorted dummies), with the bias, rings, selectors and
logic on their schematics. signoff labels these rows "on the schematic", because `viora_bias` has
no layout. No figure of the table comes from the real-number model. The logic rows are given under
"Real-number model and logic bench". Rows marked pending are listed with their reasons in
`signoff/pending`.

| Row | Figure | typ | slow | slow_cold | fast | Limit | Netlist |
|---|---|---|---|---|---|---|---|
| osc_frequency | ring frequency (MHz) | 119.0 | 59.6 | 63.9 | 203.8 | 50 to 250 | schematic |
| osc_startup | EN edge to a steady period (ns) | 4.2 | 8.3 | 7.9 | 2.5 | at most 80 | schematic |
| duty_gain | duty-path gain, slope of a line over 35 to 65% duty, 100 MHz inputs (mV per % duty) | 8.99 | 8.71 | 8.99 | 9.23 | at least 8 | extracted duty path |
| duty_gain (drawn path) | the same slope from two crossed transients, 35 to 65% duty, 100 MHz inputs (mV per % duty) | 9.23 |  | 9.01 | 9.55 | at least 8 | extracted duty path alone |
| duty_range | wrong decisions on 0.5% at 35, 50 and 65% | 0 | 0 | 0 | 0 | 0 | extracted duty path |
| duty_linearity | deviation from a line, 35 to 65% (% duty) | 0.210 | 0.258 | 0.258 | 0.202 | reported | extracted duty path |
| duty_frequency | 50 against 250 MHz inputs (% duty) | -0.983 | -0.821 | -1.024 | -1.306 | reported | extracted duty path |
| duty_offset_trimmed | offset after trim, one 50 MHz clock on both pumps, code computed from that offset, worst of 10 samples (% duty) | 0.147 | 0.154 | 0.126 | 0.162 | at most 0.25 | extracted duty path |
| trim.max_step_pct | largest single-code step (% duty) | 0.194 | 0.201 | 0.178 | 0.203 | budget 0.20 | extracted duty path |
| duty_offset_untrimmed | offset before trim, worst of 10 (% duty) | 1.033 | 1.347 | 1.693 | 0.744 | reported | extracted duty path |
| duty_offset_drift | offset at the 27 C code, worst of 10 (% duty) | 0.147 | 0.572 | 0.351 | 0.247 | reported | extracted duty path |
| duty_trim_range | samples whose offset the codes cancel with 5% margin each side |  |  | 39 of 40 |  | 39 of 40 | extracted duty path |
| macro_typ | wrong bits, three challenges, seeds 1 and 2 (tester's codes 17 and 9) | 0 and 0 |  |  |  | 0 | extracted duty path |
| macro_typ_checked | judged bits, three challenges | 6 and 6 |  |  |  | at least 2 | extracted duty path |
| macro_corners | wrong bits, one challenge, seeds 1 and 2 (codes of `make codes`: slow 18 and 12, slow_cold 18 and 10, fast 13 and 10) |  | 0 and 0 | 0 and 0 | 0 and 0 | 0 | extracted duty path |
| macro_corners_checked | judged bits, one challenge |  | 2 and 2 | 2 and 2 | 2 and 2 | at least 1 | extracted duty path |
| power | supply power during a response, synthesised logic on transistors (mW) | 0.267 |  |  |  | at most 0.4 | extracted duty path |

The gain rows hold for 100 MHz inputs. At the rings' own 200 to 209 MHz at fast the pumps gain 7.4
to 7.8 mV/% (the model bench's pump windows, under Model bench).

The trim rows divide each offset by the duty gain at the bench's own 50 MHz input, from a 1% step
between the pumps about equal duty (8.69 to 9.08 mV/% at typ, 7.63 to 7.85 at slow, 6.85 to 7.31
at slow_cold and 10.03 to 10.40 at fast in this run, against the pulse gain of 10.5 to 12 that
the bench took before). About equal duty the path's gain is lower than over a few percent
(`doc/design_notes.rst`, 6.95 against 8.60 mV/% in one slow_cold sample), so which gain the rows
should take is still open (`duty_gain_step` in `signoff/pending`). At slow and fast the largest
step, 0.201 and 0.203%, is over its 0.20% budget.

Every response of every macro run lasted 64 CLK cycles, counted alike on both paths where one
ring was selected on both, opened and closed each gate once, counted on its ring nodes under
the gates what the tester read, and clocked the comparator inside the deck's pacing corners (the
macro bench's own checks). Each code away from typical was
confirmed (DUTY_BIT 1 one code below it, 0 two codes above). The drawn duty path measures
101.9 by 260.2 um (26,514 um2) and passes the kit's DRC deck, signoff's LVS and our own LU.b and
wide-metal measure (`layout/check_rules.py`, zero findings).

The range bench narrows the trips of codes 0 and 31 until `in_range` is certain, down to 0.02%
duty. With the comparator's integrating nodes lightened (9 um plates in place of 10 um, a trim
step of 0.094 to 0.107% at slow_cold) it finds 39 of 40 samples in range, at the row's limit:
sample 14 sits 0.18% outside and sample 5 0.07% inside. The untrimmed offset at slow_cold has a
sigma near 0.6% against the 0.3% planned; `doc/design_notes.rst` traces most of it to the pumps'
0.3 um switches and records why they were not widened.

Runs outside CI, recorded in `doc/design_notes.rst`: the duty bench with IBIAS at 9 and 11 uA at
every corner on the paced, extracted duty path (all 56 transients ran to their ends with no wrong
decision, and the gain follows the bias current, 7.86 mV/% at slow with 9 uA), the tester's
searches of `make codes` for the 9 um plates under the macro bench's own options, the same searches
on the earlier path under those options and under gear at reltol 1e-4 (codes at most two apart),
window runs that split the untrimmed offset between the pump's devices, the shortest bench of each
block and one macro response at four crossings of supply, temperature and passives (every figure
met, on the duty path before the 9 um plates, and the duty bench again with them), the replay of identical
responses at reltol 1e-4, the decks that found the dropped gate output of fast seed 2, and the
oscillator survey (`make survey`, seeds 1 and 2: a frequency sigma of 1.9 to 2.1% and a duty sigma
of 0.9 to 1.3% at typical, 1.6 to 2.5% and 0.9 to 1.5% at the other corners).

## Real-number model and logic bench

The model in `model/` has one SystemVerilog module a block, with real-valued levels, and runs the
RTL of `rtl/viora_logic.sv` unchanged inside it. Its top `viora_model` has the macro's ports, with
VDD, VSS (V) and IBIAS (uA) as reals. VREF is the middle of the supply, and the pump currents
scale with IBIAS over its nominal 10 uA. Every other figure comes from one parameter file, read
at time 0 with the plusarg `+params=FILE`. A record that is malformed, doubled or missing stops
the model.

| Module | Block | Takes from the parameter file |
|---|---|---|
| `viora_osc_model` | one ring, 16 instances | `ring K FREQ_MHZ DUTY1_PCT DUTY2_PCT`, its frequency and its duty at the output of path 1 and of path 2 |
| `viora_sel_model` | one selector, 2 instances | `coupling SHIFT1_PCT SHIFT2_PCT`, the duty shift of its path while the other path runs a second ring |
| `viora_pump_model` | one charge pump, 2 instances | `pump P GAIN_MV_PER_PCT CURV_MV_PER_PCT2 FREQ_MV_PER_MHZ OFFSET_MV` |
| `viora_cmp_model` | comparator, trim and SR latch | `cmp TRIP16_MV W0 W1 W2 W3 W4` (mV) |
| `viora_model` | the macro, with `viora_logic` | reads the file; `rings FMEAN FSIGMA DMEAN DSIGMA CORR PATHSIGMA` with `seed N` in place of the 16 ring lines draws an instance |

A pump integrates only the ring cycles that start while its gate is high, which are the cycles
that its counter counts. After D percent duty and f MHz over T us of gated cycles, its level is

    V - VREF = (IBIAS / 10 uA) (OFFSET + GAIN (D - 50) T + CURV (D - 50)^2 + FREQ (f - 100))

which is the (2D - 1) I T / C of the pump with its linearity and frequency terms. The comparator
trips at TRIP16 - (1 - b4) W4 + (b0 W0 + b1 W1 + b2 W2 + b3 W3) for the code b4..b0, and DUTY_BIT
is 1 when V1 - V2 lies above the trip. A drawn instance takes each ring's frequency and duty from
normal draws with the given correlation, and adds a draw of PATHSIGMA to each path's duty.

`model/viora_model_tb.sv` (built by `make model`) runs the model as the tester does. Its input is
`+sequence=FILE`, whose first line is `trim K` (the tester's search on ring K), `fixed CODE` or
`confirm K CODE`, followed by one hex challenge a line, or `+response` with `+code=N` or `+trim=K`,
which prints the whole 240-bit response. `+vdd=V` and `+ibias=UA` change the supply and the bias
from 1.2 V and 10 uA.

The command bench `logic` (`benches/logic.py`) runs two testbenches in Icarus on the instance
`tests/cases/model_typ.params`. `benches/viora_logic_tb.sv` prints `failures = N`. It checks:

- the sequence of every response against SETTLE 8, WINDOW 50, DRAIN 4 and COMPARE 1 cycles, with
  DONE falling at the CLK edge that samples START and rising 63 edges later (64 CLK cycles), one
  gate pulse on each path inside the window and the rings stopped after DONE;
- counts within one of each ring's frequency, the pumps' cycles equal to the counts, and FREQ_BIT
  and V1 - V2 against values that the testbench computes from the parameter file on its own;
- a tie of counts (a second instance, `tests/cases/model_tie.params`, with rings 3 and 5 at one
  frequency, both orders) and one ring on both paths, which must give FREQ_BIT 0;
- the tester's search on rings 6 and 10, which must end at the code computed from the comparator's
  trips and the predicted V1 - V2;
- START held high long after DONE, START pulses and CH changes during a response, START high across
  the release of RST_N, and RST_N asserted in mid-response, none of which may start an extra
  response or change the next one;
- COUNT1 and COUNT2 at zero while TEST is 0, with the same bits as in test mode.

`benches/viora_reset_tb.sv` prints `unknown_outputs = N`, the output bits that are X or Z at any
CLK edge after a reset (at power-up, in mid-response and with TEST at 0) and through the
responses that follow.

| Row | Figure | typ | Limit |
|---|---|---|---|
| logic_bench | `logic.failures` | 0 | 0 |
| logic_reset | `logic.unknown_outputs` | 0 | 0 |

Both figures come from the model and the RTL (`signoff sim signoff/viora.toml logic --corner typ`
at commit 6611436, 2 s of CPU). The bench judged 73 frequency bits and 149 duty bits,
and both searches ended at the computed codes (14 and 20). The planted fault
`tests/faults/logic_start_level.patch` takes START as a level, and the same command on a patched
copy gave `failures = 2523`.

The command bench `flow` (`flow/viora_flow.py`) runs the kit's stock OpenROAD flow from
`$FLOW_HOME` on `viora_logic` with sg13g2_stdcell (`flow/config.mk`, constraints in
`flow/viora_logic.sdc`). CLK is constrained at 50 MHz and each oscillator family at its fastest
corner frequency with margin, every ripple stage as a generated clock, with a 5% derate, and the
routed design is timed at the slow and fast corners. Each row takes the worst of both.

| Row | Figure | typ | Limit |
|---|---|---|---|
| flow_setup | `flow.setup_slack_ns` | 2.21 | at least 0 |
| flow_hold | `flow.hold_slack_ns` | 0.12 | at least 0 |
| flow_drc | `flow.route_violations` | 0 | 0 |
| flow_antenna | `flow.antenna_violations` | 0 | 0 |

The figures come from `signoff sim signoff/viora.toml flow --corner typ` at commit 7edc68c
(9 minutes, 11 CPU minutes).

### Model bench

The command bench `model` (`benches/model.py`) takes one model instance from block runs of its own
sample and corner, writes its parameter file into the run folder and runs the model there, so
nothing is shared between runs. The instance is the pair of the plan's first challenge for the
seed and corner (`tests/cases/macro_challenges.csv`) on its own: the bias and the drawn duty path,
both selectors and the pair's two rings, with the macro's wire loads, the other selector inputs
tied low, and sources and kit buffers in place of the logic. The bias and the duty path come
first, because a sample's mismatch draws follow the order of the devices, so the pump and
comparator decks, which hold them alone, draw alike. Its block runs are:

- the two rings, each alone at OUT of the path that it takes with the other selector parked on
  its stopped partner, for one 135 ns slot each at the macro references' settings (trapezoidal
  rule, reltol 1e-5, which the design notes show to converge);
- both pumps from four 1 us windows driven by sources, each pump at its own ring's frequency and
  gated just after a rising input edge for whole periods, as the logic's synchroniser gates it:
  50 MHz at 50%, the rings' frequencies at 50%, then pump 1 and pump 2 each 1% up alone. Each
  pump's gain is the step that its own duty makes in V1 - V2, and its offset and frequency term
  come from the two windows at 50%;
- the comparator's trip at code 16 and its five weights, from the trim bench's characterisation of
  codes 15 to 24 on one held window.

Coupling is 0. A figure outside the model's range (a ring outside 50 to 250 MHz, a pump gain under
8 mV/%, or an untrimmed V1 - V2 outside the trips of codes 0 and 31) fails the run.

The transistor side runs both rings of the pair into the drawn duty path at the rings' settings,
each gate opened and closed by a two-flop synchroniser (XSPICE) on its own ring input for a
50-cycle CLK window. V1 - V2 is read 50 ns after the later gate falls, as the pump windows read
their levels, and divided by the mean of the two pumps' gains. The model runs the same challenge
at code 16, and its V1 - V2 is divided by the same gain. `duty_error_pct` is the magnitude of the
difference.

The command bench `puf` runs the sixteen rings of its sample together for one slot at 27 C, -40 C
and 105 C, takes their means, sigmas and frequency-duty correlation at 27 C and each ring's drift
to each end, and fits the duty path alike. It draws 40 model instances (seeds 1 to 40, no path
offset). Each instance runs the tester's search on ring 0 and its whole 240-bit response at
27 C, which give `uniqueness_pct` and `phi_abs`, and whole responses at -40 C and 105 C with the
27 C code, which give `flips_pct`. The pumps and the comparator keep their 27 C figures at both
ends.

Both benches are configured in `benches/model.toml`, outside CI, because a `model` run takes 23
to 43 CPU minutes at typ, slow and slow_cold against the 10 of the budget (most of it the pump
windows and the transistor response, at the settings above), and fast's pump windows alone took
38 to 40, so CI leaves `model_agreement`, `uniqueness` and `phi` pending.
The second attempt at `model_agreement` (`signoff sim benches/model.toml model --corner C
--samples 2 -j 2`, commit c127c70, extracted duty path) gave these duty errors:

| Corner | Sample 1 (%) | Sample 2 (%) |
|---|---|---|
| typ | 0.060 | 0.305 |
| slow | 0.026 | 0.410 |
| slow_cold | 0.0005 | 0.067 |
| fast | refused | refused |

At fast the validity check refused both samples, because the pumps gain 7.4 to 7.8 mV/% at the
rings' 200 to 209 MHz, under its 8 mV/%. Typical and slow sample 2 miss the 0.2% of the row
because the two pumps disturb each other when their input edges fall within a few nanoseconds,
which a pair of nearly equal frequencies (121.38 and 121.51 MHz, 60.75 and 61.13 MHz) keeps up
through the whole window (`doc/design_notes.rst`, Model bench). Both wait for the pump redesign.

The `puf` bench at typ (`signoff sim benches/model.toml puf --corner typ --samples 2 -j 2`,
commit c127c70, model instances from schematic rings and the extracted duty path) gave:

| Figure | Sample 1 | Sample 2 | Row |
|---|---|---|---|
| `uniqueness_pct` | 49.84 | 49.87 | 45 to 55 |
| `phi_abs` | 0.083 | 0.164 | at most 0.3 |
| `flips_pct` (-40 C against 105 C at the 27 C code) | 4.66 | 5.22 | none |

## Using it

| Command | What it does |
|---|---|
| `make check` | Builds everything (logic, synthesised netlist, the duty path's GDS and the extracted netlist that the benches simulate), runs the unit tests and our own LU.b and wide-metal measure, prints `signoff/pending`, and runs `signoff run` on `signoff/viora_duty.toml` (DRC, LVS and the gain row of the drawn duty path) beside `signoff/viora.toml` (every other row) |
| `make response` | The 240 bits of the model instance `tests/cases/model_typ.params` after the tester's search on ring 1 (under a second), then one whole response (challenge 0x3a, trim code 16) on transistors at typical for two mismatch seeds, with the bits and counts that the tester read (about 10 minutes) |
| `make replay` | Two identical responses of ring 1 on both paths at every corner at reltol 1e-4, which must last 64 CLK cycles and count alike (about 2 CPU hours) |
| `make survey` | The oscillator survey that chooses the macro bench's challenges, then the tester's own search at slow, slow_cold and fast, into `tests/cases/oscillator_survey.csv` and `tests/cases/macro_challenges.csv` |
| `make codes` | Only the tester's searches (under the macro bench's own options, about 25 to 35 minutes a seed at fast), after a change of the duty path or the macro deck that leaves the rings alone |
| `make convergence` | Each run's ring references at the used settings (trapezoidal, reltol 1e-5) and at reltol 1e-6, and one response of each seed's first challenge at the macro's settings and at reltol 1e-5, at every corner (several CPU hours) |
| `make crossings` | The shortest bench of each block at the four crossings of supply, temperature and passives (`benches/crossings.toml`) |
| `make layout` | The duty path's GDS and `doc/viora_duty_layout.png` |
| `make datasheet RUN=NAME` | The datasheet's plots from the last whole signoff run's `spec/values.csv` into `doc/`, each file named with the run (`doc/datasheet.rst`) |

The survey, codes, replay, convergence and crossing runs are not part of CI. Their results are kept in
`tests/cases/` and `doc/design_notes.rst`.

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of
the specification from the project's benches, and runs DRC, LVS and extraction on the drawn duty
path. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which lists what is not met or not built yet.
The project also needs ngspice 45 with its d_cosim code model, Icarus Verilog, Verilator, Yosys,
KLayout, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, and the ihp-sg13g2 kit under
`PDK_ROOT`. `.ci/run` installs the Python packages of
`requirements.txt` (the `klayout` module among them) and checks that the others are present.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, the generated top `viora.spice` and the logic wrapper |
| `rtl/` | The sequencer and counters in SystemVerilog |
| `model/` | The real-number model of the macro around the RTL, and its runner `viora_model_tb.sv` |
| `layout/` | The klayout.db script that draws `viora_duty`, its plot, our own LU.b and wide-metal measure, and the script that drops the shorted dummies from its extracted netlist |
| `benches/` | ngspice decks, the command benches, their shared measurement module `measure.py`, the SystemVerilog production tester and the crossing configuration |
| `scripts/` | Generators: the top netlist, the oscillator survey and its challenge plan, the response runner and the datasheet's plots |
| `synth/` | Yosys script for the sg13g2 netlist that the power bench runs |
| `signoff/` | The two sign-off configurations, their locked limits and the pending list |
| `tests/` | Unit tests (pytest) of the measurement code and the rule measure, their cases, and the planted faults |
| `doc/` | Datasheet, design review, design notes and the plots |

## Simulation time

The CI run of 2026-12-27 on a clean clone of commit c46a37c (`.ci/run` with an empty HOME) took
44 minutes on this machine's eight cores, for about 346 minutes of runs. Minutes of each run, from
its run folders (`scripts/run_times.py`, which `make check` prints). Each run is one ngspice
thread, and every core was busy for most of the run, so a run's minutes are close to, or a little
above, its CPU minutes.

| Bench | Corner | Runs | Minutes in all | Median | Longest |
|---|---|---|---|---|---|
| duty | typ | 1 | 10.9 | 10.9 | 10.9 |
| duty | slow | 1 | 10.0 | 10.0 | 10.0 |
| duty | slow_cold | 1 | 11.0 | 11.0 | 11.0 |
| duty | fast | 1 | 11.0 | 11.0 | 11.0 |
| flow | typ | 1 | 3.2 | 3.2 | 3.2 |
| logic | typ | 1 | 0.0 | 0.0 | 0.0 |
| macro | typ | 2 | 55.8 | 27.9 | 27.9 |
| macro | slow | 2 | 17.8 | 8.9 | 9.0 |
| macro | slow_cold | 2 | 19.2 | 9.6 | 9.7 |
| macro | fast | 2 | 36.8 | 18.4 | 18.6 |
| osc | typ | 1 | 1.6 | 1.6 | 1.6 |
| osc | slow | 1 | 1.4 | 1.4 | 1.4 |
| osc | slow_cold | 1 | 1.4 | 1.4 | 1.4 |
| osc | fast | 1 | 1.8 | 1.8 | 1.8 |
| power | typ | 1 | 28.9 | 28.9 | 28.9 |
| range | slow_cold | 40 | 31.1 | 0.8 | 1.0 |
| trim | typ | 10 | 16.5 | 1.7 | 1.7 |
| trim | slow | 10 | 22.3 | 2.2 | 2.4 |
| trim | slow_cold | 10 | 23.7 | 2.4 | 2.5 |
| trim | fast | 10 | 24.2 | 2.4 | 2.6 |
| all | | 99 | 328.4 | | |

The drawn duty path's own configuration took 17.6 minutes of runs beside it (5.7 to 6.0 a
corner). The machine ran fast: the osc bench at typ took 98 s of CPU alone before this run,
against 260 s on the machine of an earlier CI run that day (commit 72df802), which was stopped
at 87 minutes because no developer run may pass 90, and against 174 s with every core busy in
the 64-minute run of 2026-12-26. The same checks on the slower machine would pass 60 minutes, so
`ci_time` stays in `signoff/pending`. A trim sample took 1.7 to 2.4 minutes (median) against the
budget's 1.5, and a range sample 0.8 (`trim_speed`).

Minutes of each run in the CI run of 2026-12-26 (commit 1c5f4cc), from its run folders (`scripts/run_times.py`, which
`make check` prints). Each run is one ngspice thread, and every core was busy for most of the run,
so a run's minutes are close to, or a little above, its CPU minutes.

| Bench | Corner | Runs | Minutes in all | Median | Longest |
|---|---|---|---|---|---|
| duty | typ | 1 | 17.2 | 17.2 | 17.2 |
| duty | slow | 1 | 14.7 | 14.7 | 14.7 |
| duty | slow_cold | 1 | 17.8 | 17.8 | 17.8 |
| duty | fast | 1 | 17.9 | 17.9 | 17.9 |
| macro | typ | 2 | 68.6 | 34.3 | 34.9 |
| macro | slow | 2 | 25.9 | 12.9 | 13.0 |
| macro | slow_cold | 2 | 27.0 | 13.5 | 13.6 |
| macro | fast | 2 | 47.8 | 23.9 | 23.9 |
| osc | typ | 1 | 2.9 | 2.9 | 2.9 |
| osc | slow | 1 | 2.7 | 2.7 | 2.7 |
| osc | slow_cold | 1 | 2.5 | 2.5 | 2.5 |
| osc | fast | 1 | 3.4 | 3.4 | 3.4 |
| power | typ | 1 | 41.3 | 41.3 | 41.3 |
| range | slow_cold | 40 | 54.6 | 1.4 | 1.6 |
| trim | typ | 10 | 22.0 | 2.2 | 2.5 |
| trim | slow | 10 | 31.4 | 3.1 | 3.8 |
| trim | slow_cold | 10 | 33.1 | 3.3 | 3.8 |
| trim | fast | 10 | 33.4 | 3.3 | 3.9 |
| all | | 97 | 464.2 | | |

The drawn duty path's own configuration, run beside it:

| Bench | Corner | Runs | Minutes in all | Median | Longest |
|---|---|---|---|---|---|
| duty | typ | 1 | 10.2 | 10.2 | 10.2 |
| duty | slow_cold | 1 | 11.0 | 11.0 | 11.0 |
| duty | fast | 1 | 10.9 | 10.9 | 10.9 |
| all | | 3 | 32.1 | | |

The whole CI took 64 minutes on that machine's eight cores against the 60 asked for and the 120
allowed (`ci_time` in `signoff/pending`), for about 496 minutes of runs, so even a perfect packing
on eight cores would need 62. A second CI run on a clean clone of commit cb9e4f2 (same benches,
every figure equal to the last digit, SIGNOFF OPEN and PASS) took 57 minutes for about 429
minutes of runs, so the bar holds only when the machine runs fast. The macro runs away from typical now take the trapezoidal rule at
reltol 1e-3, as the typical ones do, with their codes searched again under the same options: fast
took 24 minutes a run against 62 to 64 in the CI run of commit ae56fe7, slow and slow_cold 13
against 20 to 23. The typical macro runs took 34 minutes, as in a second CI run of commit
53933d2 (35 minutes, same decks as ae56fe7), against 27 in the run of ae56fe7, so that figure
moves with the machine by about a quarter. A trim sample took 2.2 minutes (median, 18,800 time points and 30 decisions) at typ and
3.1 to 3.3 at the other corners (about 27,000 points and 36 to 40 decisions), whose sample also
runs the tester at 27 C, and a range sample 1.4 minutes (9,800 points, 11 decisions), against
budgets of 1.2 and 1 minutes (`trim_speed`).

In this CI run the whole macro took about 170 s of CPU per simulated microsecond at typical and
about 290 at fast (reltol 1e-3, trapezoidal rule), with two rings running, the extracted
duty path, the sequencer and tester co-simulated and every comparator decision paced. In the CI
run of commit ae56fe7 fast took about 890 with gear at reltol 1e-4. `doc/design_notes.rst` records
what was tried for speed.
