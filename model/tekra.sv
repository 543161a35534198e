// Real-number model of the Leapfrog chain: two integrators, two comparators, two DACs and the sequencer.
`timescale 1ns / 1ps

module tekra_model #(
    parameter real BETA1 = 1.36e6,  // input to dx1/dt, 1/s
    parameter real A11 = -2.0e3,  // int1 leak through the OTA's finite gain, 1/s
    parameter real A12 = -2.8e3,  // x2 to dx1/dt through the followers and the T-network, 1/s
    parameter real GAMMA1 = -5.5e5,  // dx1/dt for s1 = 1, V/s
    parameter real BETA2 = 1.45e6,  // x1 to dx2/dt at small signal, 1/s
    parameter real C3 = 0.0,  // Gm2 curve, cubic share, 1/V^2
    parameter real A22 = -2.9e3,  // int2 leak through the Gm-C output conductance, 1/s
    parameter real GAMMA2 = -5.9e5,  // dx2/dt for s2 = 1, V/s
    parameter real DELAY = 5e-9,  // comparator decision delay, s
    parameter real OFFSET1 = 0.0,  // comparator input offsets, V
    parameter real OFFSET2 = 0.0,
    parameter real NOISE = 0.0,  // input-referred noise density, V/sqrt(Hz)
    parameter int SEED = 1,
    parameter real PERIOD = 250e-9
) (
    input logic clk,
    input logic en,
    input real u,
    output logic s1,
    output logic s2,
    output logic ready,
    output logic rst,
    output logic comp_en,
    output logic park,
    output real x1,
    output real x2
);

  localparam int STEPS = 64;
  localparam real H = PERIOD / STEPS;
  localparam real PI = 3.14159265358979;

  // Held over each period: the input, the phase signals and the decisions.
  real held_u;
  logic held_rst;
  logic held_park;
  logic decided1;
  logic decided2;
  logic applied1;
  logic applied2;
  logic [63:0] random_state;

  sequencer sequencer (
      .clk(clk),
      .en(en),
      .rst(rst),
      .comp_en(comp_en),
      .park(park),
      .ready(ready)
  );

  // NOISE
  // A xorshift generator and the Box-Muller transform give the same seeded sequence in
  // every simulator. White noise of one-sided density NOISE has a variance of
  // NOISE^2 / (2 H) in a step of length H.
  function automatic real uniform();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 7);
    random_state = random_state ^ (random_state << 17);
    return (real'(random_state[63:11]) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real first;
    real second;
    first = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  // STATE EQUATIONS
  function automatic real dx1(real state1, real state2, real input_v, real control);
    return A11 * state1 + A12 * state2 + BETA1 * input_v + GAMMA1 * control;
  endfunction

  function automatic real dx2(real state1, real state2, real control);
    return BETA2 * (state1 + C3 * state1 * state1 * state1) + A22 * state2 + GAMMA2 * control;
  endfunction

  function automatic real level(logic parked, logic decision);
    if (parked) return 0.0;
    return decision ? 1.0 : -1.0;
  endfunction

  initial begin
    x1 = 0.0;
    x2 = 0.0;
    held_u = 0.0;
    held_rst = 1'b1;
    held_park = 1'b1;
    decided1 = 1'b0;
    decided2 = 1'b0;
    applied1 = 1'b0;
    applied2 = 1'b0;
    random_state = 64'h9E3779B97F4A7C15 ^ 64'(SEED);
  end

  // ONE STEP
  // A Heun step of length h with the input and both controls held.
  task automatic advance(real h, real input_v, real control1, real control2);
    real slope1;
    real slope2;
    real trial1;
    real trial2;
    slope1 = dx1(x1, x2, input_v, control1);
    slope2 = dx2(x1, x2, control2);
    trial1 = x1 + h * slope1;
    trial2 = x2 + h * slope2;
    x1 = x1 + 0.5 * h * (slope1 + dx1(trial1, trial2, input_v, control1));
    x2 = x2 + 0.5 * h * (slope2 + dx2(trial1, trial2, control2));
  endtask

  // ONE PERIOD
  // Each rising edge first integrates the period that it closes. The DACs take the decision of
  // the previous edge once the comparator's delay has passed. The step in which that happens
  // is split at the delay, so the DACs switch at the measured time and not at a step boundary.
  // Then the comparators decide on the states at this edge.
  always @(posedge clk) begin
    real start;
    real input_v;

    if (held_rst) begin
      x1 = 0.0;
      x2 = 0.0;
    end else begin
      for (int step = 0; step < STEPS; step++) begin
        start = step * H;
        input_v = held_u + (NOISE > 0.0 ? NOISE * $sqrt(1.0 / (2.0 * H)) * gaussian() : 0.0);
        if (start < DELAY && DELAY < start + H) begin
          advance(DELAY - start, input_v, level(held_park, applied1), level(held_park, applied2));
          advance(start + H - DELAY, input_v, level(held_park, decided1), level(held_park, decided2));
        end else if (start < DELAY) begin
          advance(H, input_v, level(held_park, applied1), level(held_park, applied2));
        end else begin
          advance(H, input_v, level(held_park, decided1), level(held_park, decided2));
        end
      end
    end
    applied1 = decided1;
    applied2 = decided2;

    if (comp_en) begin
      decided1 = x1 >= OFFSET1;
      decided2 = x2 >= OFFSET2;
    end else begin
      decided1 = 1'b0;
      decided2 = 1'b0;
    end

    held_u = u;
    held_rst = rst;
    held_park = park;
  end

  // OUTPUTS
  // The comparators' reset latches hold their outputs low until comp_en.
  assign s1 = comp_en & decided1;
  assign s2 = comp_en & decided2;

endmodule
