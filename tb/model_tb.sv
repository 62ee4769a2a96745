`timescale 1ns / 1ps

// The slice model at one corner: end-fire gain and S11 at 500 MHz, the notch steered by
// element 2's LO (45, 90 and 135 degrees late) at 400 MHz, the angle sweeps of one slice and of
// two joined slices, and the hand-off between them. Parameters come from +params=FILE, the angle sweep goes to
// +sweep=FILE, and +both_enabled raises OTA_EN on both joined slices, which must stop it.
module model_tb;
  import bosun_notch_pkg::*;

  localparam real PERIOD = 50.0;
  localparam int PARAMETER_COUNT = 14;
  localparam real MAIN_LO_HZ = 500e6;
  localparam real STEER_LO_HZ = 400e6;
  localparam real OFFSET_HZ = 10e6;

  logic clk;
  initial clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  slice_params_t params;

  // one slice
  logic          single_pd[1], single_en[1], single_ready[1], single_serving;
  slice_params_t single_params[1];
  real           single_lag[2];
  complex_t      single_source[2], single_out, single_current[2];
  real           single_lo_hz, single_rf_hz;

  bosun_notch_array #(.SLICES(1)) single (
      .clk,
      .pd          (single_pd),
      .ota_en      (single_en),
      .ready       (single_ready),
      .params      (single_params),
      .lo_hz       (single_lo_hz),
      .rf_hz       (single_rf_hz),
      .lo_lag_deg  (single_lag),
      .source      (single_source),
      .out         (single_out),
      .port_current(single_current),
      .serving     (single_serving)
  );

  // two slices joined at their BF nodes
  logic          joined_pd[2], joined_en[2], joined_ready[2], joined_serving;
  slice_params_t joined_params[2];
  real           joined_lag[4];
  complex_t      joined_source[4], joined_out, joined_current[4];
  real           joined_lo_hz, joined_rf_hz;

  bosun_notch_array #(.SLICES(2)) joined (
      .clk,
      .pd          (joined_pd),
      .ota_en      (joined_en),
      .ready       (joined_ready),
      .params      (joined_params),
      .lo_hz       (joined_lo_hz),
      .rf_hz       (joined_rf_hz),
      .lo_lag_deg  (joined_lag),
      .source      (joined_source),
      .out         (joined_out),
      .port_current(joined_current),
      .serving     (joined_serving)
  );

  function automatic bit is_number(string text);
    for (int index = 0; index < text.len(); index++)
      if (!(text[index] inside {["0":"9"], ".", "e", "E", "+", "-"})) return 1'b0;
    return text.len() > 0;
  endfunction

  // one "name value" pair a line; lines that start with # are comments
  task automatic read_params(string path);
    int    file, count;
    string line, name, text;
    real   value;
    bit    seen[string];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "no parameter file %s", path);
    while ($fgets(line, file) != 0) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      count = $sscanf(line, "%s %s", name, text);
      if (count != 2 || !is_number(text)) $fatal(1, "unreadable line in %s: %s", path, line);
      value = text.atoreal();
      case (name)
        "switch_ohms":     params.switch_ohms = value;
        "duty_low":        params.duty_low = value;
        "duty_high":       params.duty_high = value;
        "duty_low_hz":     params.duty_low_hz = value;
        "duty_high_hz":    params.duty_high_hz = value;
        "ota_gain":        params.ota_gain = value;
        "ota_pole1_hz":    params.ota_pole1_hz = value;
        "ota_pole2_hz":    params.ota_pole2_hz = value;
        "feedback_ohms":   params.feedback_ohms = value;
        "feedback_farads": params.feedback_farads = value;
        "bf_farads":       params.bf_farads = value;
        "bf_siemens":      params.bf_siemens = value;
        "pair_cm_farads":  params.pair_cm_farads = value;
        "pair_cm_siemens": params.pair_cm_siemens = value;
        default: $fatal(1, "unknown parameter %s in %s", name, path);
      endcase
      seen[name] = 1'b1;
    end
    $fclose(file);
    if (seen.num() != PARAMETER_COUNT)
      $fatal(1, "%s gives %0d of the %0d parameters", path, seen.num(), PARAMETER_COUNT);
  endtask

  // sources at unit open-circuit amplitude, so that the available voltage is 0.5
  function automatic real gain_db(complex_t out);
    return db20(magnitude(out) / 0.5);
  endfunction

  function automatic real s11_db(complex_t source, complex_t current);
    complex_t port = sub(source, scale(current, SOURCE_OHMS));
    complex_t impedance = div(port, current);
    return db20(magnitude(div(sub(impedance, cplx(SOURCE_OHMS, 0.0)), add(impedance, cplx(SOURCE_OHMS, 0.0)))));
  endfunction

  function automatic real max_real(real a, real b);
    return a > b ? a : b;
  endfunction

  // element k's phase for a plane wave from angle degrees, with half-wavelength spacing
  function automatic complex_t arrival(int k, real degrees);
    return expj(k * PI * $sin(degrees * PI / 180.0));
  endfunction

  task automatic settle();
    #1;
  endtask

  task automatic single_tone(real lo_hz, real lag, complex_t second);
    single_lo_hz = lo_hz;
    single_rf_hz = lo_hz + OFFSET_HZ;
    single_lag[0] = 0.0;
    single_lag[1] = lag;
    single_source[0] = cplx(1.0, 0.0);
    single_source[1] = second;
    settle();
  endtask

  task automatic wake_up();
    single_pd[0] = 1'b1;
    single_en[0] = 1'b1;
    joined_pd[0] = 1'b1;
    joined_pd[1] = 1'b1;
    joined_en[0] = 1'b1;
    joined_en[1] = 1'b0;
    repeat (2) @(negedge clk);
    single_pd[0] = 1'b0;
    joined_pd[0] = 1'b0;
    joined_pd[1] = 1'b0;
    repeat (40) @(negedge clk);
    if (!single_ready[0] || !single_serving) $fatal(1, "the slice is not ready 40 clocks after release");
    if (!joined_ready[0] || !joined_serving) $fatal(1, "the joined group is not ready 40 clocks after release");
  endtask

  task automatic figures();
    real endfire_gain, peak_gain, depth;
    complex_t peak, null_out;

    single_tone(MAIN_LO_HZ, 0.0, cplx(-1.0, 0.0));
    endfire_gain = gain_db(single_out);
    $display("gain_db = %0.4f", endfire_gain);
    $display("s11_db = %0.4f", s11_db(single_source[0], single_current[0]));

    // element 2's LO late by 45, 90 and 135 degrees
    for (int step = 1; step <= 3; step++) begin
      real lag = 45.0 * step;
      single_tone(STEER_LO_HZ, lag, expj((180.0 - lag) * PI / 180.0));
      peak = single_out;
      peak_gain = gain_db(peak);
      // a lag loads the two ports unequally, so the worse one is given
      $display("steer_%0d_s11_db = %0.4f", int'(lag),
               max_real(s11_db(single_source[0], single_current[0]), s11_db(single_source[1], single_current[1])));
      single_tone(STEER_LO_HZ, lag, expj(-lag * PI / 180.0));
      null_out = single_out;
      depth = db20(magnitude(peak) / magnitude(null_out));
      $display("steer_%0d_gain_db = %0.4f", int'(lag), peak_gain);
      $display("steer_%0d_depth_db = %0.4f", int'(lag), depth);
    end
  endtask

  task automatic sweep(string path);
    int file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(file, "angle_deg single_db joined_db steered_db");
    joined_lo_hz = MAIN_LO_HZ;
    joined_rf_hz = MAIN_LO_HZ + OFFSET_HZ;
    for (int k = 0; k < 4; k++) joined_lag[k] = 0.0;
    for (int degrees = -90; degrees <= 90; degrees++) begin
      real single_db, joined_db, steered_db;
      single_tone(MAIN_LO_HZ, 0.0, arrival(1, degrees));
      single_db = gain_db(single_out);
      for (int k = 0; k < 4; k++) joined_source[k] = arrival(k, degrees);
      settle();
      joined_db = gain_db(joined_out);
      single_tone(STEER_LO_HZ, 90.0, arrival(1, degrees));
      steered_db = gain_db(single_out);
      $fdisplay(file, "%0d %0.4f %0.4f %0.4f", degrees, single_db, joined_db, steered_db);
    end
    $fclose(file);
  endtask

  // break-before-make: slice 0 off, three clocks, slice 1 on, then its wait for READY
  task automatic hand_off();
    real gain_before, gain_after;
    joined_lo_hz = MAIN_LO_HZ;
    joined_rf_hz = MAIN_LO_HZ + OFFSET_HZ;
    for (int k = 0; k < 4; k++) begin
      joined_lag[k] = 0.0;
      joined_source[k] = arrival(k, 90.0);
    end
    settle();
    gain_before = gain_db(joined_out);
    @(negedge clk) joined_en[0] = 1'b0;
    repeat (3) @(negedge clk);
    joined_en[1] = 1'b1;
    repeat (4) @(negedge clk);
    if (joined_serving) $fatal(1, "the joined group serves during the hand-off");
    repeat (40) @(negedge clk);
    if (!joined_serving || !joined_ready[1]) $fatal(1, "slice 1 does not serve after the hand-off");
    gain_after = gain_db(joined_out);
    $display("joined_endfire_gain_db = %0.4f", gain_before);
    $display("handoff_change_db = %0.4f", gain_after - gain_before);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    read_params(path);
    single_params[0] = params;
    joined_params[0] = params;
    joined_params[1] = params;
    for (int k = 0; k < 2; k++) single_lag[k] = 0.0;
    for (int k = 0; k < 4; k++) begin
      joined_lag[k] = 0.0;
      joined_source[k] = cplx(0.0, 0.0);
    end
    single_lo_hz = MAIN_LO_HZ;
    single_rf_hz = MAIN_LO_HZ + OFFSET_HZ;
    joined_lo_hz = MAIN_LO_HZ;
    joined_rf_hz = MAIN_LO_HZ + OFFSET_HZ;

    wake_up();
    figures();
    if ($value$plusargs("sweep=%s", path)) sweep(path);
    hand_off();

    if ($test$plusargs("both_enabled")) begin
      @(negedge clk) joined_en[0] = 1'b1;
      repeat (2) @(negedge clk);
      $display("both slices enabled and the model went on");
    end
    $finish;
  end

endmodule
