`timescale 1ns / 1ps

package bosun_notch_pkg;

  localparam real PI = 3.14159265358979;
  localparam real SOURCE_OHMS = 50.0;
  localparam int ELEMENTS_PER_SLICE = 2;
  localparam int MAX_SLICES = 2;
  localparam int MAX_ELEMENTS = ELEMENTS_PER_SLICE * MAX_SLICES;

  // The mixers are solved over the LO's harmonics: each node voltage and switch current is a sum
  // of tones at rf + m lo for m from -HARMONIC_SIDE to HARMONIC_SIDE. Six on each side reach
  // 2.8 GHz at a 400 MHz LO; four already read the steered depth within 0.1 dB of twenty.
  localparam int HARMONIC_SIDE = 6;
  localparam int HARMONICS = 2 * HARMONIC_SIDE + 1;
  localparam int BF_NODES = 4;                     // I+, I-, Q+, Q-
  localparam int UNKNOWNS = BF_NODES * HARMONICS;

  typedef struct {
    real re;
    real im;
  } complex_t;

  // fitted at one corner from the block runs
  typedef struct {
    real switch_ohms;
    real duty_low;          // LO duty at the gate, at duty_low_hz
    real duty_high;         // and at duty_high_hz
    real duty_low_hz;
    real duty_high_hz;
    real ota_gain;
    real ota_pole1_hz;
    real ota_pole2_hz;
    real feedback_ohms;     // RF, each side
    real feedback_farads;   // CF, each side
    real bf_farads;         // each BF node to ground
    real bf_siemens;
    real pair_cm_farads;    // common mode of one BF pair, above the TIA's band
    real pair_cm_siemens;
  } slice_params_t;

  // one operating point of a joined group
  typedef struct {
    int  elements;
    int  serving;           // index of the slice whose TIAs are on, -1 for none
    real lo_hz;
    real rf_hz;
  } group_state_t;

  // complex arithmetic

  function automatic complex_t cplx(real re, real im);
    complex_t value;
    value.re = re;
    value.im = im;
    return value;
  endfunction

  function automatic complex_t add(complex_t a, complex_t b);
    return cplx(a.re + b.re, a.im + b.im);
  endfunction

  function automatic complex_t sub(complex_t a, complex_t b);
    return cplx(a.re - b.re, a.im - b.im);
  endfunction

  function automatic complex_t mul(complex_t a, complex_t b);
    return cplx(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
  endfunction

  function automatic complex_t scale(complex_t a, real factor);
    return cplx(a.re * factor, a.im * factor);
  endfunction

  function automatic complex_t conj(complex_t a);
    return cplx(a.re, -a.im);
  endfunction

  function automatic real magnitude(complex_t a);
    return $sqrt(a.re * a.re + a.im * a.im);
  endfunction

  function automatic complex_t div(complex_t a, complex_t b);
    real denominator = b.re * b.re + b.im * b.im;
    return cplx((a.re * b.re + a.im * b.im) / denominator, (a.im * b.re - a.re * b.im) / denominator);
  endfunction

  function automatic complex_t expj(real phase);
    return cplx($cos(phase), $sin(phase));
  endfunction

  function automatic real db20(real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // harmonic p of a window of the LO period that is open for the share duty from the share
  // start: duty sinc(p duty) e^(-j pi p duty) e^(-j 2 pi p start)
  function automatic complex_t window_harmonic(real duty, real start, int p);
    real sinc;
    if (p == 0) return cplx(duty, 0.0);
    sinc = $sin(PI * p * duty) / (PI * p * duty);
    return scale(expj(-PI * p * duty - 2.0 * PI * p * start), duty * sinc);
  endfunction

  // blocks of the slice

  function automatic real duty_at(slice_params_t params, real lo_hz);
    return params.duty_low + (params.duty_high - params.duty_low)
        * (lo_hz - params.duty_low_hz) / (params.duty_high_hz - params.duty_low_hz);
  endfunction

  function automatic complex_t ota_gain(slice_params_t params, real hz);
    complex_t pole1 = cplx(1.0, hz / params.ota_pole1_hz);
    complex_t pole2 = cplx(1.0, hz / params.ota_pole2_hz);
    return div(cplx(params.ota_gain, 0.0), mul(pole1, pole2));
  endfunction

  function automatic complex_t feedback_admittance(slice_params_t params, real hz);
    return cplx(1.0 / params.feedback_ohms, 2.0 * PI * hz * params.feedback_farads);
  endfunction

  function automatic complex_t bf_admittance(slice_params_t params, real hz);
    return cplx(params.bf_siemens, 2.0 * PI * hz * params.bf_farads);
  endfunction

  // Differential admittance at the BF pair. Each side sees its node's load and, when the
  // TIA is on, the feedback path, whose far end moves by -A times the input. Every admittance
  // here is a real network's: at a negative frequency it is the conjugate of the positive one's.
  function automatic complex_t tia_admittance(slice_params_t params, real hz, bit on);
    complex_t node = bf_admittance(params, hz);
    if (on)
      node = add(node, mul(add(cplx(1.0, 0.0), ota_gain(params, hz)), feedback_admittance(params, hz)));
    return scale(node, 0.5);
  endfunction

  function automatic complex_t pair_cm_admittance(slice_params_t params, real hz);
    return cplx(params.pair_cm_siemens, 2.0 * PI * hz * params.pair_cm_farads);
  endfunction

  // Gaussian elimination with partial pivoting on [matrix | rhs]
  function automatic void solve_linear(input int size,
                                input complex_t matrix[UNKNOWNS][UNKNOWNS],
                                input complex_t rhs[UNKNOWNS],
                                output complex_t x[UNKNOWNS]);
    complex_t a[UNKNOWNS][UNKNOWNS];
    complex_t b[UNKNOWNS];
    a = matrix;
    b = rhs;
    for (int column = 0; column < size; column++) begin
      int pivot;
      complex_t swap_value;
      pivot = column;
      for (int row = column + 1; row < size; row++)
        if (magnitude(a[row][column]) > magnitude(a[pivot][column])) pivot = row;
      for (int k = 0; k < size; k++) begin
        swap_value = a[column][k];
        a[column][k] = a[pivot][k];
        a[pivot][k] = swap_value;
      end
      swap_value = b[column];
      b[column] = b[pivot];
      b[pivot] = swap_value;
      for (int row = column + 1; row < size; row++) begin
        complex_t factor;
        factor = div(a[row][column], a[column][column]);
        for (int k = column; k < size; k++) a[row][k] = sub(a[row][k], mul(factor, a[column][k]));
        b[row] = sub(b[row], mul(factor, b[column]));
      end
    end
    for (int row = size - 1; row >= 0; row--) begin
      complex_t sum;
      sum = b[row];
      for (int k = row + 1; k < size; k++) sum = sub(sum, mul(a[row][k], x[k]));
      x[row] = div(sum, a[row][row]);
    end
  endfunction

endpackage
