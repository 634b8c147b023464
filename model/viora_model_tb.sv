// Runs the tester's sequence or one whole response on the real-number model.

`timescale 1ns / 1fs

module viora_model_tb;

  localparam real ClockNs       = 20.0;
  localparam int  ResetCycles   = 4;
  localparam int  ResponseLimit = 100;     // cycles from START to DONE before giving up

  logic       clk = 1'b0;
  logic       rst_n, start, test;
  logic [7:0] ch;
  logic [4:0] trim;
  logic       freq_bit, duty_bit, done;
  logic [9:0] count1, count2;

  always #(ClockNs / 2) clk = ~clk;

  // SUPPLY AND BIAS
  real vdd   = 1.2;                       // V, or +vdd=V
  real ibias = 10.0;                      // uA, or +ibias=UA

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

  // AT THE DECISION
  // The pumps return to VREF when DONE rises, so their levels are kept at the comparator clock.
  real v1_mv, v2_mv, duty1_pct, duty2_pct, trip_mv;

  always @(posedge dut.cmp_clk) begin
    v1_mv     = dut.v1_mv;
    v2_mv     = dut.v2_mv;
    duty1_pct = dut.duty1_gated_pct;
    duty2_pct = dut.duty2_gated_pct;
    trip_mv   = dut.cmp.trip_mv;
  end

  // ONE RESPONSE
  // Inputs change at falling CLK edges, as the production tester drives them.
  int clk_edges;                           // since START rose
  int done_edges;

  always @(posedge clk) clk_edges++;

  always @(posedge done) done_edges = clk_edges;

  task automatic respond(input string kind, input logic [7:0] challenge, input logic [4:0] code,
                         input bit quiet = 1'b0);
    int cycles;

    @(negedge clk);
    ch   = challenge;
    trim = code;
    @(negedge clk);
    start     = 1'b1;
    clk_edges = 0;

    @(posedge clk);
    #1;
    if (done !== 1'b0) $fatal(1, "model: DONE did not fall at the edge that sampled START (ch=%02h)", challenge);

    cycles = 1;
    while (done !== 1'b1) begin
      @(posedge clk);
      if (++cycles > ResponseLimit) $fatal(1, "model: DONE did not rise within %0d cycles (ch=%02h)", ResponseLimit, challenge);
    end
    @(negedge clk);
    start = 1'b0;

    if (!quiet)
      $display("model: response kind=%s ch=%02h trim=%0d cycles=%0d freq_bit=%0b duty_bit=%0b count1=%0d count2=%0d v1_mv=%0.4f v2_mv=%0.4f trip_mv=%0.4f duty1_pct=%0.5f duty2_pct=%0.5f",
               kind, challenge, code, done_edges, freq_bit, duty_bit, count1, count2, v1_mv, v2_mv, trip_mv,
               duty1_pct, duty2_pct);
  endtask

  // TRIM SEARCH
  // Five responses of one ring on both paths, MSB first, keeping each bit that leaves DUTY_BIT at 1
  task automatic search(input int ring, output logic [4:0] code);
    code = 5'd0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      code[bit_index] = 1'b1;
      respond("trim", {4'(ring), 4'(ring)}, code);
      if (duty_bit !== 1'b1) code[bit_index] = 1'b0;
    end
  endtask

  // WHOLE RESPONSE
  // The 240 bits are the 120 frequency bits of the pairs (a, b) with a < b, in the order
  // (0, 1), (0, 2) ... (14, 15), followed by the 120 duty bits of the same pairs. The first
  // character is the frequency bit of pair (0, 1).
  task automatic whole_response(input logic [4:0] code);
    string bits;
    string duty_bits;

    bits      = "";
    duty_bits = "";
    for (int a = 0; a < 15; a++)
      for (int b = a + 1; b < 16; b++) begin
        respond("pair", {4'(a), 4'(b)}, code, 1'b1);
        bits      = {bits, freq_bit ? "1" : "0"};
        duty_bits = {duty_bits, duty_bit ? "1" : "0"};
      end
    $display("model: response_bits code=%0d bits=%s%s", code, bits, duty_bits);
  endtask

  // SEQUENCE
  string      sequence_name;
  int         file;
  string      word;
  int         value;
  int         stored;
  int         ring;
  logic [4:0] code;
  logic [7:0] challenge;
  int         line_number;
  bit         whole;

  initial begin
    rst_n = 1'b1;
    start = 1'b0;
    test  = 1'b1;
    ch    = 8'h00;
    trim  = 5'd0;

    if ($value$plusargs("vdd=%f", vdd) && (vdd < 1.08 || vdd > 1.32))
      $fatal(1, "model: +vdd=%0.3f lies outside 1.08 to 1.32 V", vdd);
    if ($value$plusargs("ibias=%f", ibias) && ibias <= 0.0)
      $fatal(1, "model: +ibias=%0.3f is not a current sunk by the macro", ibias);

    whole = $test$plusargs("response");
    if (whole == $value$plusargs("sequence=%s", sequence_name))
      $fatal(1, "model: give either +sequence=FILE or +response with +code=N or +trim=K");
    if (whole && $value$plusargs("code=%d", value) == $value$plusargs("trim=%d", ring))
      $fatal(1, "model: +response takes either +code=N or +trim=K");

    // Reset
    #(ClockNs / 4);
    rst_n = 1'b0;
    repeat (ResetCycles) @(negedge clk);
    rst_n = 1'b1;
    repeat (ResetCycles) @(negedge clk);

    $display("model: temp_c=%0.3f", dut.temp_c);
    for (int k = 0; k < 16; k++)
      $display("model: ring %0d freq_mhz=%0.4f duty1_pct=%0.4f duty2_pct=%0.4f", k, dut.freq_mhz[k],
               dut.duty1_pct[k], dut.duty2_pct[k]);

    if (whole) begin
      if ($value$plusargs("code=%d", value)) begin
        if (value < 0 || value > 31) $fatal(1, "model: code %0d is not 0 to 31", value);
        code = 5'(value);
      end else begin
        if (ring < 0 || ring > 15) $fatal(1, "model: trim ring %0d is not 0 to 15", ring);
        search(ring, code);
      end
      $display("model: trim_code = %0d", code);
      whole_response(code);
      $display("model: finished");
      $finish;
    end

    file = $fopen(sequence_name, "r");
    if (file == 0) $fatal(1, "model: cannot open the sequence file %s", sequence_name);

    // Trim line
    if ($fscanf(file, " %s %d", word, value) != 2 || !(word == "trim" || word == "fixed" || word == "confirm")
        || value < 0 || value > 31)
      $fatal(1, "model: the first line of %s must be 'trim K', 'fixed CODE' or 'confirm K CODE'", sequence_name);
    if (word != "fixed" && value > 15) $fatal(1, "model: trim ring %0d is not 0 to 15", value);

    if (word == "fixed") begin
      code = 5'(value);
    end else if (word == "confirm") begin
      // The stored code must give DUTY_BIT 1 one code below it and 0 two codes above it
      if ($fscanf(file, " %d", stored) != 1 || stored < 0 || stored > 31)
        $fatal(1, "model: 'confirm' needs a code of 0 to 31 after the ring");
      code = 5'(stored);
      if (stored >= 1) respond("confirm", {4'(value), 4'(value)}, 5'(stored - 1));
      if (stored <= 29) respond("confirm", {4'(value), 4'(value)}, 5'(stored + 2));
    end else begin
      search(value, code);
    end
    $display("model: trim_code = %0d", code);

    // Challenges
    line_number = 1;
    forever begin
      if ($fscanf(file, " %h", challenge) != 1) break;
      line_number++;
      respond("challenge", challenge, code);
    end
    if (!$feof(file)) $fatal(1, "model: %s has an unreadable challenge after line %0d", sequence_name, line_number);
    $fclose(file);

    $display("model: finished");
    $finish;
  end

endmodule
