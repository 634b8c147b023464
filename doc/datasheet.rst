VIORA datasheet
===============

VIORA is a ring-oscillator PUF hard macro on IHP SG13G2, built from sg13_lv devices only, for 1.08
to 1.32 V and -40 to 105 C. It gives a 240-bit response from sixteen ring oscillators compared in
120 pairs. A challenge selects two rings, one for each path. Each pair gives a frequency bit, from
the two 10-bit counts of a 1 us window, and a duty-cycle bit, from two charge pumps that integrate
the duty of the two rings onto 3.6 pF each and a StrongARM comparator with a 5-bit trim. Both
bits come from the same window, so one response costs 64 CLK cycles at 50 MHz.

The offset of the duty path is trimmed once at test, with one ring selected on both paths. The
code is stored outside the macro and applied on the static TRIM pins.

Block diagram
-------------

::

   CH[7:4]                                       +-> counter 1 (10 b) --+-> FREQ_BIT
     |    ring 0 .. ring 15     +-> selector 1 --+                      |   COUNT1[9:0]
   EN[15:0] (NAND enable) ------+                +-> pump 1 --V1--+     |   COUNT2[9:0]
     |                          +-> selector 2 --+                +-> comparator -> DUTY_BIT
   CH[3:0]                                       +-> pump 2 --V2--+     ^
                                                 +-> counter 2 (10 b)   TRIM[4:0]

   IBIAS -> bias (mirrors, VREF = VDD/2) -> pumps
   CLK, RST_N, START -> sequencer: window, gates, pump reset, comparator clock, DONE

Each unselected ring is held stopped by its NAND enable. A ring runs at about 119 MHz at typical
and drives its path's counter and pump through a transmission-gate selector. The window opens and
closes on CLK, and a two-flop synchroniser in each ring's own domain makes the path's gate, so
each counter and each pump takes a whole number of that ring's cycles. The pumps source 2 uA
while their input is high and sink 2 uA while it is low, so V1 - V2 follows the duty difference of
the two rings. The comparator's SR latch is cleared before each decision, so a missed decision
reads 0.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, one supply for the analog blocks and the logic
   * - IBIAS
     - input
     - Bias current, 10 uA sunk by the macro (limits under Bias current)
   * - CLK
     - input
     - 50 MHz, so the window is exactly 50 cycles (1 us)
   * - RST_N
     - input
     - Asynchronous assert, release synchronised to CLK. START is first accepted on the fourth rising CLK edge after RST_N rises, and only when it was sampled low on the third
   * - START
     - input
     - Starts one response when sampled high on a rising CLK edge after being sampled low, in idle or after DONE
   * - CH[7:0] (CH0 to CH7)
     - input
     - Challenge, latched on the edge that accepts START. CH[7:4] selects the ring of path 1 and CH[3:0] that of path 2
   * - TRIM[4:0] (TRIM0 to TRIM4)
     - static
     - Comparator trim, offset binary, codes 0 to 31. A higher code makes DUTY_BIT 1 less likely
   * - TEST
     - static
     - 1 drives COUNT1 and COUNT2. 0 holds them at zero, so raw counts never leave the macro in use
   * - FREQ_BIT
     - output
     - 1 when COUNT1 > COUNT2. A tie gives 0
   * - DUTY_BIT
     - output
     - 1 when V1 - V2 lies above the trimmed trip, that is when the ring of path 1 has the higher duty
   * - DONE
     - output
     - Falls on the CLK edge that accepts START and rises when the bits are registered. The bits are valid from its rising edge
   * - COUNT1[9:0], COUNT2[9:0]
     - output
     - Whole ring cycles of each path in the window, in test mode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - IBIAS
     - 10 uA nominal, 9.2 to 11 uA (Bias current)
   * - CLK
     - 50 MHz
   * - TRIM[4:0], TEST
     - held still through a response

The macro is verified at four corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors
   * - typ
     - tt
     - 1.20
     - 27
     - typical
   * - slow
     - ss
     - 1.08
     - 105
     - wcs
   * - slow_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - fast
     - ff
     - 1.32
     - -40
     - bcs

Response sequence
-----------------

