// Production tester for the VIORA macro pins, run inside ngspice.

`timescale 1ns / 1ps

module viora_tester (
    input  logic       clk,
    input  logic       done,
    input  logic       freq_bit,
    input  logic       duty_bit,
    input  logic [9:0] count1,
    input  logic [9:0] count2,
    output logic       rst_n,
    output logic       start,
    output logic       test,
    output logic [7:0] ch,
    output logic [4:0] trim
);

  localparam int ResetCycles   = 4;
  localparam int ResponseLimit = 100;      // cycles from START to DONE before giving up

  // DONE RISE
  // A response of 64 cycles shows 64 CLK rising edges from the one that samples
  // START to the one that raises DONE.
  real done_ns;
  int  clk_edges;                          // since START rose
  int  done_edges;                         // when DONE rose

  always @(posedge clk) clk_edges++;

  always @(posedge done) begin
    done_ns    = $realtime;
    done_edges = clk_edges;
  end

  // ONE RESPONSE
  // Inputs change only at falling CLK edges, because the macro samples START
  // and CH without a synchroniser.
  string kind;
  logic  response_ok;

  task automatic respond(input logic [7:0] challenge, input logic [4:0] code);
    real start_ns;
    int  cycles;

    @(negedge clk);
    ch    = challenge;
    trim  = code;
    @(negedge clk);
    start     = 1'b1;
    start_ns  = $realtime;
    clk_edges = 0;

    cycles = 0;
    do begin
      @(posedge clk);
      cycles++;
    end while (done !== 1'b0 && cycles < 2);
    if (done !== 1'b0) begin
      $display("tester: error DONE did not fall after START at %0.3f ns", $realtime);
      response_ok = 1'b0;
      return;
    end

    // START stays high until DONE rises, so a held START must not restart the sequence.
    cycles = 0;
    do begin
      @(posedge clk);
      cycles++;
    end while (done !== 1'b1 && cycles < ResponseLimit);
    if (done !== 1'b1) begin
      $display("tester: error DONE did not rise within %0d cycles of START at %0.3f ns", ResponseLimit, start_ns);
      response_ok = 1'b0;
      return;
    end

    // Read at the first CLK edge after DONE rose
    $display("tester: response kind=%s ch=%02h trim=%0d start_ns=%0.3f done_ns=%0.3f cycles=%0d freq_bit=%0b duty_bit=%0b count1=%0d count2=%0d",
             kind, challenge, code, start_ns, done_ns, done_edges, freq_bit, duty_bit, count1, count2);
    @(negedge clk);
    start = 1'b0;
    response_ok = 1'b1;
  endtask

  // SEQUENCE
  int          file;
  int          fields;
  string       word;
  int          value;
  int          stored;
  logic [4:0]  code;
  logic [7:0]  challenge;
  int          line_number;

  initial begin
    rst_n = 1'b0;
    start = 1'b0;
    test  = 1'b1;
    ch    = 8'h00;
    trim  = 5'd0;
    response_ok = 1'b1;

    file = $fopen("sequence.txt", "r");
    if (file == 0) begin
      $display("tester: error no sequence.txt in the run folder");
      $finish;
    end

    // Reset
    repeat (ResetCycles) @(negedge clk);
    rst_n = 1'b1;
    repeat (ResetCycles) @(negedge clk);

    // Trim line
    fields = $fscanf(file, " %s %d", word, value);
    if (fields != 2 || !(word == "trim" || word == "fixed" || word == "confirm") || value < 0 || value > 31) begin
      $display("tester: error the first line of sequence.txt must be 'trim <oscillator>', 'fixed <code>' or 'confirm <oscillator> <code>'");
      $finish;
    end
    if (word != "fixed" && value > 15) begin
      $display("tester: error trim oscillator %0d is not 0 to 15", value);
      $finish;
    end

    if (word == "fixed") begin
      code = 5'(value);
    end else if (word == "confirm") begin
      // A stored code is confirmed by DUTY_BIT 1 one code below it and 0 two codes
      // above it. Decisions within a fraction of a step of a trip differ from one
      // response to the next, so the confirming codes keep a step clear of both trips.
      if ($fscanf(file, " %d", stored) != 1 || stored < 0 || stored > 31) begin
        $display("tester: error 'confirm' needs a code of 0 to 31 after the oscillator");
        $finish;
      end
      kind = "confirm";
      code = 5'(stored);
      if (stored >= 1) begin
        respond({4'(value), 4'(value)}, 5'(stored - 1));
        if (!response_ok) $finish;
      end
      if (stored <= 29) begin
        respond({4'(value), 4'(value)}, 5'(stored + 2));
        if (!response_ok) $finish;
      end
    end else begin
      kind = "trim";
      code = 5'd0;
      for (int bit_index = 4; bit_index >= 0; bit_index--) begin
        code[bit_index] = 1'b1;
        respond({4'(value), 4'(value)}, code);
        if (!response_ok) $finish;
        if (duty_bit !== 1'b1) code[bit_index] = 1'b0;
      end
    end
    $display("tester: trim code=%0d", code);

    // Challenges
    kind = "challenge";
    line_number = 1;
    forever begin
      fields = $fscanf(file, " %h", challenge);
      if (fields != 1) break;
      line_number++;
      respond(challenge, code);
      if (!response_ok) $finish;
    end
    if (!$feof(file)) begin
      $display("tester: error sequence.txt has an unreadable challenge after line %0d", line_number);
      $finish;
    end

    $fclose(file);
    $display("tester: finished");
  end

endmodule


// Pin vectors for d_cosim under Verilator, which orders named ports its own way.
module viora_tester_pins (
    input  logic [23:0] from_macro,        // CLK DONE FREQ_BIT DUTY_BIT COUNT1[9:0] COUNT2[9:0]
    output logic [15:0] to_macro           // RST_N START TEST CH[7:0] TRIM[4:0]
);

  viora_tester tester (
      .clk     (from_macro[23]),
      .done    (from_macro[22]),
      .freq_bit(from_macro[21]),
      .duty_bit(from_macro[20]),
      .count1  (from_macro[19:10]),
      .count2  (from_macro[9:0]),
      .rst_n   (to_macro[15]),
      .start   (to_macro[14]),
      .test    (to_macro[13]),
      .ch      (to_macro[12:5]),
      .trim    (to_macro[4:0])
  );

endmodule
