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

All figures below come from schematic netlists in ngspice with the kit's corner and mismatch
models. None comes from the real-number model or from an extracted layout, which are not built
yet (see `signoff/pending`).

| Row | Figure | typ | slow | slow_cold | fast | Limit | Run |
|---|---|---|---|---|---|---|---|
| osc_frequency | ring frequency (MHz) | 119.0 | 59.6 | 63.9 | 203.8 | 50 to 250 | `signoff sim ... osc` at each corner |
| osc_startup | EN edge to a steady period (ns) | 4.2 | 8.4 | 7.9 | 2.5 | at most 80 | the same |
| duty_gain | duty-path gain (mV per % duty) | 9.94 | 9.30 | 9.67 | 10.54 | at least 8 | `signoff sim ... duty` at each corner |
| duty_range | wrong decisions on 0.5% at 35, 50 and 65% | 0 | 0 | 0 | 0 | 0 | the same |
| duty_linearity | deviation from a line, 35 to 65% (% duty) | 0.169 | 0.162 | 0.070 | 0.182 | reported | the same |
| duty_frequency | 50 against 250 MHz inputs (% duty) | 0.049 | 0.146 | 0.254 | -0.042 | reported | the same |
| duty_offset_trimmed | offset after trim, worst of 10 samples (% duty) | 0.218 | | | | at most 0.25 | CI run of `make check` |
| duty_offset_untrimmed | offset before trim, worst of 10 samples (% duty) | 0.805 | | | | reported | the same |
| duty_trim_range | samples whose offset the codes can cancel with 5% margin each side | | | 28 of 28 | | 39 of 40 | the same; 12 of the 40 samples stopped with timestep too small and gave no value, so the row is pending |
| macro_typ | wrong bits, three challenges, seeds 1 and 2 | 0 and 0 | | | | 0 | `signoff sim ... macro --corner typ` and the CI run |
| macro_typ_checked | judged bits, three challenges | 6 and 6 | | | | at least 2 | the same |
| macro_corners | wrong bits, one challenge, seeds 1 and 2 | | 0 and 0 | 0 and 0 | 0 and 0 | 0 | CI run of `make check` |
| macro_corners_checked | judged bits, one challenge | | 2 and 2 | 2 and 2 | 2 and 2 | at least 1 | the same |
| power | supply power during a response, synthesised logic on transistors (mW) | 0.227 | | | | at most 0.4 | the same |

The oscillator survey (`make survey`, seeds 1 and 2) gives a frequency sigma of 1.9 to 2.1% and a
duty sigma of 0.9 to 1.3% at typical, and 1.6 to 2.5% and 0.9 to 1.5% at the other corners, over
each seed's sixteen rings. The full CI run's figures are in `build/signoff/viora/report.json`
after `make check`.


## Using it

| Command | What it does |
|---|---|
| `make check` | Builds everything (logic, synthesised netlist, the duty path's GDS), runs the unit tests and our own LU.b and wide-metal measure, prints `signoff/pending`, and runs `signoff run` on `signoff/viora_duty.toml` (DRC, LVS and the gain row of the drawn duty path) beside `signoff/viora.toml` (every other row) |
| `make response` | One whole response (challenge 0x3a, trim code 16) on transistors at typical for two mismatch seeds, with the bits and counts that the tester read (about 10 minutes) |
| `make replay` | Two identical responses of ring 1 on both paths at every corner at reltol 1e-4, which must last 64 CLK cycles and count alike (about 2 CPU hours) |
| `make survey` | The oscillator survey that chooses the macro bench's challenges, then the tester's own search at slow, slow_cold and fast, into `tests/cases/oscillator_survey.csv` and `tests/cases/macro_challenges.csv` |
| `make codes` | Only the tester's searches, after a change of the duty path that leaves the rings alone |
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
| `layout/` | The klayout.db script that draws `viora_duty`, its plot, and our own LU.b and wide-metal measure |
| `benches/` | ngspice decks, the command benches, their shared measurement module `measure.py`, the SystemVerilog production tester and the crossing configuration |
| `scripts/` | Generators: the top netlist, the oscillator survey and its challenge plan, and the response runner |
| `synth/` | Yosys script for the sg13g2 netlist that the power bench runs |
| `signoff/` | The two sign-off configurations, their locked limits and the pending list |
| `tests/` | Unit tests (pytest) of the measurement code and the rule measure, their cases, and the planted faults |
| `doc/` | Design review, design notes and the layout plot |

## Simulation time

The whole macro runs in ngspice at about 220 s of CPU per simulated microsecond at typical, with
two rings running and the sequencer and tester co-simulated (`signoff sim ... macro --corner typ`,
2,869 s for 12.8 us, on a machine shared with other runs). A run at typical has ten responses
(five for the trim, two standalone references, three challenges) and takes about 48 minutes, and a
run at another corner has seven. `doc/design_notes.rst` gives what was tried to get there.

The whole CI (`.ci/run` on a clean clone with an empty HOME) took 86 minutes on this machine's
eight cores, 81 of them in `signoff run` (4,884 s). That is well past the 30 minutes aimed at and
inside the 120 minutes allowed. The macro runs dominate it. Each typical run took about 49
minutes, and each fast run 51 minutes (337 s per simulated microsecond, because its rings run near
200 MHz), and they start only after the block benches. We tried a stand-in sequencer for the
survey, ``xtrtol`` and reltol 1e-3 for the macro deck, and a leaner trim bench; device evaluation
of the PSP models is now 90% of the macro's time. Fewer responses a run (shared references) and
starting the macro runs first are the next things to try.

That CI run ended SIGNOFF FAIL, because 12 of the 40 range samples stopped with "timestep too
small" and the row was not yet on the pending list. Every other row was met or pending. The row
has since been listed, and CI has not been run again on that change.