The tester sets CH[7:0] and raises START for one CLK cycle, both timed to CLK. DONE falls on the
edge that accepts START and rises 63 edges later with FREQ_BIT, DUTY_BIT and the counts
registered. The next START can be accepted on the following edge, so a response takes 64 CLK
cycles (1.28 us). START held high, a second START pulse and a change of CH during a response
start nothing and change nothing. START high across the release of RST_N is not taken as a start.

.. list-table::
   :header-rows: 1

   * - State
     - CLK cycles
     - Action
   * - IDLE
     - -
     - All rings stopped, pumps held at VREF, comparator clock low
   * - SETTLE
     - 8
     - Challenge latched, the two rings enabled and selected, counters cleared. The pump reset is released at the last cycle
   * - WINDOW
     - 50
     - Window high, exactly 1 us. Each path's gate follows within two of its ring's cycles
   * - DRAIN
     - 4
     - Gates fall, pumps hold V1 and V2
   * - COMPARE
     - 1
     - Comparator clock high. Its SR latch holds the decision
   * - DONE
     - -
     - Bits and counts registered, DONE high, rings stopped, pumps back in reset

In the timing diagram below, edge 0 is the CLK edge that accepts START. EN, PUMP_RST, the window,
the gates and CMP_CLK are internal and are shown for orientation.

::

   CLK edge                 0    1      4      7    8                 58      62    63
                            |    |      |      |    |                 |       |     |
   START               ___/----\_____________________________~______________________________
   CH[7:0]             xxX====Xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx~xxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
   DONE                ------\_______________________________~________________________/-----
   EN (two rings)      ___________/--------------------------~------------------------\_____
   PUMP_RST            -------------------------\____________~________________________/-----
   window              ______________________________/-------~---------\____________________
   GATE1, GATE2        ______________________________/-------~----------\___________________
   CMP_CLK             ______________________________________~_________________/------\_____
   FREQ_BIT, DUTY_BIT  ======================================~=======================X======
   COUNT1, COUNT2      ======================================~=======================X======

The counter clear is released at edge 4, while the gates are still low, so no count starts near
the release. The counts are held in the CLK domain, so no output moves while the rings run.

A whole 240-bit response is 120 responses, one for each pair (a, b) with a < b, with CH[7:4] = a
and CH[3:0] = b, in the order (0, 1), (0, 2) up to (14, 15). The 120 frequency bits come first
and the 120 duty bits of the same pairs follow (as ``make response`` prints them from the model).
At 50 MHz this takes 7,680 CLK cycles (153.6 us).

Trim procedure
--------------

The trim cancels the path offset of the duty bit. With one ring selected on both paths the two
pumps see the same duty, so DUTY_BIT is set by the offset alone. The tester runs the search at
27 C and stores the code outside the macro:

1. Hold the part at 27 C and select one ring K on both paths (CH = 0xKK, for example 0x11).
2. Start from code 0. For bit 4 down to bit 0 (MSB first), set TRIM to the code with that bit
   added and run one response. Keep the bit when DUTY_BIT is 1, clear it when DUTY_BIT is 0.
3. After the fifth response the code is the largest one that leaves DUTY_BIT at 1. Store it and
   apply it on TRIM[4:0] whenever the macro is used.

Because the kept code is the largest that still gives 1, the residual offset lies within one
trim step above zero, not within half a step. The largest single step is held to 0.20% duty so
that the residual at the condition of the search, one ring on both paths, stays inside the 0.25%
of the specification. With two different rings the path's offset also moves with their
frequencies and with the phase between their edges, by up to 0.45% of duty in a phase sweep at
slow (one pair instance with the extracted duty path, design notes, Model bench). The same search
runs in the macro bench at typical, and ``make codes`` runs it at the other corners
(``benches/measure.py``, ``tester_code``).

Electrical characteristics
--------------------------

