module sequencer_gates (
    input  logic pd,
    input  logic clk,
    input  logic ota_en,
    output logic bias_en,
    output logic ota_on,
    output logic hold,
    output logic ready,
    inout  wire  vddd,
    inout  wire  vss
);

  logic bias_en_core, ota_on_core, hold_core, ready_core;

  sequencer core (
      .pd,
      .clk,
      .ota_en,
      .bias_en(bias_en_core),
      .ota_on (ota_on_core),
      .hold   (hold_core),
      .ready  (ready_core)
  );

  // output buffers, as in the cosim view
  sg13g2_buf_2 bias_en_buffer (.A(bias_en_core), .X(bias_en));
  sg13g2_buf_2 ota_on_buffer (.A(ota_on_core), .X(ota_on));
  sg13g2_buf_2 hold_buffer (.A(hold_core), .X(hold));
  sg13g2_buf_2 ready_buffer (.A(ready_core), .X(ready));

endmodule
