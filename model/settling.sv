`timescale 1ns / 1ps

module slice_settling #(
    parameter real VDDA_VOLTS = 1.2,
    parameter real VCM_VOLTS = 0.3,
    // The CMFB settles off the held level by its own loop error and the charge that the hold
    // switch kicks in as it opens. 30 mV stands for the two, about ten times the 1% band at
    // the output common mode, so that a slow loop is still outside the band at ready.
    parameter real CMFB_OFFSET_VOLTS = 0.03,
    parameter real HOLD_TAU_NS = 3.0,
    parameter real STEP_NS = 1.0
) (
    input  logic bias_en,
    input  logic ota_on,
    input  logic hold,
    input  real  tau_bias_ns,
    input  real  tau_cm_ns,
    output real  bias_fraction,
    output real  vcm_volts,
    output real  out_cm_volts
);

  // not a number
  localparam real UNKNOWN = 0.0 / 0.0;

  // first-order step toward target over one time step
  function automatic real approach(real value, real target, real tau_ns);
    return target + (value - target) * $exp(-STEP_NS / tau_ns);
  endfunction

  initial begin
    bias_fraction = 0.0;
    vcm_volts = 0.0;
    out_cm_volts = VDDA_VOLTS;
  end

  always begin
    #(STEP_NS * 1ns);

    // an unknown control or a time constant that is not positive gives unknown levels
    if ((^{bias_en, ota_on, hold}) === 1'bx || !(tau_bias_ns > 0.0) || !(tau_cm_ns > 0.0)) begin
      bias_fraction = UNKNOWN;
      vcm_volts = UNKNOWN;
      out_cm_volts = UNKNOWN;
    end else begin
      // bias and vcm
      // The fall in power-down is taken as immediate, so that every wake-up starts from zero.
      bias_fraction = bias_en ? approach(bias_fraction, 1.0, tau_bias_ns) : 0.0;
      vcm_volts = VCM_VOLTS * bias_fraction;

      // output common mode
      if (hold) out_cm_volts = approach(out_cm_volts, vcm_volts, HOLD_TAU_NS);
      else if (!ota_on) out_cm_volts = VDDA_VOLTS;
      else out_cm_volts = approach(out_cm_volts, vcm_volts + CMFB_OFFSET_VOLTS, tau_cm_ns);
    end
  end

endmodule
