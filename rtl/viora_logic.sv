// Measurement sequencer and oscillator counters of the VIORA PUF macro.

`timescale 1ns / 1ps

module viora_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        test,
    input  logic [7:0]  ch,
    input  logic        osc1,
    input  logic        osc2,
    input  logic        cmp_out,
    output logic [15:0] en,
    output logic [15:0] sel1,
    output logic [15:0] sel2,
    output logic        gate1,
    output logic        gate2,
    output logic        pump_rst,
    output logic        cmp_clk,
    output logic        cmp_clr,
    output logic        freq_bit,
    output logic        duty_bit,
    output logic        done,
    output logic [9:0]  count1,
    output logic [9:0]  count2
);

  localparam int SettleCycles  = 8;
  localparam int WindowCycles  = 50;
  localparam int DrainCycles   = 4;

  typedef enum logic [2:0] {
    IDLE     = 3'd0,
    SETTLE   = 3'd1,
    WINDOW   = 3'd2,
    DRAIN    = 3'd3,
    COMPARE  = 3'd4,
    FINISHED = 3'd5
  } state_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // SEQUENCER
  state_t     state;
  logic [5:0] cycle;
  logic       start_seen;                  // START at the previous edge
  logic       accept;
  logic [7:0] challenge;
  logic       running;                     // oscillators enabled and selected
  logic       window;
  logic       count_clear;

  assign accept = start && !start_seen && (state == IDLE || state == FINISHED);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) start_seen <= 1'b1;
    else          start_seen <= start;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state       <= IDLE;
      cycle       <= '0;
      challenge   <= '0;
      running     <= 1'b0;
      window      <= 1'b0;
      count_clear <= 1'b1;
      pump_rst    <= 1'b1;
      cmp_clk     <= 1'b0;
      cmp_clr     <= 1'b1;
      done        <= 1'b0;
    end else begin
      cycle <= (state == IDLE || state == FINISHED) ? '0 : cycle + 6'd1;
      case (state)
        IDLE, FINISHED:
          if (accept) begin
            state       <= SETTLE;
            cycle       <= '0;
            challenge   <= ch;
            count_clear <= 1'b1;
            done        <= 1'b0;
          end

        SETTLE: begin
          if (cycle == 6'd0) running <= 1'b1;
          if (cycle == 6'(SettleCycles / 2 - 1)) count_clear <= 1'b0;
          if (cycle == 6'(SettleCycles - 2)) pump_rst <= 1'b0;
          if (cycle == 6'(SettleCycles - 1)) begin
            state  <= WINDOW;
            cycle  <= '0;
            window <= 1'b1;
          end
        end

        WINDOW:
          if (cycle == 6'(WindowCycles - 1)) begin
            state  <= DRAIN;
            cycle  <= '0;
            window <= 1'b0;
          end

        DRAIN:
          if (cycle == 6'(DrainCycles - 1)) begin
            state   <= COMPARE;
            cycle   <= '0;
            cmp_clk <= 1'b1;
            cmp_clr <= 1'b0;
          end

        COMPARE: begin
          state    <= FINISHED;
          running  <= 1'b0;
          pump_rst <= 1'b1;
          cmp_clk  <= 1'b0;
          cmp_clr  <= 1'b1;
          done     <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end

  // RESULT BITS
  // The counts are held in the CLK domain with the bits, so the count pins stay
  // still while the rings run and their edges couple nothing into the window.
  logic [9:0] total1, total2;
  logic [9:0] held1, held2;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      freq_bit <= 1'b0;
      duty_bit <= 1'b0;
      held1    <= '0;
      held2    <= '0;
    end else if (state == COMPARE) begin
      freq_bit <= total1 > total2;
      duty_bit <= cmp_out;
      held1    <= total1;
      held2    <= total2;
    end

  // SELECTION
  // Running rises one cycle after the challenge register is loaded and falls
  // while it holds, so the enables stay free of glitches without a register
  // per bit. One select line of each selector stays asserted while idle, so
  // its shared node is never left floating. The rings are stopped then, so
  // a select glitch passes no edge.
  assign en   = running ? (16'd1 << challenge[7:4]) | (16'd1 << challenge[3:0]) : '0;
  assign sel1 = 16'd1 << challenge[7:4];
  assign sel2 = 16'd1 << challenge[3:0];

  // COUNTERS
  logic counter_reset;

  assign counter_reset = count_clear || !reset_n;

  viora_logic_path path1 (
      .osc   (osc1),
      .clear (counter_reset),
      .window(window),
      .gate  (gate1),
      .total (total1)
  );

  viora_logic_path path2 (
      .osc   (osc2),
      .clear (counter_reset),
      .window(window),
      .gate  (gate2),
      .total (total2)
  );

  assign count1 = test ? held1 : '0;
  assign count2 = test ? held2 : '0;

endmodule


// One path: window synchroniser, two-bit prescaler and eight-bit ripple count.
module viora_logic_path (
    input  logic       osc,
    input  logic       clear,
    input  logic       window,
    output logic       gate,
    output logic [9:0] total
);

  // GATE SYNCHRONISER
  logic window_meta;

  always_ff @(posedge osc or posedge clear)
    if (clear) {gate, window_meta} <= 2'b00;
    else       {gate, window_meta} <= {window_meta, window};

  // PRESCALER
  logic [1:0] prescale;

  always_ff @(posedge osc or posedge clear)
    if (clear)     prescale <= 2'b00;
    else if (gate) prescale <= prescale + 2'd1;

  // RIPPLE COUNT
  // Each stage toggles on the falling edge of the stage below, so only the
  // prescaler runs at the oscillator rate. The count settles within a few
  // nanoseconds of the last gated edge.
  logic [7:0] ripple;

  always_ff @(negedge prescale[1] or posedge clear)
    if (clear) ripple[0] <= 1'b0;
    else       ripple[0] <= ~ripple[0];

  for (genvar i = 1; i < 8; i++) begin : g_ripple
    always_ff @(negedge ripple[i-1] or posedge clear)
      if (clear) ripple[i] <= 1'b0;
      else       ripple[i] <= ~ripple[i];
  end

  assign total = {ripple, prescale};

endmodule
