// Reset test of the VIORA logic inside the real-number model: no output may be unknown.

`timescale 1ns / 1fs

module viora_reset_tb;

  localparam real ClockNs = 20.0;

  logic       clk = 1'b0;
  logic       rst_n, start, test;
  logic [7:0] ch;
  logic [4:0] trim;
  logic       freq_bit, duty_bit, done;
  logic [9:0] count1, count2;

  always #(ClockNs / 2) clk = ~clk;

  // SUPPLY AND BIAS
  real vdd   = 1.2;                       // V
  real ibias = 10.0;                      // uA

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

  // CHECK
  // $countbits is used because $isunknown of a concatenation reads 1 for known bits in Icarus 13.
  int unknown_outputs = 0;
  int checks = 0;

  task check(input string when);
    int unknown;

    checks++;
    unknown = $countbits({freq_bit, duty_bit, done, count1, count2}, 1'bx, 1'bz);
    if (unknown != 0)
      $display("reset_test: %0d unknown output bits %s at %0.3f ns: FREQ_BIT %b DUTY_BIT %b DONE %b COUNT1 %b COUNT2 %b",
               unknown, when, $realtime, freq_bit, duty_bit, done, count1, count2);
    unknown_outputs += unknown;
  endtask

  task check_edges(input string when, input int edges);
    repeat (edges) begin
      @(posedge clk);
      #1;
      check(when);
    end
  endtask

  // Asserted between CLK edges, held for three edges and released at a falling edge
  task reset(input string when);
    #(ClockNs * 0.35);
    rst_n = 1'b0;
    #0.1;
    check({"just after RST_N fell ", when});
    check_edges({"while RST_N is low ", when}, 3);
    @(negedge clk);
    rst_n = 1'b1;
    check_edges({"after RST_N rose ", when}, 8);
  endtask

  task respond(input logic [7:0] challenge);
    @(negedge clk);
    ch = challenge;
    @(negedge clk);
    start = 1'b1;
    repeat (66) begin
      @(posedge clk);
      #1;
      check("during a response");
    end
    @(negedge clk);
    start = 1'b0;
  endtask

  // SEQUENCE
  // Every register powers up unknown, and RST_N starts high so that its first fall is an
  // asynchronous assert like any later one.
  initial begin
    rst_n = 1'b1;
    start = 1'b0;
    test  = 1'b1;
    ch    = 8'h3a;
    trim  = 5'd16;

    @(posedge clk);
    reset("at power-up");
    respond(8'h3a);

    // In mid-response, then with TEST at 0
    @(negedge clk);
    start = 1'b1;
    repeat (30) @(posedge clk);
    reset("in mid-response");
    start = 1'b0;
    respond(8'h5c);
    test = 1'b0;
    reset("with TEST at 0");
    respond(8'h01);

    $display("reset_test: %0d checks", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
