// Real-number model of one ring oscillator of the VIORA macro.

`timescale 1ns / 1fs

module viora_osc_model #(
    parameter real StartNs = 2.0           // EN rise to the first rising edge
) (
    input  logic en,
    input  real  freq_mhz,
    input  real  duty1_pct,                // at OUT1, selected on path 1 alone
    input  real  duty2_pct,                // at OUT2, selected on path 2 alone
    output logic out1,
    output logic out2
);

  // The duties are measured at the selector outputs, so the ring gives one waveform a path.
  // Both share the ring's rising edges.
  real period_ns;

  // RUNNING
  // The NAND stops the ring at the end of the cycle in which EN falls, well before the next
  // response can enable it again.
  initial begin
    out1 = 1'b0;
    out2 = 1'b0;
  end

  always begin
    wait (en === 1'b1);
    #(StartNs);
    while (en === 1'b1) begin
      period_ns = 1000.0 / freq_mhz;
      out1 = 1'b1;
      out2 = 1'b1;
      out1 <= #(period_ns * duty1_pct / 100.0) 1'b0;
      out2 <= #(period_ns * duty2_pct / 100.0) 1'b0;
      #(period_ns);
    end
  end

endmodule
