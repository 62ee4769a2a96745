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

  // The mixers as periodically switched conductances, solved over the LO's harmonics. Element k
  // (source Vs_k behind Rs, switch resistance Rsw, R_k = Rs + Rsw) joins BF node q through the
  // switch of LO phase n for a share d_k of each LO period, from (n/4 + psi_k / 360) of it, with
  // psi_k its LO lag in degrees; element 2 of each slice enters with I+ and I- (Q+ and Q-)
  // swapped. Each window w_kn carries its harmonics W_kn(p), and the current through it into q is
  //   w_kn(t) (Vs_k(t) - v_q(t)) / R_k,
  // so every node voltage holds tones at rf + m lo, and so does every switch current. Each BF
  // pair takes the sum of its currents into its common-mode admittance (pair_cm, the whole
  // group's) and half their difference into its differential one (the TIA's, from the serving
  // slice, with every slice's node load), each at the tone's own frequency. This keeps, with
  // offset LOs, both paths that couple the elements: the pairs' common mode at rf and at the
  // images rf -+ 2 lo, and the pairs' difference at rf + lo and 3 lo - rf, where each node's
  // capacitance is a few ohms and the two elements' currents no longer cancel. The node
  // equations at every harmonic,
  //   Y_q(rf + m lo) v(m) + sum_kn sum_m' W_kn(m - m') v_q(m') / R_k = sum_kn W_kn(m) Vs_k / R_k,
  // are solved at once; the output is the TIA's gain times the pair's difference at rf - lo,
  // and port k's current is its switch currents' sum at rf. The solve runs when its inputs
  // change: as always_comb, Verilator ran it on every clock edge.
  always @(server, lo_hz, rf_hz, lo_lag_deg, source, params) begin
    complex_t matrix[UNKNOWNS][UNKNOWNS];
    complex_t rhs[UNKNOWNS];
    complex_t voltage[UNKNOWNS];
    complex_t common, differential, own, mutual, window, current, gain, in_phase, quadrature;
    real      duty[MAX_ELEMENTS], ohms[MAX_ELEMENTS], start, hz, amplitude;
    int       node, row, column, swapped;

    for (int k = 0; k < ELEMENTS; k++) begin
      duty[k] = duty_at(params[k / ELEMENTS_PER_SLICE], lo_hz);
      ohms[k] = SOURCE_OHMS + params[k / ELEMENTS_PER_SLICE].switch_ohms;
    end

    for (row = 0; row < UNKNOWNS; row++) begin
      rhs[row] = cplx(0.0, 0.0);
      for (column = 0; column < UNKNOWNS; column++) matrix[row][column] = cplx(0.0, 0.0);
    end

    // the pairs' loads at each harmonic; an idle slice loads them with its nodes only, since its
    // feedback network ends at its own outputs, which carry no more than their load capacitance
    for (int m = 0; m < HARMONICS; m++) begin
      hz = rf_hz + (m - HARMONIC_SIDE) * lo_hz;
      common = cplx(0.0, 0.0);
      differential = cplx(0.0, 0.0);
      for (int index = 0; index < SLICES; index++) begin
        common = add(common, pair_cm_admittance(params[index], hz));
        differential = add(differential, tia_admittance(params[index], hz, index == server));
      end
      // node currents i_a = (Ycm / 4 + Ydiff) v_a + (Ycm / 4 - Ydiff) v_b
      own = add(scale(common, 0.25), differential);
      mutual = sub(scale(common, 0.25), differential);
      for (int pair = 0; pair < 2; pair++) begin
        row = (2 * pair) * HARMONICS + m;
        column = (2 * pair + 1) * HARMONICS + m;
        matrix[row][row] = add(matrix[row][row], own);
        matrix[row][column] = add(matrix[row][column], mutual);
        matrix[column][row] = add(matrix[column][row], mutual);
        matrix[column][column] = add(matrix[column][column], own);
      end
    end

    // the switches
    for (int k = 0; k < ELEMENTS; k++)
      for (int phase = 0; phase < 4; phase++) begin
        swapped = (k % 2 == 1) ? 1 : 0;
        node = 2 * (phase % 2) + ((phase / 2) ^ swapped);
        start = phase / 4.0 + lo_lag_deg[k] / 360.0;
        for (int m = 0; m < HARMONICS; m++) begin
          row = node * HARMONICS + m;
          window = window_harmonic(duty[k], start, m - HARMONIC_SIDE);
          rhs[row] = add(rhs[row], scale(mul(window, source[k]), 1.0 / ohms[k]));
          for (int m2 = 0; m2 < HARMONICS; m2++) begin
            column = node * HARMONICS + m2;
            matrix[row][column] = add(matrix[row][column], scale(window_harmonic(duty[k], start, m - m2), 1.0 / ohms[k]));
          end
        end
      end

    solve_linear(UNKNOWNS, matrix, rhs, voltage);

    // port currents at rf: each switch's current, window harmonic -m' times the voltage at m'
    for (int k = 0; k < ELEMENTS; k++) begin
      current = cplx(0.0, 0.0);
      swapped = (k % 2 == 1) ? 1 : 0;
      for (int phase = 0; phase < 4; phase++) begin
        node = 2 * (phase % 2) + ((phase / 2) ^ swapped);
        start = phase / 4.0 + lo_lag_deg[k] / 360.0;
        current = add(current, mul(window_harmonic(duty[k], start, 0), source[k]));
        for (int m2 = 0; m2 < HARMONICS; m2++)
          current = sub(current, mul(window_harmonic(duty[k], start, HARMONIC_SIDE - m2), voltage[node * HARMONICS + m2]));
      end
      port_current[k] = scale(current, 1.0 / ohms[k]);
    end

    // the output at rf - lo, read as the benches read it: the I output's phasor, scaled to the
    // rms of the I and Q amplitudes
    in_phase = sub(voltage[0 * HARMONICS + HARMONIC_SIDE - 1], voltage[1 * HARMONICS + HARMONIC_SIDE - 1]);
    quadrature = sub(voltage[2 * HARMONICS + HARMONIC_SIDE - 1], voltage[3 * HARMONICS + HARMONIC_SIDE - 1]);
    amplitude = $sqrt((magnitude(in_phase) ** 2 + magnitude(quadrature) ** 2) / 2.0);
    gain = (server >= 0) ? ota_gain(params[server], rf_hz - lo_hz) : cplx(0.0, 0.0);
    if (magnitude(in_phase) > 0.0) out = scale(mul(gain, in_phase), amplitude / magnitude(in_phase));
    else out = cplx(magnitude(gain) * amplitude, 0.0);
  end

endmodule
