// Long converter run of the model: enable, wait for ready, then record the decisions of every period.
`timescale 1ns / 1ps

module tekra_run #(
    parameter real BETA1 = 1.36e6,
    parameter real A11 = -2.0e3,
    parameter real A12 = -2.8e3,
    parameter real GAMMA1 = -5.5e5,
    parameter real BETA2 = 1.45e6,
    parameter real C3 = 0.0,
    parameter real A22 = -2.9e3,
    parameter real GAMMA2 = -5.9e5,
    parameter real DELAY = 5e-9,
    parameter real OFFSET1 = 0.0,
    parameter real OFFSET2 = 0.0,
    parameter real NOISE = 0.0,
    parameter int SEED = 1,
    parameter real U_DC = 0.0,  // differential input, V
    parameter real U_AMPLITUDE = 0.0,  // peak of a sine on top, V
    parameter real U_FREQUENCY = 3e3,  // Hz
    parameter int PERIODS = 600
);

  localparam real PERIOD_NS = 250.0;
  localparam real PI = 3.14159265358979;

  logic clk;
  logic en;
  real u;
  logic s1;
  logic s2;
  logic ready;
  logic rst;
  logic comp_en;
  logic park;
  real x1;
  real x2;

  tekra_model #(
      .BETA1(BETA1),
      .A11(A11),
      .A12(A12),
      .GAMMA1(GAMMA1),
      .BETA2(BETA2),
      .C3(C3),
      .A22(A22),
      .GAMMA2(GAMMA2),
      .DELAY(DELAY),
      .OFFSET1(OFFSET1),
      .OFFSET2(OFFSET2),
      .NOISE(NOISE),
      .SEED(SEED),
      .PERIOD(PERIOD_NS * 1e-9)
  ) dut (
      .clk(clk),
      .en(en),
      .u(u),
      .s1(s1),
      .s2(s2),
      .ready(ready),
      .rst(rst),
      .comp_en(comp_en),
      .park(park),
      .x1(x1),
      .x2(x2)
  );

  // CLOCK AND INPUT
  // The input is updated half a period before each edge, so the model holds it over the
  // period that starts at the edge.
  initial begin
    clk = 1'b0;
    u = U_DC;
    forever begin
      #(PERIOD_NS / 2) clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
      u = U_DC + U_AMPLITUDE * $sin(2.0 * PI * U_FREQUENCY * $realtime * 1e-9);
    end
  end

  // TRACE
  // With +trace=PATH, one line a clock edge from enable: time in ns, the sequencer's outputs
  // and the states.
  initial begin
    int handle;
    string path;
    if ($value$plusargs("trace=%s", path)) begin
      handle = $fopen(path, "w");
      if (handle == 0) begin
        $display("model: cannot write %s", path);
        $fatal(1);
      end
      forever begin
        @(posedge clk);
        #1;
        $fdisplay(handle, "%.1f %0d %0d %0d %0d %0d %.6e %.6e", $realtime, en, rst, comp_en, park, ready, x1, x2);
      end
    end
  end

  // RECORD
  // One line a period after ready: the decisions taken at the edge as +1 and -1, then the
  // states at that edge.
  initial begin
    int handle;
    string path;
    real peak;
    if (!$value$plusargs("record=%s", path)) path = "model_record.txt";
    handle = $fopen(path, "w");
    if (handle == 0) begin
      $display("model: cannot write %s", path);
      $fatal(1);
    end
    peak = 0.0;
    en = 1'b0;
    #100;
    en = 1'b1;
    @(posedge ready);
    for (int n = 0; n < PERIODS; n++) begin
      @(posedge clk);
      #1;
      $fdisplay(handle, "%0d %0d %.6e %.6e", s1 ? 1 : -1, s2 ? 1 : -1, x1, x2);
      if (x1 > peak) peak = x1;
      if (-x1 > peak) peak = -x1;
      if (x2 > peak) peak = x2;
      if (-x2 > peak) peak = -x2;
    end
    $fclose(handle);
    $display("model_state_peak_v = %.6f", peak);
    $finish;
  end

endmodule