Every figure in the table below is taken from ``README.md``, which names its run: the CI run of
2026-12-27 on a clean clone of commit c46a37c (``.ci/run``), which ended SIGNOFF OPEN for
``signoff/viora.toml`` and SIGNOFF PASS for the drawn duty path. The runs are ngspice with the
kit's corner models, and with its mismatch models where a row has samples. The Netlist column says
what was simulated. "Extracted duty path" means the extracted layout of the duty path (capacitance
only, less its shorted dummies) with the bias, rings, selectors and logic on their schematics.
signoff's own tables label these rows "on the schematic", because ``viora_bias`` has no layout. No
figure in this table comes from the real-number model except the two logic rows. A dash marks a
corner that the row does not name.

.. list-table::
   :header-rows: 1
   :widths: 16 26 8 8 8 8 12 14

   * - Row
     - Figure
     - typ
     - slow
     - slow_cold
     - fast
     - Limit
     - Netlist
   * - osc_frequency
     - Ring frequency (MHz)
     - 119.0
     - 59.6
     - 63.9
     - 203.8
     - 50 to 250
     - schematic
   * - osc_startup
     - EN edge to a steady period (ns)
     - 4.2
     - 8.3
     - 7.9
     - 2.5
     - at most 80
     - schematic
   * - duty_gain
     - Duty-path gain, slope of a line over 35 to 65% duty, 100 MHz inputs (mV per % duty)
     - 8.99
     - 8.71
     - 8.99
     - 9.23
     - at least 8
     - extracted duty path
   * - duty_gain (drawn path)
     - The same slope from two crossed transients, 35 to 65% duty, 100 MHz inputs (mV per % duty)
     - 9.23
     - \-
     - 9.01
     - 9.55
     - at least 8
     - extracted duty path alone
   * - duty_range
     - Wrong decisions on 0.5% differences at 35, 50 and 65% duty
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted duty path
   * - duty_linearity
     - Deviation from a line, 35 to 65% (% duty)
     - 0.210
     - 0.258
     - 0.258
     - 0.202
     - reported
     - extracted duty path
   * - duty_frequency
     - 50 against 250 MHz inputs (% duty)
     - -0.983
     - -0.821
     - -1.024
     - -1.306
     - reported
     - extracted duty path
   * - duty_offset_trimmed
     - Offset after trim, one 50 MHz clock on both pumps, code computed from that offset, worst of 10 samples (% duty)
     - 0.147
     - 0.154
     - 0.126
     - 0.162
     - at most 0.25
     - extracted duty path
   * - trim.max_step_pct
     - Largest single trim step, worst of 10 samples (% duty)
     - 0.194
     - 0.201
     - 0.178
     - 0.203
     - budget 0.20
     - extracted duty path
   * - duty_offset_untrimmed
     - Offset before trim, worst of 10 samples (% duty)
     - 1.033
     - 1.347
     - 1.693
     - 0.744
     - reported
     - extracted duty path
   * - duty_offset_drift
     - Offset under the 27 C code, worst of 10 samples (% duty)
     - 0.147
     - 0.572
     - 0.351
     - 0.247
     - reported
     - extracted duty path
   * - duty_trim_range
     - Samples whose offset the codes cancel with 5% of the range to spare each side
     - \-
     - \-
     - 39 of 40
     - \-
     - 39 of 40
     - extracted duty path
   * - macro_typ
     - Wrong bits, three challenges, seeds 1 and 2
     - 0 and 0
     - \-
     - \-
     - \-
     - 0
     - extracted duty path
   * - macro_typ_checked
     - Judged bits, three challenges, seeds 1 and 2
     - 6 and 6
     - \-
     - \-
     - \-
     - at least 2
     - extracted duty path
   * - macro_corners
     - Wrong bits, one challenge, seeds 1 and 2
     - \-
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0
     - extracted duty path
   * - macro_corners_checked
     - Judged bits, one challenge, seeds 1 and 2
     - \-
     - 2 and 2
     - 2 and 2
     - 2 and 2
     - at least 1
     - extracted duty path
   * - power
     - Supply power during a response, logic as synthesised sg13g2 cells (mW)
     - 0.267
     - \-
     - \-
     - \-
     - at most 0.4
     - extracted duty path
   * - logic_bench
     - Failures of the self-checking logic bench
     - 0
     - \-
     - \-
     - \-
     - 0
     - model and RTL
   * - logic_reset
     - Outputs unknown after reset
     - 0
     - \-
     - \-
     - \-
     - 0
     - model and RTL
   * - model_agreement
     - Model against transistors on a pair's duty difference (% duty), worse of two samples
     - 0.305 (missed)
     - 0.410 (missed)
     - 0.067
     - refused
     - at most 0.2
     - model against extracted duty path
   * - flow_setup, flow_hold
     - Worst setup and hold slack, slow and fast Liberty corners (ns)
     - 2.21, 0.12
     - \-
     - \-
     - \-
     - at least 0
     - routed sg13g2 cells
   * - flow_drc, flow_antenna
     - Routing and antenna violations
     - 0, 0
     - \-
     - \-
     - \-
     - 0
     - routed sg13g2 cells

