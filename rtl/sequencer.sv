// Wakes the converter from power-down and holds its integrators in reset until the bias has settled.
`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic en,
    output logic rst,
    output logic comp_en,
    output logic park,
    output logic ready
);

  localparam int unsigned SETTLE = 6;  // cycles for bias and common modes
  localparam int unsigned CONTROL = 6;  // cycles for both states to come inside the bound

  // Each event compares count before its increment, so START falls on the ninth edge after en.
  localparam logic [3:0] START = 4'(SETTLE);
  localparam logic [3:0] RELEASE = 4'(SETTLE + 1);
  localparam logic [3:0] READY = 4'(SETTLE + 1 + CONTROL);

  logic gated_clk;
  logic [1:0] synchronizer;
  logic [3:0] count;
  logic starting;
  logic releasing;
  logic finishing;
  logic comparing;
  logic released;
  logic valid;

  // CLOCK GATE
  // en only resets the flops and closes the gate, so it is treated as asynchronous and the
  // synchronizer absorbs a short gated_clk pulse when en rises while clk is high.
  assign gated_clk = clk & en;

  // COUNT
  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) begin
      synchronizer <= '0;
      count <= '0;
      starting <= 1'b0;
      releasing <= 1'b0;
      finishing <= 1'b0;
    end else begin
      synchronizer <= {synchronizer[0], 1'b1};
      if (synchronizer[1] && !finishing) count <= count + 4'd1;
      if (synchronizer[1] && count == START) starting <= 1'b1;
      if (synchronizer[1] && count == RELEASE) releasing <= 1'b1;
      if (synchronizer[1] && count == READY) finishing <= 1'b1;
    end
  end

  // LAUNCH
  // The comparators evaluate while clk is high. The outputs are launched half a period after
  // the count, on the falling edge, so comp_en, park and rst change in the precharge phase and
  // the first evaluation after comp_en is a whole one.
  always_ff @(negedge gated_clk or negedge en) begin
    if (!en) begin
      comparing <= 1'b0;
      released <= 1'b0;
      valid <= 1'b0;
    end else begin
      comparing <= starting;
      released <= releasing;
      valid <= finishing;
    end
  end

  // OUTPUTS
  assign comp_en = comparing;
  assign park = !comparing;
  assign rst = !released;
  assign ready = valid;

endmodule
