`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES  = 12,
    parameter int READY_CYCLES = 16
) (
    input  logic pd,
    input  logic clk,
    input  logic ota_en,
    output logic bias_en,
    output logic ota_on,
    output logic hold,
    output logic ready
);

  localparam int LAST = BIAS_CYCLES + READY_CYCLES;
  localparam int WIDTH = $clog2(LAST + 1);

  logic             clear;
  logic             clk_gated;
  logic [1:0]       wake_sync;
  logic [1:0]       ota_sync;
  logic             started;
  logic             accepted;
  logic             changed;
  logic             cm_en;
  logic [WIDTH-1:0] count;

  // pd's level as the flops' clear
  // An always_comb procedure runs once at time zero, after every other procedure
  // has started, so a pd that is high from time zero still gives the flops below
  // their clearing edge. The kit's flops clear on the level of their reset pin.
  always_comb clear = pd;

  // clock gate at the pin
  assign clk_gated = clk & ~pd;

  // ota_en synchroniser
  // pd does not clear these two flops. The two release edges flush them before
  // the first value is taken, so that value is always the pin's own.
  always_ff @(posedge clk_gated) ota_sync <= {ota_sync[0], ota_en};

  // pd release synchroniser
  always_ff @(posedge clk_gated or posedge clear)
    if (clear) wake_sync <= '0;
    else wake_sync <= {wake_sync[0], 1'b1};

  assign bias_en = wake_sync[1];

  // bias window and common-mode wait
  // hold is kept in a flop equal to ota_on & ~cm_en. Decoding it from the two
  // would let it pulse when ota_on and cm_en fall on the same edge.
  assign changed = !started || ota_sync[1] != accepted;

  always_ff @(posedge clk_gated or posedge clear)
    if (clear) {started, accepted, count, cm_en, hold, ready} <= '0;
    else if (bias_en) begin
      if (changed) begin
        started  <= 1'b1;
        accepted <= ota_sync[1];
        count    <= '0;
        cm_en    <= 1'b0;
        hold     <= ota_sync[1];
        ready    <= 1'b0;
      end else begin
        if (count != WIDTH'(LAST)) count <= count + 1'b1;
        if (count == WIDTH'(BIAS_CYCLES)) begin
          cm_en <= 1'b1;
          hold  <= 1'b0;
        end
        if (count == WIDTH'(LAST)) ready <= 1'b1;
      end
    end else begin
      // the registers stay clear until the release reaches bias_en
      {started, accepted, count, cm_en, hold, ready} <= '0;
    end

  assign ota_on = accepted & bias_en;

endmodule

// one input and one output vector for d_cosim, which gives a vector's first
// node to its top bit
module sequencer_cosim (
    input  logic [2:0] pins_in,
    output logic [3:0] pins_out
);

  sequencer core (
      .pd     (pins_in[2]),
      .clk    (pins_in[1]),
      .ota_en (pins_in[0]),
      .bias_en(pins_out[3]),
      .ota_on (pins_out[2]),
      .hold   (pins_out[1]),
      .ready  (pins_out[0])
  );

endmodule
