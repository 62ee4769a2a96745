`timescale 1ns / 1ps

// Slices joined at their BF nodes, each with two elements at half-wavelength spacing. The RF
// tone and the baseband are phasors: element k's source is its open-circuit amplitude, its LO
// is late by lo_lag_deg[k], and the response is the steady state once the serving slice is
// ready.
module bosun_notch_array
  import bosun_notch_pkg::*;
#(
    parameter int SLICES = 1,
    parameter int ELEMENTS = ELEMENTS_PER_SLICE * SLICES
) (
    input  logic          clk,
    input  logic          pd        [SLICES],
    input  logic          ota_en    [SLICES],
    output logic          ready     [SLICES],
    input  slice_params_t params    [SLICES],
    input  real           lo_hz,
    input  real           rf_hz,
    input  real           lo_lag_deg[ELEMENTS],
    input  complex_t      source    [ELEMENTS],
    output complex_t      out,
    output complex_t      port_current[ELEMENTS],
    output logic          serving
);

  logic tia_on  [SLICES];
  logic settled [SLICES];
  real  bias_fraction[SLICES];
  real  out_cm_volts [SLICES];

  for (genvar index = 0; index < SLICES; index++) begin : slices
    bosun_notch_slice slice (
        .pd     (pd[index]),
        .clk,
        .ota_en (ota_en[index]),
        .ready  (ready[index]),
        .tia_on (tia_on[index]),
        .settled(settled[index]),
        .bias_fraction(bias_fraction[index]),
        .out_cm_volts (out_cm_volts[index])
    );
  end

  // exactly one TIA serves a joined group
  always @(ota_en) begin
    int enabled;
    enabled = 0;
    for (int index = 0; index < SLICES; index++) if (ota_en[index] === 1'b1) enabled++;
    if (enabled > 1) $fatal(1, "%0d slices of a joined group have OTA_EN high", enabled);
  end

  int server;

  always_comb begin
    server = -1;
    for (int index = 0; index < SLICES; index++) if (tia_on[index] && settled[index]) server = index;
  end

  assign serving = server >= 0;

  // Each element k, of swap sign s and LO lag psi, with R = Rs + Rsw and duty d, couples to
  // the pair's baseband B (I - jQ, differential) and to the pairs' common mode:
  //   R I_k + sum_m M_km I_m + a s e^(-j psi_k) B = 4d Vs_k                  port current
  //   Y_bf B = sum_k s e^(j psi_k) (d / 2R) (2g (Vs_k - Vc_k / 4d) - B)        BF pair
  // with g = sin(pi d)/(pi d), a = 2 sin(pi d)/pi, and Vc_k = sum_m M_km I_m the pairs'
  // common mode as the port sees it: half of each port's current into each pair through the
  // windows' mean, and its image through their second harmonic, c = 2 sin(2 pi d)/pi,
  //   M_km = 8 d_k d_m Zcm + (c_k c_m / 2) conj(Zcm) e^(j2(psi_m - psi_k)).
  always_comb begin
    complex_t matrix[MAX_ELEMENTS+1][MAX_ELEMENTS+1];
    complex_t rhs[MAX_ELEMENTS+1];
    complex_t solution[MAX_ELEMENTS+1];
    complex_t coupling[MAX_ELEMENTS][MAX_ELEMENTS];
    complex_t pair_cm, bf_pair, rotation;
    real      baseband_hz, lag[MAX_ELEMENTS], duty[MAX_ELEMENTS], ohms[MAX_ELEMENTS];
    real      sign[MAX_ELEMENTS];
    real      cm_k, cm_m, fundamental, sinc;
    int       size, owner;

    baseband_hz = rf_hz - lo_hz;
    size = ELEMENTS + 1;

    for (int k = 0; k < ELEMENTS; k++) begin
      owner = k / ELEMENTS_PER_SLICE;
      sign[k] = (k % 2 == 0) ? 1.0 : -1.0;
      lag[k]  = lo_lag_deg[k] * PI / 180.0;
      duty[k] = duty_at(params[owner], lo_hz);
      ohms[k] = SOURCE_OHMS + params[owner].switch_ohms;
    end

    // An idle slice loads the pair with its nodes only. Its feedback network ends at its own
    // outputs, which carry no more than their load capacitance, so it is left out.
    pair_cm = cplx(0.0, 0.0);
    bf_pair = cplx(0.0, 0.0);
    for (int index = 0; index < SLICES; index++) begin
      pair_cm = add(pair_cm, pair_cm_admittance(params[index], rf_hz));
      bf_pair = add(bf_pair, tia_admittance(params[index], baseband_hz, index == server));
    end
    pair_cm = div(cplx(1.0, 0.0), pair_cm);

    for (int k = 0; k < ELEMENTS; k++)
      for (int m = 0; m < ELEMENTS; m++) begin
        cm_k = 2.0 * $sin(2.0 * PI * duty[k]) / PI;
        cm_m = 2.0 * $sin(2.0 * PI * duty[m]) / PI;
        coupling[k][m] = add(scale(pair_cm, 8.0 * duty[k] * duty[m]),
                             mul(scale(conj(pair_cm), cm_k * cm_m / 2.0), expj(2.0 * (lag[m] - lag[k]))));
      end

    for (int row = 0; row <= MAX_ELEMENTS; row++) begin
      rhs[row] = cplx(0.0, 0.0);
      for (int column = 0; column <= MAX_ELEMENTS; column++) matrix[row][column] = cplx(0.0, 0.0);
    end

    // port equations
    for (int k = 0; k < ELEMENTS; k++) begin
      fundamental = 2.0 * $sin(PI * duty[k]) / PI;
      for (int m = 0; m < ELEMENTS; m++) matrix[k][m] = coupling[k][m];
      matrix[k][k] = add(matrix[k][k], cplx(ohms[k], 0.0));
      matrix[k][ELEMENTS] = scale(expj(-lag[k]), fundamental * sign[k]);
      rhs[k] = scale(source[k], 4.0 * duty[k]);
    end

    // BF pair
    matrix[ELEMENTS][ELEMENTS] = bf_pair;
    for (int k = 0; k < ELEMENTS; k++) begin
      sinc = $sin(PI * duty[k]) / (PI * duty[k]);
      rotation = scale(expj(lag[k]), sign[k] * duty[k] * sinc / ohms[k]);
      matrix[ELEMENTS][ELEMENTS] = add(matrix[ELEMENTS][ELEMENTS], cplx(duty[k] / (2.0 * ohms[k]), 0.0));
      rhs[ELEMENTS] = add(rhs[ELEMENTS], mul(rotation, source[k]));
      for (int m = 0; m < ELEMENTS; m++)
        matrix[ELEMENTS][m] = add(matrix[ELEMENTS][m], scale(mul(rotation, coupling[k][m]), 1.0 / (4.0 * duty[k])));
    end

    solve_linear(size, matrix, rhs, solution);

    for (int k = 0; k < ELEMENTS; k++) port_current[k] = solution[k];
    out = (server >= 0) ? mul(ota_gain(params[server], baseband_hz), solution[ELEMENTS]) : cplx(0.0, 0.0);
  end

endmodule
