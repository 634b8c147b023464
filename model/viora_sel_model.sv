// Real-number model of one path's 16-to-1 ring selector.

`timescale 1ns / 1fs

module viora_sel_model #(
    parameter real DelayNs = 0.5           // both edges, so that a negative shift stays causal
) (
    input  logic [15:0] ring,              // every ring's output for this path
    input  real         freq_mhz [16],
    input  logic [15:0] sel,               // one-hot
    input  logic [15:0] other,             // ring running on the other path
    input  real         shift_pct,         // while the other path runs a second ring
    output logic        out
);

  logic selected;
  logic coupled;
  int   index;
  real  shift;
  real  fall_ns;

  assign selected = |(ring & sel);
  assign coupled  = |(other & ~sel);

  always @* begin
    index = 0;
    for (int k = 0; k < 16; k++)
      if (sel[k] === 1'b1) index = k;
  end

  // OUTPUT
  initial out = 1'b0;

  always @(posedge selected) out <= #(DelayNs) 1'b1;

  // A duty shift of s percent moves the falling edge by s percent of the period
  always @(negedge selected) begin
    shift   = coupled ? shift_pct : 0.0;
    fall_ns = DelayNs + shift / 100.0 * 1000.0 / freq_mhz[index];
    if (fall_ns <= 0.0)
      $fatal(1, "viora_sel_model: a coupling shift of %0.3f%% at %0.3f MHz needs more than the %0.2f ns selector delay",
             shift_pct, freq_mhz[index], DelayNs);
    out <= #(fall_ns) 1'b0;
  end

endmodule
