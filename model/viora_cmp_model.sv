// Real-number model of the trimmed StrongARM comparator and its SR latch.

`timescale 1ns / 1fs

module viora_cmp_model #(
    parameter real DecideNs = 1.0          // clock edge to latch output
) (
    input  logic       clk,
    input  logic       clr,
    input  logic [4:0] trim,               // offset binary
    input  real        v1_mv,
    input  real        v2_mv,
    input  real        trip16_mv,          // trip at code 16
    input  real        weight_mv [5],
    output logic       out
);

  // TRIP
  // Bit 4 low moves the trip down by its weight, each lower bit high moves it up by its own.
  real trip_mv;

  always @* begin
    trip_mv = trip16_mv - (trim[4] === 1'b1 ? 0.0 : weight_mv[4]);
    for (int k = 0; k < 4; k++)
      if (trim[k] === 1'b1) trip_mv += weight_mv[k];
  end

  // DECISION
  logic decision;

  always @(posedge clk) begin
    decision = (v1_mv - v2_mv) > trip_mv;
    #(DecideNs);
    if (clr === 1'b0) out = decision;
  end

  // LATCH CLEAR
  always @(clr)
    if (clr === 1'b1) out = 1'b0;

endmodule
