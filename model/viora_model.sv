// Real-number model of the VIORA macro around its real logic.

`timescale 1ns / 1fs

module viora_model #(
    parameter string ParamsPlusarg = "params"   // +params=FILE names the parameter file
) (
    input  real        VDD,                // V
    input  real        VSS,                // V
    input  real        IBIAS,              // uA sunk from the bench
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic [7:0] CH,
    input  logic [4:0] TRIM,
    input  logic       TEST,
    output logic       FREQ_BIT,
    output logic       DUTY_BIT,
    output logic       DONE,
    output logic [9:0] COUNT1,
    output logic [9:0] COUNT2
);

  // PARAMETERS
  real freq_mhz  [16];
  real duty1_pct [16];
  real duty2_pct [16];
  real shift1_pct, shift2_pct;
  real gain_mv_per_pct       [1:2];
  real curvature_mv_per_pct2 [1:2];
  real freq_mv_per_mhz       [1:2];
  real offset_mv             [1:2];
  real trip16_mv;
  real weight_mv [5];
  real freq_mean, duty_mean;               // of a drawn instance
  real ring_duty_pct [16];                 // before the path shifts
  real temp_c;                             // +temp=C, 27 unless given

  // DRIFT WITH TEMPERATURE
  localparam real BaseTempC = 27.0;

  real end_temp_c       [2];
  real freq_change_pct  [2];               // mean relative change
  real freq_follow      [2];               // per % of the ring's own frequency deviation
  real freq_drift_sigma [2];               // %, about the mean and the follow term
  real duty_change_pct  [2];
  real duty_follow      [2];               // per % duty of the ring's own duty deviation
  real duty_drift_sigma [2];               // % duty
  real drift_freq_correlation, drift_duty_correlation;   // of a ring's drift at the two ends
  real freq_drift_z [2][16];
  real duty_drift_z [2][16];
  int  ends_given;

  // BIAS
  // The pump currents mirror IBIAS, and the gains are measured at the nominal 10 uA.
  localparam real NominalBiasUa = 10.0;

  real vref_mv;
  real current_ratio;

  assign vref_mv       = 1000.0 * (VSS + VDD) / 2.0;
  assign current_ratio = IBIAS / NominalBiasUa;

  // RINGS
  logic [15:0] en;
  logic [15:0] ring1, ring2;

  for (genvar k = 0; k < 16; k++) begin : g_ring
    viora_osc_model osc (
        .en       (en[k]),
        .freq_mhz (freq_mhz[k]),
        .duty1_pct(duty1_pct[k]),
        .duty2_pct(duty2_pct[k]),
        .out1     (ring1[k]),
        .out2     (ring2[k])
    );
  end

  // SELECTORS
  logic [15:0] sel1, sel2;
  logic        osc1, osc2;

  viora_sel_model sel_1 (
      .ring     (ring1),
      .freq_mhz (freq_mhz),
      .sel      (sel1),
      .other    (sel2 & en),
      .shift_pct(shift1_pct),
      .out      (osc1)
  );

  viora_sel_model sel_2 (
      .ring     (ring2),
      .freq_mhz (freq_mhz),
      .sel      (sel2),
      .other    (sel1 & en),
      .shift_pct(shift2_pct),
      .out      (osc2)
  );

  // PUMPS
  logic gate1, gate2;
  logic pump_rst;
  real  v1_mv, v2_mv;
  real  duty1_gated_pct, duty2_gated_pct;
  real  freq1_gated_mhz, freq2_gated_mhz;
  int   cycles1, cycles2;

  viora_pump_model pump1 (
      .in                   (osc1),
      .gate                 (gate1),
      .rst                  (pump_rst),
      .vref_mv              (vref_mv),
      .current_ratio        (current_ratio),
      .gain_mv_per_pct      (gain_mv_per_pct[1]),
      .curvature_mv_per_pct2(curvature_mv_per_pct2[1]),
      .freq_mv_per_mhz      (freq_mv_per_mhz[1]),
      .offset_mv            (offset_mv[1]),
      .v_mv                 (v1_mv),
      .duty_pct             (duty1_gated_pct),
      .freq_mhz             (freq1_gated_mhz),
      .cycles               (cycles1)
  );

  viora_pump_model pump2 (
      .in                   (osc2),
      .gate                 (gate2),
      .rst                  (pump_rst),
      .vref_mv              (vref_mv),
      .current_ratio        (current_ratio),
      .gain_mv_per_pct      (gain_mv_per_pct[2]),
      .curvature_mv_per_pct2(curvature_mv_per_pct2[2]),
      .freq_mv_per_mhz      (freq_mv_per_mhz[2]),
      .offset_mv            (offset_mv[2]),
      .v_mv                 (v2_mv),
      .duty_pct             (duty2_gated_pct),
      .freq_mhz             (freq2_gated_mhz),
      .cycles               (cycles2)
  );

  // COMPARATOR
  logic cmp_clk, cmp_clr, cmp_out;

  viora_cmp_model cmp (
      .clk      (cmp_clk),
      .clr      (cmp_clr),
      .trim     (TRIM),
      .v1_mv    (v1_mv),
      .v2_mv    (v2_mv),
      .trip16_mv(trip16_mv),
      .weight_mv(weight_mv),
      .out      (cmp_out)
  );

  // LOGIC
  viora_logic core (
      .clk     (CLK),
      .rst_n   (RST_N),
      .start   (START),
      .test    (TEST),
      .ch      (CH),
      .osc1    (osc1),
      .osc2    (osc2),
      .cmp_out (cmp_out),
      .en      (en),
      .sel1    (sel1),
      .sel2    (sel2),
      .gate1   (gate1),
      .gate2   (gate2),
      .pump_rst(pump_rst),
      .cmp_clk (cmp_clk),
      .cmp_clr (cmp_clr),
      .freq_bit(FREQ_BIT),
      .duty_bit(DUTY_BIT),
      .done    (DONE),
      .count1  (COUNT1),
      .count2  (COUNT2)
  );

  // PARAMETER FILE
  string path;

  initial begin
    if (!$value$plusargs({ParamsPlusarg, "=%s"}, path))
      $fatal(1, "viora_model: no parameter file, give +%s=FILE", ParamsPlusarg);
    read_parameters(path);
    if (!$value$plusargs("temp=%f", temp_c)) temp_c = BaseTempC;
    if (temp_c != BaseTempC) move_rings(temp_c);
  end

  // A record is split into words first, so that a stray character inside a number or an extra
  // field fails the record instead of ending the number early.
  localparam int MaxWords = 9;

  string words [MaxWords];
  int    word_count;

  task split(input string line);
    int    comment;
    string w0, w1, w2, w3, w4, w5, w6, w7, w8;

    comment = line.len();
    for (int i = line.len() - 1; i >= 0; i--)
      if (line[i] == "#") comment = i;
    word_count = comment == 0 ? 0 :
        $sscanf(line.substr(0, comment - 1), "%s %s %s %s %s %s %s %s %s", w0, w1, w2, w3, w4, w5, w6, w7, w8);
    words[0] = w0;
    words[1] = w1;
    words[2] = w2;
    words[3] = w3;
    words[4] = w4;
    words[5] = w5;
    words[6] = w6;
    words[7] = w7;
    words[8] = w8;
  endtask

  task to_real(input string word, output real value, output bit ok);
    string rest;
    ok = $sscanf(word, "%f%s", value, rest) == 1;
  endtask

  task to_int(input string word, output int value, output bit ok);
    string rest;
    ok = $sscanf(word, "%d%s", value, rest) == 1;
  endtask

  task read_parameters(input string file_name);
    int    file;
    string line;
    string keyword;
    int    count;
    bit    ok;
    int    line_number;
    int    index;
    real   numbers [MaxWords];
    bit    ring_seen [16];
    int    rings_given, drawn_given, seed_given, coupling_given, cmp_given;
    int    drift_correlation_given;
    int    pump_given [1:2];
    real   freq_sigma, duty_sigma, correlation, path_sigma;
    int    seed;

    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "viora_model: cannot open the parameter file %s", file_name);

    {rings_given, drawn_given, seed_given, coupling_given, cmp_given} = '0;
    {ends_given, drift_correlation_given} = '0;
    drift_freq_correlation = 0.0;
    drift_duty_correlation = 0.0;
    pump_given = '{0, 0};
    foreach (ring_seen[k]) ring_seen[k] = 1'b0;
    line_number = 0;

    while ($fgets(line, file) > 0) begin
      line_number++;
      split(line);
      count = word_count;
      if (count <= 0) continue;

      for (int i = 1; i < count; i++) begin
        to_real(words[i], numbers[i], ok);
        if (!ok)
          $fatal(1, "viora_model: %s line %0d: '%s' is not a number", file_name, line_number, words[i]);
      end

      keyword = words[0];
      if (keyword == "ring") begin
        to_int(words[1], index, ok);
        if (count != 5 || !ok || index < 0 || index > 15)
          $fatal(1, "viora_model: %s line %0d: want 'ring K FREQ_MHZ DUTY1_PCT DUTY2_PCT' with K 0 to 15",
                 file_name, line_number);
        if (ring_seen[index]) $fatal(1, "viora_model: %s line %0d: ring %0d given twice", file_name, line_number, index);
        ring_seen[index] = 1'b1;
        rings_given++;
        freq_mhz[index]  = numbers[2];
        duty1_pct[index] = numbers[3];
        duty2_pct[index] = numbers[4];
      end else if (keyword == "rings") begin
        if (count != 7 || drawn_given)
          $fatal(1, "viora_model: %s line %0d: want one 'rings FREQ_MEAN FREQ_SIGMA DUTY_MEAN DUTY_SIGMA CORRELATION PATH_SHIFT_SIGMA'",
                 file_name, line_number);
        drawn_given = 1;
        freq_mean   = numbers[1];
        freq_sigma  = numbers[2];
        duty_mean   = numbers[3];
        duty_sigma  = numbers[4];
        correlation = numbers[5];
        path_sigma  = numbers[6];
      end else if (keyword == "seed") begin
        to_int(words[1], seed, ok);
        if (count != 2 || seed_given || !ok)
          $fatal(1, "viora_model: %s line %0d: want one 'seed N' with an integer N", file_name, line_number);
        seed_given = 1;
      end else if (keyword == "coupling") begin
        if (count != 3 || coupling_given)
          $fatal(1, "viora_model: %s line %0d: want one 'coupling SHIFT1_PCT SHIFT2_PCT'", file_name, line_number);
        coupling_given = 1;
        shift1_pct = numbers[1];
        shift2_pct = numbers[2];
      end else if (keyword == "pump") begin
        to_int(words[1], index, ok);
        if (count != 6 || !ok || index < 1 || index > 2 || pump_given[index])
          $fatal(1, "viora_model: %s line %0d: want one 'pump P GAIN CURVATURE FREQ OFFSET' for each of P = 1 and 2",
                 file_name, line_number);
        pump_given[index]            = 1;
        gain_mv_per_pct[index]       = numbers[2];
        curvature_mv_per_pct2[index] = numbers[3];
        freq_mv_per_mhz[index]       = numbers[4];
        offset_mv[index]             = numbers[5];
      end else if (keyword == "cmp") begin
        if (count != 7 || cmp_given)
          $fatal(1, "viora_model: %s line %0d: want one 'cmp TRIP16_MV W0_MV W1_MV W2_MV W3_MV W4_MV'", file_name, line_number);
        cmp_given = 1;
        trip16_mv = numbers[1];
        for (int k = 0; k < 5; k++) weight_mv[k] = numbers[k + 2];
      end else if (keyword == "drift") begin
        if (count != 8 || ends_given == 2 || numbers[1] == BaseTempC || (ends_given == 1 && numbers[1] == end_temp_c[0]))
          $fatal(1, "viora_model: %s line %0d: want 'drift TEMP_C FREQ_CHANGE_PCT FREQ_FOLLOW FREQ_SIGMA_PCT DUTY_CHANGE_PCT DUTY_FOLLOW DUTY_SIGMA_PCT' for each of two temperatures other than %0.0f C",
                 file_name, line_number, BaseTempC);
        end_temp_c[ends_given]       = numbers[1];
        freq_change_pct[ends_given]  = numbers[2];
        freq_follow[ends_given]      = numbers[3];
        freq_drift_sigma[ends_given] = numbers[4];
        duty_change_pct[ends_given]  = numbers[5];
        duty_follow[ends_given]      = numbers[6];
        duty_drift_sigma[ends_given] = numbers[7];
        ends_given++;
      end else if (keyword == "drift_correlation") begin
        if (count != 3 || drift_correlation_given)
          $fatal(1, "viora_model: %s line %0d: want one 'drift_correlation FREQ DUTY'", file_name, line_number);
        drift_correlation_given = 1;
        drift_freq_correlation  = numbers[1];
        drift_duty_correlation  = numbers[2];
      end else begin
        $fatal(1, "viora_model: %s line %0d: unknown record '%s'", file_name, line_number, keyword);
      end
    end
    $fclose(file);

    // Completeness
    if (drawn_given != seed_given)
      $fatal(1, "viora_model: %s: 'rings' and 'seed' go together", file_name);
    if (drawn_given && rings_given > 0)
      $fatal(1, "viora_model: %s: give either 16 'ring' lines or 'rings' with 'seed', not both", file_name);
    if (!drawn_given && rings_given != 16)
      $fatal(1, "viora_model: %s: %0d 'ring' lines, want all 16", file_name, rings_given);
    if (!coupling_given || !pump_given[1] || !pump_given[2] || !cmp_given)
      $fatal(1, "viora_model: %s: a 'coupling', 'pump 1', 'pump 2' or 'cmp' record is missing", file_name);
    if ((ends_given != 0 || drift_correlation_given) && !(drawn_given && ends_given == 2 && drift_correlation_given))
      $fatal(1, "viora_model: %s: a drawn instance takes two 'drift' records and one 'drift_correlation', or none", file_name);
    for (int e = 0; e < ends_given; e++)
      if (freq_drift_sigma[e] < 0.0 || duty_drift_sigma[e] < 0.0)
        $fatal(1, "viora_model: %s: the drift at %0.1f C has a negative sigma", file_name, end_temp_c[e]);
    if (drift_freq_correlation < -1.0 || drift_freq_correlation > 1.0 || drift_duty_correlation < -1.0
        || drift_duty_correlation > 1.0)
      $fatal(1, "viora_model: %s: the drift correlations lie in -1 to 1", file_name);

    if (drawn_given) begin
      if (freq_sigma < 0.0 || duty_sigma < 0.0 || path_sigma < 0.0 || correlation < -1.0 || correlation > 1.0)
        $fatal(1, "viora_model: %s: the sigmas must not be negative and the correlation lies in -1 to 1", file_name);
      draw_rings(seed, freq_sigma, duty_sigma, correlation, path_sigma);
    end

    for (int k = 0; k < 16; k++)
      if (freq_mhz[k] <= 0.0 || duty1_pct[k] <= 0.0 || duty1_pct[k] >= 100.0 || duty2_pct[k] <= 0.0 || duty2_pct[k] >= 100.0)
        $fatal(1, "viora_model: %s: ring %0d has %0.3f MHz and %0.3f%% and %0.3f%% duty", file_name, k,
               freq_mhz[k], duty1_pct[k], duty2_pct[k]);
  endtask

  // DRAWN INSTANCE
  // $dist_normal works on integers, so each draw is a standard normal scaled by Scale.
  localparam int Scale = 1000000;

  task draw_rings(input int seed, input real freq_sigma, duty_sigma, correlation, path_sigma);
    real frequency, duty, path1, path2;
    real first, second;               // at the two drift records

    for (int k = 0; k < 16; k++) begin
      frequency = $dist_normal(seed, 0, Scale) / real'(Scale);
      duty      = $dist_normal(seed, 0, Scale) / real'(Scale);
      path1     = $dist_normal(seed, 0, Scale) / real'(Scale);
      path2     = $dist_normal(seed, 0, Scale) / real'(Scale);
      ring_duty_pct[k] = duty_mean + duty_sigma * (correlation * frequency + $sqrt(1.0 - correlation * correlation) * duty);
      freq_mhz[k]  = freq_mean + freq_sigma * frequency;
      duty1_pct[k] = ring_duty_pct[k] + path_sigma * path1;
      duty2_pct[k] = ring_duty_pct[k] + path_sigma * path2;
    end

    // Each ring's own drift is drawn after all the rings at 27 C, so that the 27 C instance of a
    // seed does not depend on the drift records.
    for (int k = 0; k < 16; k++) begin
      first  = $dist_normal(seed, 0, Scale) / real'(Scale);
      second = $dist_normal(seed, 0, Scale) / real'(Scale);
      freq_drift_z[0][k] = first;
      freq_drift_z[1][k] = drift_freq_correlation * first + $sqrt(1.0 - drift_freq_correlation ** 2) * second;
      first  = $dist_normal(seed, 0, Scale) / real'(Scale);
      second = $dist_normal(seed, 0, Scale) / real'(Scale);
      duty_drift_z[0][k] = first;
      duty_drift_z[1][k] = drift_duty_correlation * first + $sqrt(1.0 - drift_duty_correlation ** 2) * second;
    end
  endtask

  // TEMPERATURE
  // A ring moves from 27 C by the mean change at that end, a part (follow) of its own deviation
  // from the instance's mean, and its own drawn drift. The path shifts do not move.
  task move_rings(input real temp);
    int  e;
    real deviation_pct, freq_shift_pct, duty_shift_pct;

    e = -1;
    for (int i = 0; i < ends_given; i++)
      if (end_temp_c[i] == temp) e = i;
    if (e < 0)
      $fatal(1, "viora_model: +temp=%0.3f is neither %0.0f C nor the temperature of a 'drift' record", temp, BaseTempC);

    for (int k = 0; k < 16; k++) begin
      deviation_pct  = 100.0 * (freq_mhz[k] / freq_mean - 1.0);
      freq_shift_pct = freq_change_pct[e] + freq_follow[e] * deviation_pct + freq_drift_sigma[e] * freq_drift_z[e][k];
      duty_shift_pct = duty_change_pct[e] + duty_follow[e] * (ring_duty_pct[k] - duty_mean)
                       + duty_drift_sigma[e] * duty_drift_z[e][k];
      freq_mhz[k]  = freq_mhz[k] * (1.0 + freq_shift_pct / 100.0);
      duty1_pct[k] = duty1_pct[k] + duty_shift_pct;
      duty2_pct[k] = duty2_pct[k] + duty_shift_pct;
      if (freq_mhz[k] <= 0.0 || duty1_pct[k] <= 0.0 || duty1_pct[k] >= 100.0 || duty2_pct[k] <= 0.0 || duty2_pct[k] >= 100.0)
        $fatal(1, "viora_model: at %0.1f C ring %0d has %0.3f MHz and %0.3f%% and %0.3f%% duty", temp, k, freq_mhz[k],
               duty1_pct[k], duty2_pct[k]);
    end
  endtask

endmodule
