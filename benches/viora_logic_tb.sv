// Self-checking testbench of the VIORA logic inside the real-number model.

`timescale 1ns / 1fs

module viora_logic_tb;

  localparam real ClockNs       = 20.0;
  localparam int  ResponseLimit = 100;     // cycles from START to DONE before giving up
  localparam int  FirstTrimRing  = 10;
  localparam int  SecondTrimRing = 6;
  localparam real FreqJudgedMhz  = 2.0;    // two counts in the 1 us window
  localparam real DutyJudgedMv   = 0.05;   // distance from the trip
  localparam real LevelToleranceMv = 0.01;
  localparam int  LeastJudged    = 40;     // of each bit over the 120 pairs

  logic       clk = 1'b0;
  logic       rst_n, start, test;
  logic [7:0] ch;
  logic [4:0] trim;

  always #(ClockNs / 2) clk = ~clk;

  // SUPPLY AND BIAS
  real vdd   = 1.2;                       // V
  real ibias = 10.0;                      // uA

  // MODELS
  // The second instance shares every input and differs from the first in ring 5 alone,
  // which runs at the frequency of ring 3 for the count tie.
  logic       freq_bit, duty_bit, done;
  logic [9:0] count1, count2;
  logic       tie_freq_bit, tie_duty_bit, tie_done;
  logic [9:0] tie_count1, tie_count2;

  viora_model dut (
      .VDD     (vdd),
      .VSS     (0.0),
      .IBIAS   (ibias),
      .CLK     (clk),
      .RST_N   (rst_n),
      .START   (start),
      .CH      (ch),
      .TRIM    (trim),
      .TEST    (test),
      .FREQ_BIT(freq_bit),
      .DUTY_BIT(duty_bit),
      .DONE    (done),
      .COUNT1  (count1),
      .COUNT2  (count2)
  );

  viora_model #(.ParamsPlusarg("tie_params")) tie (
      .VDD     (vdd),
      .VSS     (0.0),
      .IBIAS   (ibias),
      .CLK     (clk),
      .RST_N   (rst_n),
      .START   (start),
      .CH      (ch),
      .TRIM    (trim),
      .TEST    (test),
      .FREQ_BIT(tie_freq_bit),
      .DUTY_BIT(tie_duty_bit),
      .DONE    (tie_done),
      .COUNT1  (tie_count1),
      .COUNT2  (tie_count2)
  );

  // FAILURES
  int failures = 0;

  task fail(input string what);
    failures++;
    $display("logic_bench: fail at %0.1f ns: %s", $realtime, what);
  endtask

  // INSTANCE
  // The bench reads the parameter file on its own, so that its predictions do not share the
  // model's reader.
  real freq_mhz [16];
  real duty1_pct [16];
  real duty2_pct [16];
  real shift1_pct, shift2_pct;
  real gain [1:2];
  real curvature [1:2];
  real freq_coefficient [1:2];
  real offset [1:2];
  real trip16_mv;
  real weight_mv [5];

  task read_instance(input string name);
    int    file;
    string line, keyword;
    int    index, fields, rings;
    real   a, b, c, d, e, f;

    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "logic_bench: cannot open %s", name);
    rings = 0;
    while ($fgets(line, file) > 0) begin
      if ($sscanf(line, "%s", keyword) != 1 || keyword[0] == "#") continue;
      if (keyword == "ring") begin
        fields = $sscanf(line, "%s %d %f %f %f", keyword, index, a, b, c);
        if (fields != 5 || index < 0 || index > 15) $fatal(1, "logic_bench: bad ring line in %s: %s", name, line);
        freq_mhz[index]  = a;
        duty1_pct[index] = b;
        duty2_pct[index] = c;
        rings++;
      end else if (keyword == "coupling") begin
        if ($sscanf(line, "%s %f %f", keyword, a, b) != 3) $fatal(1, "logic_bench: bad coupling line in %s", name);
        shift1_pct = a;
        shift2_pct = b;
      end else if (keyword == "pump") begin
        if ($sscanf(line, "%s %d %f %f %f %f", keyword, index, a, b, c, d) != 6 || index < 1 || index > 2)
          $fatal(1, "logic_bench: bad pump line in %s", name);
        gain[index]             = a;
        curvature[index]        = b;
        freq_coefficient[index] = c;
        offset[index]           = d;
      end else if (keyword == "cmp") begin
        if ($sscanf(line, "%s %f %f %f %f %f %f", keyword, a, b, c, d, e, f) != 7)
          $fatal(1, "logic_bench: bad cmp line in %s", name);
        trip16_mv    = a;
        weight_mv[0] = b;
        weight_mv[1] = c;
        weight_mv[2] = d;
        weight_mv[3] = e;
        weight_mv[4] = f;
      end else begin
        $fatal(1, "logic_bench: the bench takes measured rings only, not '%s' (%s)", keyword, name);
      end
    end
    $fclose(file);
    if (rings != 16) $fatal(1, "logic_bench: %s has %0d ring lines", name, rings);
  endtask

  // PREDICTIONS
  function real magnitude(input real value);
    magnitude = value < 0.0 ? -value : value;
  endfunction

  function real trip(input int code);
    trip = trip16_mv - ((code & 16) ? 0.0 : weight_mv[4]);
    for (int k = 0; k < 4; k++)
      if ((code >> k) & 1) trip = trip + weight_mv[k];
  endfunction

  function real level(input int path, input real duty, input real frequency, input real gated_us);
    level = offset[path] + gain[path] * (duty - 50.0) * gated_us
          + curvature[path] * (duty - 50.0) * (duty - 50.0) + freq_coefficient[path] * (frequency - 100.0);
  endfunction

  // V1 - V2 for rings a and b, over the whole cycles that each path counted
  function real difference(input int a, input int b, input int cycles1, input int cycles2);
    real duty1, duty2;

    duty1 = duty1_pct[a] + (a != b ? shift1_pct : 0.0);
    duty2 = duty2_pct[b] + (a != b ? shift2_pct : 0.0);
    difference = level(1, duty1, freq_mhz[a], cycles1 / freq_mhz[a])
               - level(2, duty2, freq_mhz[b], cycles2 / freq_mhz[b]);
  endfunction

  // The largest code whose trip lies below the difference, found by scanning every code
  function int expected_code(input real difference_mv);
    expected_code = 0;
    for (int code = 0; code < 32; code++)
      if (trip(code) < difference_mv) expected_code = code;
  endfunction

  // SEQUENCE EVENTS
  // Edges are counted from the CLK edge that samples START, which is edge 0.
  int          edge_index;
  int          done_fall, done_rise, en_rise, en_fall, window_rise, window_fall;
  int          pump_fall, pump_rise, cmp_rise, cmp_fall, clr_fall, clr_rise, clear_fall;
  int          done_falls, done_rises, en_rises, window_rises, cmp_rises;
  real         window_rise_ns, window_fall_ns, cmp_rise_ns;
  int          gate_rises [1:2];
  real         gate_rise_ns [1:2];
  real         gate_fall_ns [1:2];
  logic [15:0] en_running;
  logic        done_at_start;              // DONE is low after a reset

  always @(posedge clk) edge_index++;

  task clear_events;
    {done_fall, done_rise, en_rise, en_fall, window_rise, window_fall} = {6{32'hffff_ffff}};
    {pump_fall, pump_rise, cmp_rise, cmp_fall, clr_fall, clr_rise, clear_fall} = {7{32'hffff_ffff}};
    {done_falls, done_rises, en_rises, window_rises, cmp_rises} = '0;
    gate_rises = '{0, 0};
    gate_rise_ns = '{-1.0, -1.0};
    gate_fall_ns = '{-1.0, -1.0};
    window_rise_ns = -1.0;
    window_fall_ns = -1.0;
    cmp_rise_ns    = -1.0;
    en_running     = '0;
  endtask

  always @(done)
    if (done === 1'b0) begin
      done_falls++;
      done_fall = edge_index;
    end else if (done === 1'b1) begin
      done_rises++;
      done_rise = edge_index;
    end

  always @(dut.en)
    if (dut.en !== '0) begin
      en_rises++;
      en_rise    = edge_index;
      en_running = dut.en;
    end else begin
      en_fall = edge_index;
    end

  always @(dut.core.window)
    if (dut.core.window === 1'b1) begin
      window_rises++;
      window_rise    = edge_index;
      window_rise_ns = $realtime;
    end else if (dut.core.window === 1'b0) begin
      window_fall    = edge_index;
      window_fall_ns = $realtime;
    end

  always @(dut.pump_rst)
    if (dut.pump_rst === 1'b0) pump_fall = edge_index;
    else if (dut.pump_rst === 1'b1) pump_rise = edge_index;

  always @(dut.core.count_clear)
    if (dut.core.count_clear === 1'b0) clear_fall = edge_index;

  always @(dut.cmp_clr)
    if (dut.cmp_clr === 1'b0) clr_fall = edge_index;
    else if (dut.cmp_clr === 1'b1) clr_rise = edge_index;

  always @(dut.gate1)
    if (dut.gate1 === 1'b1) begin
      gate_rises[1]++;
      gate_rise_ns[1] = $realtime;
    end else if (dut.gate1 === 1'b0) begin
      gate_fall_ns[1] = $realtime;
    end

  always @(dut.gate2)
    if (dut.gate2 === 1'b1) begin
      gate_rises[2]++;
      gate_rise_ns[2] = $realtime;
    end else if (dut.gate2 === 1'b0) begin
      gate_fall_ns[2] = $realtime;
    end

  // AT THE DECISION
  // The pumps return to VREF when DONE rises, so their levels are kept at the comparator clock.
  real v1_mv, v2_mv;
  int  pump_cycles1, pump_cycles2;

  always @(dut.cmp_clk)
    if (dut.cmp_clk === 1'b1) begin
      cmp_rises++;
      cmp_rise     = edge_index;
      cmp_rise_ns  = $realtime;
      v1_mv        = dut.v1_mv;
      v2_mv        = dut.v2_mv;
      pump_cycles1 = dut.cycles1;
      pump_cycles2 = dut.cycles2;
    end else if (dut.cmp_clk === 1'b0) begin
      cmp_fall = edge_index;
    end

  // COUNTS HIDDEN OUTSIDE TEST MODE
  always @(posedge clk)
    if (test === 1'b0 && (count1 !== 10'd0 || count2 !== 10'd0))
      fail($sformatf("COUNT1 %0d and COUNT2 %0d with TEST at 0", count1, count2));

  // STEPS OF A RESPONSE
  // Inputs change at falling CLK edges, as the production tester drives them.
  task begin_response(input logic [7:0] challenge, input logic [4:0] code);
    @(negedge clk);
    ch   = challenge;
    trim = code;
    @(negedge clk);
    start = 1'b1;
    clear_events();
    edge_index    = -1;
    done_at_start = done;
  endtask

  task wait_done(output bit ok);
    int cycles;

    cycles = 0;
    do begin
      @(posedge clk);
      #1;
      cycles++;
    end while (done !== 1'b1 && cycles < ResponseLimit);
    ok = done === 1'b1;
    if (!ok) fail($sformatf("DONE did not rise within %0d cycles of START (ch=%02h)", ResponseLimit, ch));
  endtask

  task expect_edge(input string what, input int seen, input int wanted);
    if (seen != wanted) fail($sformatf("%s at CLK edge %0d after START, expected %0d", what, seen, wanted));
  endtask

  // Timing of the response just finished, as SETTLE 8, WINDOW 50, DRAIN 4 and COMPARE 1 cycles
  task check_sequence(input logic [7:0] challenge);
    logic [15:0] wanted_en;

    wanted_en = (16'd1 << challenge[7:4]) | (16'd1 << challenge[3:0]);
    if (done_falls != (done_at_start ? 1 : 0) || done_rises != 1)
      fail($sformatf("DONE fell %0d and rose %0d times in one response (ch=%02h)", done_falls, done_rises, challenge));
    if (done_at_start) expect_edge("DONE fell", done_fall, 0);
    expect_edge("rings enabled", en_rise, 1);
    expect_edge("count clear released", clear_fall, 4);
    expect_edge("pump reset released", pump_fall, 7);
    expect_edge("window opened", window_rise, 8);
    expect_edge("window closed", window_fall, 58);
    expect_edge("CMP_CLK rose", cmp_rise, 62);
    expect_edge("CMP_CLR fell", clr_fall, 62);
    expect_edge("CMP_CLK fell", cmp_fall, 63);
    expect_edge("CMP_CLR rose", clr_rise, 63);
    expect_edge("pump reset asserted", pump_rise, 63);
    expect_edge("rings stopped", en_fall, 63);
    expect_edge("DONE rose", done_rise, 63);
    if (window_rises != 1 || cmp_rises != 1 || en_rises != 1)
      fail($sformatf("window %0d, CMP_CLK %0d and enable %0d rises in one response", window_rises, cmp_rises, en_rises));
    if (en_running !== wanted_en)
      fail($sformatf("rings %04h enabled for ch=%02h, expected %04h", en_running, challenge, wanted_en));
    if (dut.en !== '0) fail($sformatf("rings %04h still enabled after DONE", dut.en));

    // Gates open after the window and close before the comparator clock
    for (int path = 1; path <= 2; path++) begin
      if (gate_rises[path] != 1)
        fail($sformatf("gate %0d opened %0d times in one response", path, gate_rises[path]));
      else if (gate_rise_ns[path] <= window_rise_ns || gate_fall_ns[path] <= window_fall_ns
               || gate_fall_ns[path] >= cmp_rise_ns)
        fail($sformatf("gate %0d open from %0.3f to %0.3f ns against the window %0.3f to %0.3f ns and CMP_CLK at %0.3f ns",
                       path, gate_rise_ns[path], gate_fall_ns[path], window_rise_ns, window_fall_ns, cmp_rise_ns));
    end
  endtask

  // RESULTS
  int judged_freq = 0;
  int judged_duty = 0;

  // Bits and counts against the instance, with TEST at 1
  task check_result(input logic [7:0] challenge, input logic [4:0] code);
    int  a, b;
    real predicted, measured;

    a = challenge[7:4];
    b = challenge[3:0];
    if ($countbits({freq_bit, duty_bit, count1, count2}, 1'bx, 1'bz) != 0)
      fail($sformatf("unknown outputs after DONE (ch=%02h): %b %b %b %b", challenge, freq_bit, duty_bit, count1, count2));
    if (freq_bit !== (count1 > count2))
      fail($sformatf("FREQ_BIT %b with COUNT1 %0d and COUNT2 %0d", freq_bit, count1, count2));
    if (pump_cycles1 != count1 || pump_cycles2 != count2)
      fail($sformatf("pumps integrated %0d and %0d cycles, counters read %0d and %0d (ch=%02h)",
                     pump_cycles1, pump_cycles2, count1, count2, challenge));

    // Whole cycles of each ring in the 1 us window
    if (magnitude(count1 - freq_mhz[a]) > 1.0 || magnitude(count2 - freq_mhz[b]) > 1.0)
      fail($sformatf("counts %0d and %0d for rings at %0.3f and %0.3f MHz over 1 us",
                     count1, count2, freq_mhz[a], freq_mhz[b]));

    if (a == b) begin
      if (count1 != count2 || freq_bit !== 1'b0)
        fail($sformatf("ring %0d on both paths counted %0d and %0d, FREQ_BIT %b", a, count1, count2, freq_bit));
    end else if (magnitude(freq_mhz[a] - freq_mhz[b]) >= FreqJudgedMhz) begin
      judged_freq++;
      if (freq_bit !== (freq_mhz[a] > freq_mhz[b]))
        fail($sformatf("FREQ_BIT %b for rings at %0.3f and %0.3f MHz (ch=%02h)", freq_bit, freq_mhz[a], freq_mhz[b], challenge));
    end

    // Duty bit against the pump levels predicted from the instance
    predicted = difference(a, b, count1, count2);
    measured  = v1_mv - v2_mv;
    if (magnitude(measured - predicted) > LevelToleranceMv)
      fail($sformatf("V1 - V2 %0.4f mV against %0.4f mV predicted (ch=%02h)", measured, predicted, challenge));
    if (magnitude(predicted - trip(code)) > DutyJudgedMv) begin
      judged_duty++;
      if (duty_bit !== (predicted > trip(code)))
        fail($sformatf("DUTY_BIT %b with V1 - V2 %0.4f mV against a trip of %0.4f mV at code %0d (ch=%02h)",
                       duty_bit, predicted, trip(code), code, challenge));
    end
  endtask

  // Results of each challenge at the first trim ring's code, for the later cases
  int   known_count1 [256];
  int   known_count2 [256];
  logic known_freq_bit [256];
  logic known_duty_bit [256];
  real  known_difference [256];

  task keep_result(input logic [7:0] challenge);
    known_count1[challenge]     = count1;
    known_count2[challenge]     = count2;
    known_freq_bit[challenge]   = freq_bit;
    known_duty_bit[challenge]   = duty_bit;
    known_difference[challenge] = v1_mv - v2_mv;
  endtask

  task expect_known(input string what, input logic [7:0] challenge);
    if (freq_bit !== known_freq_bit[challenge] || duty_bit !== known_duty_bit[challenge]
        || count1 != known_count1[challenge] || count2 != known_count2[challenge]
        || magnitude(v1_mv - v2_mv - known_difference[challenge]) > 1e-6)
      fail($sformatf("%s: ch=%02h gave %b %b %0d %0d %0.4f mV, earlier %b %b %0d %0d %0.4f mV", what, challenge,
                     freq_bit, duty_bit, count1, count2, v1_mv - v2_mv, known_freq_bit[challenge],
                     known_duty_bit[challenge], known_count1[challenge], known_count2[challenge],
                     known_difference[challenge]));
  endtask

  // ONE RESPONSE AS THE TESTER RUNS IT
  // The tester sees DONE at the first CLK edge after it rose and lowers START at the falling
  // edge after that one, so START is still high at the edge that follows DONE.
  task respond(input logic [7:0] challenge, input logic [4:0] code);
    bit ok;

    begin_response(challenge, code);
    wait_done(ok);
    @(posedge clk);
    @(negedge clk);
    start = 1'b0;
    repeat (2) @(negedge clk);
    if (!ok) return;
    check_sequence(challenge);
    check_result(challenge, code);
  endtask

  task search(input int ring, output logic [4:0] code);
    code = 5'd0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      code[bit_index] = 1'b1;
      respond({4'(ring), 4'(ring)}, code);
      if (duty_bit !== 1'b1) code[bit_index] = 1'b0;
    end
  endtask

  task check_search(input int ring, output logic [4:0] code);
    real        predicted;
    int         wanted;

    search(ring, code);
    predicted = difference(ring, ring, count1, count2);
    wanted    = expected_code(predicted);
    $display("logic_bench: trim ring %0d, V1 - V2 %0.4f mV, code %0d, expected %0d", ring, predicted, code, wanted);
    if (code != wanted) fail($sformatf("trim search on ring %0d ended at code %0d, expected %0d", ring, code, wanted));
  endtask

  // CASES
  logic [4:0] code;
  string      params, tie_params;
  bit         ok;
  logic [9:0] before1, before2;

  initial begin
    if (!$value$plusargs("params=%s", params) || !$value$plusargs("tie_params=%s", tie_params))
      $fatal(1, "logic_bench: give +params=FILE and +tie_params=FILE");
    read_instance(params);

    rst_n = 1'b1;
    start = 1'b0;
    test  = 1'b1;
    ch    = 8'h00;
    trim  = 5'd16;

    // Power-up reset, asserted between CLK edges
    #(ClockNs / 4);
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // Trim searches of two rings, then every pair at the first ring's code
    check_search(SecondTrimRing, code);
    check_search(FirstTrimRing, code);

    for (int a = 0; a < 16; a++)
      for (int b = 0; b < 16; b++)
        if (a < b || a == b && a % 5 == 0 || b == 0 && a > 0) begin
          respond({4'(a), 4'(b)}, code);
          keep_result({4'(a), 4'(b)});
        end
    $display("logic_bench: judged %0d frequency bits and %0d duty bits", judged_freq, judged_duty);
    if (judged_freq < LeastJudged || judged_duty < LeastJudged)
      fail($sformatf("only %0d frequency and %0d duty bits were judged, at least %0d each wanted",
                     judged_freq, judged_duty, LeastJudged));

    // Count tie on the second instance, both orders
    if (tie.freq_mhz[3] != tie.freq_mhz[5]) fail("the tie instance's rings 3 and 5 differ in frequency");
    respond(8'h35, code);
    if (tie_count1 != tie_count2 || tie_freq_bit !== 1'b0)
      fail($sformatf("tie of rings 3 and 5 counted %0d and %0d, FREQ_BIT %b", tie_count1, tie_count2, tie_freq_bit));
    respond(8'h53, code);
    if (tie_count1 != tie_count2 || tie_freq_bit !== 1'b0)
      fail($sformatf("tie of rings 5 and 3 counted %0d and %0d, FREQ_BIT %b", tie_count1, tie_count2, tie_freq_bit));

    // Counts hidden while TEST is 0, then shown when it returns to 1
    @(negedge clk);
    test = 1'b0;
    begin_response(8'h3a, code);
    wait_done(ok);
    @(posedge clk);
    @(negedge clk);
    start = 1'b0;
    repeat (2) @(negedge clk);
    if (ok) check_sequence(8'h3a);
    if (freq_bit !== known_freq_bit[8'h3a] || duty_bit !== known_duty_bit[8'h3a])
      fail($sformatf("bits %b %b with TEST at 0, %b %b with TEST at 1", freq_bit, duty_bit,
                     known_freq_bit[8'h3a], known_duty_bit[8'h3a]));
    test = 1'b1;
    @(negedge clk);
    expect_known("TEST back at 1", 8'h3a);

    // START held high long after DONE gives one response
    begin_response(8'h5c, code);
    wait_done(ok);
    repeat (100) @(negedge clk);
    if (done !== 1'b1 || done_falls != 1 || en_rises != 1)
      fail($sformatf("START held high: DONE %b, %0d DONE falls and %0d ring starts", done, done_falls, en_rises));
    start = 1'b0;
    repeat (3) @(negedge clk);
    if (ok) begin
      check_sequence(8'h5c);
      expect_known("START held high", 8'h5c);
    end

    // START pulses and CH changes during a response are ignored, and START rising in the
    // last cycle and held high starts nothing after DONE
    begin_response(8'h12, code);
    repeat (2) @(negedge clk);
    start = 1'b0;
    while (edge_index < 20) @(negedge clk);
    start = 1'b1;
    ch    = 8'hff;
    @(negedge clk);
    start = 1'b0;
    ch    = 8'h77;
    while (edge_index < 62) @(negedge clk);
    start = 1'b1;
    wait_done(ok);
    repeat (10) @(negedge clk);
    start = 1'b0;
    repeat (2) @(negedge clk);
    if (ok) begin
      check_sequence(8'h12);
      expect_known("START pulses during the response", 8'h12);
    end

    // RST_N asserted in mid-response, between CLK edges
    respond(8'h3a, code);
    begin_response(8'ha3, code);
    while (edge_index < 30) @(posedge clk);
    #(ClockNs * 0.35);
    rst_n = 1'b0;
    #1;
    if (done !== 1'b0 || freq_bit !== 1'b0 || duty_bit !== 1'b0 || count1 !== 10'd0 || count2 !== 10'd0)
      fail($sformatf("outputs %b %b %b %0d %0d while RST_N is low", done, freq_bit, duty_bit, count1, count2));
    if (dut.en !== '0 || dut.pump_rst !== 1'b1 || dut.cmp_clk !== 1'b0 || dut.cmp_clr !== 1'b1
        || dut.gate1 !== 1'b0 || dut.gate2 !== 1'b0)
      fail("rings, pumps, gates or comparator not idle while RST_N is low");
    repeat (3) @(negedge clk);
    start = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (6) @(negedge clk);
    if (done !== 1'b0 || dut.en !== '0)
      fail("the sequencer is not idle after a reset in mid-response");
    respond(8'h3a, code);
    expect_known("after a reset in mid-response", 8'h3a);

    // START already high when RST_N is released is no rising edge
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    start = 1'b1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);
    if (done !== 1'b0 || dut.en !== '0)
      fail("START held high across the release of RST_N started a response");
    start = 1'b0;
    repeat (2) @(negedge clk);
    respond(8'h50, code);
    expect_known("after START held across reset", 8'h50);

    $display("failures = %0d", failures);
    $finish;
  end

  // Stops a bench whose sequence has hung, by simulated time
  initial begin
    #(2ms);
    fail("the bench did not finish within 2 ms of simulated time");
    $display("failures = %0d", failures);
    $fatal(1, "logic_bench: stopped");
  end

endmodule
