`timescale 1ns / 1ps

// control of one slice: the sequencer's RTL and the settling of its bias and output common mode
module bosun_notch_slice #(
    // typical: the transistors' 1% times (bias 33.6 ns, TIA common mode 322 ns) over ln(100)
    parameter real BIAS_TAU_NS = 7.29,
    parameter real CM_TAU_NS = 69.92
) (
    input  logic pd,
    input  logic clk,
    input  logic ota_en,
    output logic ready,
    output logic tia_on,
    output logic settled,
    output real  bias_fraction,
    output real  out_cm_volts
);

  logic bias_en, ota_on, hold;
  real  vcm_volts;

  sequencer control (
      .pd,
      .clk,
      .ota_en,
      .bias_en,
      .ota_on,
      .hold,
      .ready
  );

  slice_settling settling (
      .bias_en,
      .ota_on,
      .hold,
      .tau_bias_ns (BIAS_TAU_NS),
      .tau_cm_ns   (CM_TAU_NS),
      .bias_fraction,
      .vcm_volts,
      .out_cm_volts
  );

  assign tia_on  = ota_on & ~hold;
  assign settled = ready;

endmodule
