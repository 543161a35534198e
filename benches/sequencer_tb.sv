`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 250.0;  // ns
  localparam real RESPONSE = 1.0;  // ns allowed for outputs to reach power-down after en falls
  localparam real EXACT = 0.0005;  // ns, below the time precision
  localparam real FULL_SCALE = 0.3;  // V
  localparam real BOUND = 0.4;  // V
  localparam int BOUND_PERIODS = 200;
  localparam int DIRECTED_DROPS = 3;  // in each phase
  localparam int RANDOM_WAKEUPS = 64;
  localparam int SEED = 20417;

  localparam int SYNCHRONIZER = 0;
  localparam int SETTLE = 1;
  localparam int COMPARING = 2;
  localparam int CONTROL = 3;
  localparam int READY = 4;
  localparam int PHASES = 5;

  logic clk = 1'b0;
  logic en;
  real u = 0.0;
  logic s1, s2, ready, rst, comp_en, park;
  real x1, x2;

  tekra_model dut (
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

  int failures = 0;
  int unknown_outputs = 0;
  int seed = SEED;
  int wakeups = 0;
  int complete = 0;
  int drops[PHASES];
  string phase_names[PHASES] = '{"synchronizer", "settle count", "comp_en to rst", "control wait", "after ready"};

  realtime en_rise = 0.0;
  realtime en_fall = 0.0;
  realtime clk_fall = 0.0;
  realtime comp_en_rise = 0.0;
  realtime rst_fall = 0.0;
  int edges = 0;  // gated rising edges since en rose
  bit comp_en_rose = 0;
  bit rst_fell = 0;
  bit ready_rose = 0;
  real peak1 = 0.0;
  real peak2 = 0.0;

  always #(PERIOD / 2) clk = !clk;

  // REPORTING
  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  function automatic bit exact(input realtime value, input realtime expected);
    return value > expected - EXACT && value < expected + EXACT;
  endfunction

  function automatic real periods(input realtime value);
    return value / PERIOD;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  function automatic bit powered_down();
    return rst === 1'b1 && comp_en === 1'b0 && park === 1'b1 && ready === 1'b0 && s1 === 1'b0 && s2 === 1'b0;
  endfunction

  function automatic string outputs();
    return $sformatf("rst %b comp_en %b park %b ready %b s1 %b s2 %b", rst, comp_en, park, ready, s1, s2);
  endfunction

  task automatic count_unknown(input string point);
    logic [5:0] values;
    values = {s1, s2, ready, rst, comp_en, park};
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      if ($isunknown(values[bit_index])) unknown_outputs++;
    end
    if ($isunknown(values)) $display("UNKNOWN at %0.3f ns, %s: %s", $realtime, point, outputs());
  endtask

  // SEQUENCE MONITOR
  always @(negedge clk) clk_fall = $realtime;

  always @(posedge clk) if (en === 1'b1) edges++;

  always @(posedge en) begin
    en_rise = $realtime;
    edges = (clk === 1'b1);  // the gate passes a short pulse when en rises with clk high
    comp_en_rose = 0;
    rst_fell = 0;
    ready_rose = 0;
  end

  always @(negedge en) begin
    en_fall = $realtime;
    if (ready_rose) drops[READY]++;
    else if (rst_fell) drops[CONTROL]++;
    else if (comp_en_rose) drops[COMPARING]++;
    else if (edges >= 2) drops[SETTLE]++;
    else drops[SYNCHRONIZER]++;
  end

  always @(comp_en) begin
    if (en !== 1'b1) begin
      if (comp_en !== 1'b0 && $realtime >= en_fall + RESPONSE) fail($sformatf("comp_en went to %b with en low", comp_en));
    end else if (comp_en !== 1'b1 || comp_en_rose) begin
      fail($sformatf("comp_en went to %b with en high, %0.3f periods after en", comp_en, periods($realtime - en_rise)));
    end else begin
      comp_en_rose = 1;
      comp_en_rise = $realtime;
      if (!exact($realtime, clk_fall) || clk !== 1'b0) fail("comp_en rose away from a falling clk edge");
      if (rst !== 1'b1) fail("comp_en rose after rst fell");
      if ($realtime - en_rise <= 8 * PERIOD || $realtime - en_rise > 9 * PERIOD + EXACT)
        fail($sformatf("comp_en rose %0.3f periods after en, expected over 8 and up to 9", periods($realtime - en_rise)));
    end
  end

  always @(rst) begin
    if (en !== 1'b1) begin
      if (rst !== 1'b1 && $realtime >= en_fall + RESPONSE) fail($sformatf("rst went to %b with en low", rst));
    end else if (rst !== 1'b0 || rst_fell) begin
      fail($sformatf("rst went to %b with en high, %0.3f periods after en", rst, periods($realtime - en_rise)));
    end else begin
      rst_fell = 1;
      rst_fall = $realtime;
      if (!exact($realtime, clk_fall) || clk !== 1'b0) fail("rst fell away from a falling clk edge");
      if (!comp_en_rose || !exact($realtime - comp_en_rise, PERIOD))
        fail($sformatf("rst fell %0.3f periods after comp_en rose, expected 1", periods($realtime - comp_en_rise)));
    end
  end

  always @(ready) begin
    if (en !== 1'b1) begin
      if (ready !== 1'b0 && $realtime >= en_fall + RESPONSE) fail($sformatf("ready went to %b with en low", ready));
    end else if (ready !== 1'b1 || ready_rose) begin
      fail($sformatf("ready went to %b with en high, %0.3f periods after en", ready, periods($realtime - en_rise)));
    end else begin
      ready_rose = 1;
      if (!exact($realtime, clk_fall) || clk !== 1'b0) fail("ready rose away from a falling clk edge");
      if (!rst_fell || !exact($realtime - rst_fall, 6 * PERIOD))
        fail($sformatf("ready rose %0.3f periods after rst fell, expected 6", periods($realtime - rst_fall)));
      if ($realtime - en_rise < 15 * PERIOD - EXACT || $realtime - en_rise > 16 * PERIOD + EXACT)
        fail($sformatf("ready rose %0.3f periods after en, expected 15 to 16", periods($realtime - en_rise)));
      if (comp_en !== 1'b1 || park !== 1'b0) fail($sformatf("ready rose with %s", outputs()));
    end
  end

  // park and comp_en change in the same step, so both are compared a picosecond later.
  always @(park or comp_en) begin
    #0.001;
    if (park !== !comp_en) fail($sformatf("park %b with comp_en %b", park, comp_en));
  end

  always @(s1 or s2 or comp_en) begin
    #0.001;
    if (comp_en !== 1'b1 && (s1 !== 1'b0 || s2 !== 1'b0)) fail($sformatf("s1 %b s2 %b with comp_en %b", s1, s2, comp_en));
  end

  always @(x1 or x2) begin
    if (ready === 1'b1) begin
      if ((x1 < 0 ? -x1 : x1) > peak1) peak1 = x1 < 0 ? -x1 : x1;
      if ((x2 < 0 ? -x2 : x2) > peak2) peak2 = x2 < 0 ? -x2 : x2;
    end
  end

  // STIMULUS
  // Edge times of the gated clock after an en rise at now, as the sequencer sees them.
  function automatic realtime gated_edge(input int number);
    realtime next_rise;
    next_rise = ($floor(($realtime - PERIOD / 2) / PERIOD) + 1) * PERIOD + PERIOD / 2;
    if (clk === 1'b1) return number == 1 ? $realtime : next_rise + (number - 2) * PERIOD;
    return next_rise + (number - 1) * PERIOD;
  endfunction

  task automatic check_powerdown(input string context_text);
    #(RESPONSE);
    if (!powered_down()) fail($sformatf("%s: %s one ns after en fell", context_text, outputs()));
  endtask

  task automatic check_ready(input string context_text);
    if (ready !== 1'b1 || rst !== 1'b0 || comp_en !== 1'b1 || park !== 1'b0)
      fail($sformatf("%s: %s 16 periods after en", context_text, outputs()));
    else complete++;
  endtask

  // en high for high_time, then low for low_time. A wake-up that lasts long enough must end ready.
  task automatic pulse(input real high_time, input real low_time, input string context_text);
    real waited;
    en = 1'b1;
    wakeups++;
    waited = 0.0;
    if (high_time > 16 * PERIOD + RESPONSE) begin
      #(16 * PERIOD + RESPONSE);
      check_ready(context_text);
      waited = 16 * PERIOD + RESPONSE;
    end
    #(high_time - waited);
    en = 1'b0;
    check_powerdown(context_text);
    #(low_time - RESPONSE);
  endtask

  task automatic wake_up(input string context_text);
    en = 1'b1;
    wakeups++;
    #(16 * PERIOD + RESPONSE);
    check_ready(context_text);
  endtask

  task automatic power_down(input real low_time, input string context_text);
    en = 1'b0;
    check_powerdown(context_text);
    #(low_time - RESPONSE);
  endtask

  task automatic run_bound(input real value);
    u = value;
    #(uniform(0.0, PERIOD));
    wake_up($sformatf("bound run at %0.3f V", value));
    peak1 = 0.0;
    peak2 = 0.0;
    #(BOUND_PERIODS * PERIOD);
    $display("bound run at u %0.3f V: peaks x1 %0.4f V, x2 %0.4f V", value, peak1, peak2);
    if (peak1 >= BOUND) fail($sformatf("x1 reached %0.4f V at u %0.3f V", peak1, value));
    if (peak2 >= BOUND) fail($sformatf("x2 reached %0.4f V at u %0.3f V", peak2, value));
    power_down(3 * PERIOD, "end of bound run");
    u = 0.0;
  endtask

  // en rises at a random clock phase and falls inside the chosen phase of the sequence.
  task automatic drop_in(input int phase);
    realtime start, finish, rise;
    rise = $realtime;
    case (phase)
      SYNCHRONIZER: begin start = rise; finish = gated_edge(2); end
      SETTLE: begin start = gated_edge(2); finish = gated_edge(9) + PERIOD / 2; end
      COMPARING: begin start = gated_edge(9) + PERIOD / 2; finish = gated_edge(10) + PERIOD / 2; end
      CONTROL: begin start = gated_edge(10) + PERIOD / 2; finish = gated_edge(16) + PERIOD / 2; end
      default: begin start = gated_edge(16) + PERIOD / 2; finish = start + 3 * PERIOD; end
    endcase
    pulse(uniform(start - rise + 0.01, finish - rise - 0.01), uniform(2 * RESPONSE, 2 * PERIOD),
          $sformatf("drop in %s", phase_names[phase]));
    #(uniform(0.0, PERIOD));
    wake_up($sformatf("wake-up after a drop in %s", phase_names[phase]));
    power_down(uniform(2 * RESPONSE, 2 * PERIOD), "power-down after a full wake-up");
  endtask

  task automatic random_pulse();
    real draw, high_time, low_time;
    draw = uniform(0.0, 1.0);
    if (draw < 0.25) high_time = uniform(0.01, 1.5 * PERIOD);
    else if (draw < 0.6) high_time = uniform(1.5 * PERIOD, 16 * PERIOD);
    else high_time = uniform(16 * PERIOD + 2 * RESPONSE, 24 * PERIOD);
    draw = uniform(0.0, 1.0);
    if (draw < 0.25) low_time = uniform(2 * RESPONSE, PERIOD);
    else low_time = uniform(PERIOD, 4 * PERIOD);
    pulse(high_time, low_time, "random wake-up");
  endtask

  initial begin
    // en leaves X at time zero as a supply ramp would. The nonblocking assignment lands after
    // every flop waits on its edge, so the reset does not depend on process order.
    en <= 1'b0;
    #(1.5 * PERIOD);
    count_unknown("en low after the first clock");

    run_bound(0.0);
    run_bound(0.9 * FULL_SCALE);
    run_bound(-0.9 * FULL_SCALE);

    #(uniform(0.0, PERIOD));
    wake_up("reset test");
    count_unknown("after a wake-up");
    power_down(20 * PERIOD, "long power-down");
    count_unknown("after power-down");

    for (int round = 0; round < DIRECTED_DROPS; round++) begin
      for (int phase = 0; phase < PHASES; phase++) drop_in(phase);
    end

    for (int index = 0; index < RANDOM_WAKEUPS; index++) random_pulse();
    #(uniform(0.0, PERIOD));
    wake_up("last wake-up");
    power_down(4 * PERIOD, "last power-down");

    for (int phase = 0; phase < PHASES; phase++) begin
      $display("en drops in %s: %0d", phase_names[phase], drops[phase]);
      if (drops[phase] == 0) fail($sformatf("no en drop fell in %s", phase_names[phase]));
    end
    $display("wake-ups: %0d, of which complete: %0d", wakeups, complete);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
