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

Every figure below comes from the CI run of 2026-12-26 (`.ci/run` on a clean clone with an empty
HOME, commit c82dff4, which ended SIGNOFF OPEN for `signoff/viora.toml` and SIGNOFF PASS for the
drawn duty path), in ngspice with the kit's corner models, and with its mismatch models where
a row has samples. The Netlist column says what was simulated: the schematic of every block, or
the extracted layout of the drawn duty path (capacitance only, `signoff/viora_duty.toml`). No
figure comes from the real-number model, which is not built yet. Rows marked pending are listed
with their reasons in `signoff/pending`.

| Row | Figure | typ | slow | slow_cold | fast | Limit | Netlist |
|---|---|---|---|---|---|---|---|
| osc_frequency | ring frequency (MHz) | 119.0 | 59.6 | 63.9 | 203.8 | 50 to 250 | schematic |
| osc_startup | EN edge to a steady period (ns) | 4.2 | 8.3 | 7.9 | 2.5 | at most 80 | schematic |
| duty_gain | duty-path gain (mV per % duty) | 9.79 | 9.19 | 9.54 | 10.36 | at least 8 | schematic |
| duty_gain (drawn path) | the same, two crossed transients (mV per % duty) | 9.17 | | 8.96 | 9.47 | at least 8 | extracted |
| duty_range | wrong decisions on 0.5% at 35, 50 and 65% | 0 | 0 | 0 | 0 | 0 | schematic |
| duty_linearity | deviation from a line, 35 to 65% (% duty) | 0.168 | 0.153 | 0.046 | 0.181 | reported | schematic |
| duty_frequency | 50 against 250 MHz inputs (% duty) | 0.053 | 0.148 | 0.253 | -0.037 | reported | schematic |
| duty_offset_trimmed | offset after trim, worst of the samples that ran (% duty) | 0.152 (8 of 10) | 0.122 (8 of 10) | 0.091 (8 of 10) | 0.148 (9 of 10) | at most 0.25, all 10 | schematic; pending: 6 samples stopped with timestep too small and one failed the bench's confirmation |
| trim.max_step_pct | largest single-code step (% duty) | 0.177 | 0.171 | 0.114 | 0.176 | budget 0.20 | schematic |
| duty_offset_untrimmed | offset before trim, worst that ran (% duty) | 0.924 | 1.262 | 1.239 | 0.741 | reported | schematic |
| duty_offset_drift | offset at the 27 C code, worst that ran (% duty) | 0.152 | 0.320 | 0.206 | 0.339 | reported | schematic |
| duty_trim_range | samples whose offset the codes cancel with 5% margin each side | | | 34 of 34 that ran | | 39 of 40 | schematic; pending: 6 of 40 stopped |
| macro_typ | wrong bits, three challenges, seeds 1 and 2 (tester's codes 11 and 11) | 0 and 0 | | | | 0 | schematic |
| macro_typ_checked | judged bits, three challenges | 6 and 6 | | | | at least 2 | schematic |
| macro_corners | wrong bits, one challenge, seeds 1 and 2 (codes searched at reltol 1e-4: slow 14 and 12, slow_cold 13 and 13, fast 13 and 14) | | 0 and 0 | 0 and 0 | 0 and 0 | 0 | schematic |
| macro_corners_checked | judged bits, one challenge | | 2 and 2 | 2 and 2 | 2 and 2 | at least 1 | schematic |
| power | supply power during a response, synthesised logic on transistors (mW) | 0.248 | | | | at most 0.4 | schematic |

Every response of every macro run lasted 64 CLK cycles, counted alike on both paths where one
ring was selected on both, opened and closed each gate once, and counted on its ring nodes under
the gates what the tester read (the macro bench's own checks). Each code away from typical was
confirmed (DUTY_BIT 1 one code below it, 0 two codes above). The drawn duty path measures
101.9 by 261.2 um (26,616 um2) and passes the kit's DRC deck, signoff's LVS and our own LU.b and
wide-metal measure (`layout/check_rules.py`, zero findings).

Runs outside CI, recorded in `doc/design_notes.rst`: the duty bench with IBIAS at 9 and 11 uA at
every corner (every figure met; at fast with 11 uA two of nine transients stopped), the shortest
bench of each block and one macro response at four crossings of supply, temperature and
passives (every figure met), the replay of identical responses at reltol 1e-4, the decks that
found the dropped gate output of fast seed 2, the tester's searches of `make codes` on 2026-12-26,
and the oscillator survey (`make survey`, seeds 1 and 2: a frequency sigma of 1.9 to 2.1% and a duty
sigma of 0.9 to 1.3% at typical, 1.6 to 2.5% and 0.9 to 1.5% at the other corners).

## Using it

| Command | What it does |
|---|---|
| `make check` | Builds everything (logic, synthesised netlist, the duty path's GDS and the extracted netlist that the benches simulate), runs the unit tests and our own LU.b and wide-metal measure, prints `signoff/pending`, and runs `signoff run` on `signoff/viora_duty.toml` (DRC, LVS and the gain row of the drawn duty path) beside `signoff/viora.toml` (every other row) |
| `make response` | One whole response (challenge 0x3a, trim code 16) on transistors at typical for two mismatch seeds, with the bits and counts that the tester read (about 10 minutes) |
| `make replay` | Two identical responses of ring 1 on both paths at every corner at reltol 1e-4, which must last 64 CLK cycles and count alike (about 2 CPU hours) |
| `make survey` | The oscillator survey that chooses the macro bench's challenges, then the tester's own search at slow, slow_cold and fast, into `tests/cases/oscillator_survey.csv` and `tests/cases/macro_challenges.csv` |
| `make codes` | Only the tester's searches (at reltol 1e-4, about 45 minutes a seed at fast), after a change of the duty path or the macro deck that leaves the rings alone |
| `make crossings` | The shortest bench of each block at the four crossings of supply, temperature and passives (`benches/crossings.toml`) |
| `make layout` | The duty path's GDS and `doc/viora_duty_layout.png` |

The survey, codes, replay and crossing runs are not part of CI. Their results are kept in
`tests/cases/` and `doc/design_notes.rst`.

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of
the specification from the project's benches, and runs DRC, LVS and extraction on the drawn duty
path. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which lists what is not met or not built yet.
The project also needs ngspice 45 with its d_cosim code model, Icarus Verilog, Verilator, Yosys,
KLayout and the ihp-sg13g2 kit under `PDK_ROOT`. `.ci/run` installs the Python packages of
`requirements.txt` (the `klayout` module among them) and checks that the others are present.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, the generated top `viora.spice` and the logic wrapper |
| `rtl/` | The sequencer and counters in SystemVerilog |
| `layout/` | The klayout.db script that draws `viora_duty`, its plot, our own LU.b and wide-metal measure, and the script that drops the shorted dummies from its extracted netlist |
| `benches/` | ngspice decks, the command benches, their shared measurement module `measure.py`, the SystemVerilog production tester and the crossing configuration |
| `scripts/` | Generators: the top netlist, the oscillator survey and its challenge plan, and the response runner |
| `synth/` | Yosys script for the sg13g2 netlist that the power bench runs |
| `signoff/` | The two sign-off configurations, their locked limits and the pending list |
| `tests/` | Unit tests (pytest) of the measurement code and the rule measure, their cases, and the planted faults |
| `doc/` | Design review, design notes and the layout plot |

## Simulation time

Minutes of each run in the CI run above, from its run folders (`scripts/run_times.py`, which
`make check` prints). Each run is one ngspice thread. For most of the run every core was busy,
and in its first minutes there were more runs than cores, so a run's minutes are close to, or a
little above, its CPU minutes.

| Bench | Corner | Runs | Minutes in all | Median | Longest |
|---|---|---|---|---|---|
| duty | typ | 1 | 15.3 | 15.3 | 15.3 |
| duty | slow | 1 | 13.8 | 13.8 | 13.8 |
| duty | slow_cold | 1 | 16.0 | 16.0 | 16.0 |
| duty | fast | 1 | 15.8 | 15.8 | 15.8 |
| macro | typ | 2 | 53.4 | 26.7 | 26.8 |
| macro | slow | 2 | 22.3 | 11.1 | 11.3 |
| macro | slow_cold | 2 | 26.2 | 13.1 | 13.4 |
| macro | fast | 2 | 67.9 | 34.0 | 34.4 |
| osc | typ | 1 | 2.4 | 2.4 | 2.4 |
| osc | slow | 1 | 2.2 | 2.2 | 2.2 |
| osc | slow_cold | 1 | 2.3 | 2.3 | 2.3 |
| osc | fast | 1 | 2.7 | 2.7 | 2.7 |
| power | typ | 1 | 32.0 | 32.0 | 32.0 |
| range | slow_cold | 40 | 55.8 | 1.4 | 1.8 |
| trim | typ | 10 | 19.1 | 1.8 | 2.6 |
| trim | slow | 10 | 21.1 | 2.2 | 2.8 |
| trim | slow_cold | 10 | 22.1 | 2.2 | 2.7 |
| trim | fast | 10 | 22.1 | 2.2 | 3.0 |
| all (`signoff/viora.toml`) | | 97 | 412.4 | | |
| duty, drawn path extracted | typ | 1 | 5.9 | 5.9 | 5.9 |
| duty, drawn path extracted | slow_cold | 1 | 6.7 | 6.7 | 6.7 |
| duty, drawn path extracted | fast | 1 | 6.9 | 6.9 | 6.9 |
| all (`signoff/viora_duty.toml`) | | 3 | 19.6 | | |

No other simulation ran on the machine during this CI run (the unit tests ran once, for a few
seconds).

The whole CI took 71 minutes on this machine's eight cores (83 in the run before it), against the
60 asked for and the 120 allowed, for about 432 CPU minutes, about 54 if packed perfectly
(`ci_time` in `signoff/pending`). signoff starts its runs in the order of the locked rows (osc,
duty, trim, range, macro, power), so the macro runs started only after the 80 trim and range
samples, 26 minutes in, and power only when the first macro run ended, 37 minutes in; its 32
minutes ended the run (`ci_order`).

The whole macro runs at about 145 s of CPU per simulated microsecond at typical (reltol 1e-3), and
at reltol 1e-4 at about 150 at slow, 175 at slow_cold and 450 at fast, with two rings running and
the sequencer and tester co-simulated (225, 230, 275 and 680 in the run before, when 48 kit
buffers drove EN and SEL). A typical run has eight responses (five for the tester's trim search,
three challenges) at reltol 1e-3, and a run at another corner three at 1e-4 (two to confirm the
surveyed code, one challenge), each after a short run that measures the chosen rings alone.
`doc/design_notes.rst` records what was tried for speed: a stand-in sequencer for the survey,
`xtrtol` and reltol 1e-3 for the macro deck (kept at typical only, since at fast a search at 1e-3
ended six and two codes from the one at 1e-4), resistors in place of the static EN and SEL
buffers, a 100 ps step for the power deck, one held integration for the trim and range benches,
and looser probes (reltol 1e-3), which lost the trips and were not kept.
