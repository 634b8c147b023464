// Real-number model of one duty-to-voltage charge pump.

`timescale 1ns / 1fs

module viora_pump_model (
    input  logic in,
    input  logic gate,
    input  logic rst,
    input  real  vref_mv,
    input  real  current_ratio,            // pump current over its nominal
    input  real  gain_mv_per_pct,          // per microsecond of gated time
    input  real  curvature_mv_per_pct2,
    input  real  freq_mv_per_mhz,
    input  real  offset_mv,
    output real  v_mv,
    output real  duty_pct,                 // of the gated cycles
    output real  freq_mhz,                 // of the gated cycles
    output int   cycles
);

  real rise_ns;                            // last rising edge of the input
  real fall_ns;                            // last falling edge of the input
  real high_ns;                            // gated time with the input high
  real gated_ns;

  // RESET
  always @* begin
    if (rst === 1'b1) begin
      cycles   = 0;
      high_ns  = 0.0;
      gated_ns = 0.0;
      duty_pct = 0.0;
      freq_mhz = 0.0;
      v_mv     = vref_mv;
    end
  end

  // INTEGRATION
  // GATE comes from a synchroniser clocked by this same input, and is read here before that
  // register updates, so a cycle counts when it began with the gate high, as the counter's do.
  always @(posedge in) begin
    if (rst === 1'b0 && gate === 1'b1) begin
      cycles   += 1;
      high_ns  += fall_ns - rise_ns;
      gated_ns += $realtime - rise_ns;
      duty_pct  = 100.0 * high_ns / gated_ns;
      freq_mhz  = 1000.0 * cycles / gated_ns;
      v_mv      = vref_mv + current_ratio * (offset_mv
                + gain_mv_per_pct * (duty_pct - 50.0) * (gated_ns / 1000.0)
                + curvature_mv_per_pct2 * (duty_pct - 50.0) * (duty_pct - 50.0)
                + freq_mv_per_mhz * (freq_mhz - 100.0));
    end
    rise_ns = $realtime;
  end

  always @(negedge in) fall_ns = $realtime;

endmodule