At the rings' own 200 to 209 MHz at fast the gain is 7.4 to 7.8 mV/% (the model bench's pump
windows at commit c127c70, extracted duty path), and near equal duty with both inputs' edges
together the local slope is lower than the line (6.95 mV/% in one slow_cold sample, the trim
bench's window deck on the extracted duty path at commit f32bf9b).

The two logic rows come from ``signoff sim signoff/viora.toml logic --corner typ`` at commit
6611436 (the RTL inside the real-number model, no process corner). The flow rows come from
``signoff sim signoff/viora.toml flow --corner typ`` at commit 7edc68c (the stock OpenROAD flow,
timed at its slow and fast Liberty corners). The rows marked missed stand in
``signoff/pending``. The model_agreement figures come from the model bench outside CI
(``signoff sim benches/model.toml model --corner C --samples 2 -j 2`` at commit c127c70), whose
runs pass the CPU budget. At fast its validity check refused both samples, because the pumps
gain under 8 mV/% at the rings' 200 to 209 MHz. The misses at typ and slow come from pairs of
nearly equal frequencies, whose pumps disturb each other while their input edges lie within a few
nanoseconds (``doc/design_notes.rst``). Every macro response in the CI run lasted 64 CLK cycles and passed the bench's gate and
same-ring checks. The trim codes of the macro runs were 17 and 9 at typical (the tester's own
search) and, from ``make codes``, 18 and 12 at slow, 18 and 10 at slow_cold and 13 and 10 at fast.
The ring survey (``make survey``, seeds 1 and 2) gives a frequency sigma of 1.9 to 2.1% and a duty
sigma of 0.9 to 1.3% at typical, and 1.6 to 2.5% and 0.9 to 1.5% at the other corners.

Note that the untrimmed offset at slow_cold has a sigma near 0.6%, against the 0.3% planned, so
the trim range holds only 39 of 40 samples there, exactly at the row's limit. The design notes
trace most of it to the pumps' 0.3 um switches.

Bias current
------------

The pump currents are mirrored from IBIAS, so the duty gain follows the bias current. The duty
bench ran once with IBIAS at 9 and 11 uA at every corner (``signoff sim signoff/viora.toml duty
--corner typ,slow,slow_cold,fast --at ibias_ua=9,11`` at commit dd7a23c, extracted and paced duty
path before the shields and the 9 um comparator plates, gear, 0.5 ns step limit, recorded in
``doc/design_notes.rst``). All 56 transients ran to their ends with no wrong decision.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 9 uA (mV/%)
     - Gain at 11 uA (mV/%)
   * - typ
     - 8.07
     - 9.94
   * - slow
     - 7.86
     - 9.52
   * - slow_cold
     - 8.10
     - 9.88
   * - fast
     - 8.28
     - 10.24

At slow the gain with 9 uA is 7.86 mV/%, under the 8 mV/% of the specification. A straight line
between the two slow figures reaches 8 mV/% at about 9.2 uA, and the CI gain of 8.71 mV/% at
10 uA scaled in proportion to IBIAS gives the same. This bound is interpolated, not simulated.
IBIAS must therefore stay between 9.2 and 11 uA. Above 11 uA the macro has not been simulated.

PUF figures
-----------

Uniqueness (the mean pairwise Hamming distance, 45 to 55%) and the magnitude of the phi
coefficient between the frequency and the duty bits (below 0.3) come from the model bench
``puf``. It draws 40 instances of the real-number model from the ring statistics of each of two
mismatch samples at typical, and is judged by the stretch rows ``uniqueness`` and ``phi``, which
gate nothing. Their figures are filled from CI's values and are never copied here by hand.

The ``puf`` bench (``benches/model.py``, statistics in ``benches/puf.py``) is configured in
``benches/model.toml``, outside CI, because its runs pass the CPU budget (``signoff/pending``).
Each instance also runs whole responses at -40 C and 105 C with its 27 C code, with each ring
moved by the drift that the sample's sixteen rings showed between the temperatures. The pumps
and the comparator keep their 27 C figures there. One run at typical gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Sample 1
     - Sample 2
     - Row
   * - Uniqueness (%)
     - 49.84
     - 49.87
     - 45 to 55
   * - Phi coefficient, magnitude
     - 0.083
     - 0.164
     - at most 0.3
   * - Bits that flip between -40 C and 105 C (%)
     - 4.66
     - 5.22
     - none
   * - Frequency bits that flip (%)
     - 5.40
     - 6.77
     - none
   * - Duty bits that flip (%)
     - 3.92
     - 3.67
     - none

These come from ``signoff sim benches/model.toml puf --corner typ --samples 2 -j 2`` at commit
c127c70 (model instances drawn from schematic rings, duty path extracted). About 5% of the bits
flip between the temperature ends, more of them frequency bits than duty bits, so a chip team
that needs stable bits must mask the pairs that flip at enrolment.
``make datasheet RUN=NAME`` writes a signoff run's figures into ``doc/NAME_puf.rst``.

Plots
-----

``make datasheet RUN=NAME`` reads ``build/signoff/viora/spec/values.csv`` after a whole signoff
run (``make check``) and writes these files into ``doc/``:

- ``NAME_gain.png``, the duty-path transfer and gain at each corner against the 8 mV/% limit
- ``NAME_offset.png``, the offset of every trim sample before trim, under the 27 C code and after
  trim, with the worst after trim marked, against the 0.25% limit
- ``NAME_frequency.png``, the ring frequency at each corner against 50 to 250 MHz, beside the
  sixteen rings of each seed from ``tests/cases/oscillator_survey.csv`` (counts estimated from
  320 ns of each ring alone)
- ``NAME_puf.rst``, the uniqueness and phi samples, when the run has them

The script (``scripts/datasheet_plots.py``) takes the limits from ``signoff/viora.limits.toml``
and fails on a missing or garbled file, an unknown row or unit, or a plot whose row has no value
at any corner. A corner without a value is marked "no value" in its plot. A file is committed only
when it comes from a real run, under that run's name.

The plots below come from the values of the CI run of commit c46a37c (extracted duty path for
the gain and offsets, schematic rings for the frequency), written by
``scripts/datasheet_plots.py`` with ``--run ci-c46a37c``. That run has no uniqueness or phi value,
because the ``puf`` bench is not in CI.

.. image:: ci-c46a37c_gain.png

.. image:: ci-c46a37c_offset.png

.. image:: ci-c46a37c_frequency.png

Layout of the duty path
-----------------------

.. image:: viora_duty_layout.png

The duty path (both pumps, the comparator and its trim array) is drawn by ``layout/viora_duty.py``
with the kit's PCells, and ``make layout`` writes the GDS and this plot. It measures 101.9 by
260.2 um (26,514 um2) and passes the kit's DRC deck, signoff's LVS and our own LU.b and wide-metal
measure (``layout/check_rules.py``, zero findings).

- Every row is mirror-symmetric about one vertical axis, with the pump 1 and INP sides on the
  left.
- The pumps' source and sink mirrors are interleaved A B B A for a common centroid, and each
  pump's switches sit beside its cascode, whose drain is kept short.
- The comparator's input pair is a cross-coupled quad. The trim units of both sides form one
  common-centroid array with a ring of dummies.
- The two 49 by 49 um pump plates sit side by side above the rows, and the comparator's 9 by
  9 um plates on its integrating nodes below them.
- Each pump-output spine runs between two Metal4 VSS shields, so every net that switches with the
  trim code couples at most 0.23 fF to either pump output, and its two couplings differ by at most
  0.052 fF.
- A substrate ring encloses the rows and spines.
