// Self-checking testbench of the prescaler against prescaler_ref, for the RTL and the gate-level netlist
`timescale 1ns / 1ps

module prescaler_tb;

  localparam real PERIOD = 10000.0;
  localparam real SETTLE = 100.0;
  localparam int  REPORTED = 20;
  localparam int  NEAR_STEPS = 240;

  logic clk = 1'b0;
  logic rst_n;
  logic range;
  logic clk_fs;
  logic model_fs;
  logic model_known;

  prescaler dut (.clk(clk), .rst_n(rst_n), .range(range), .clk_fs(clk_fs));
  prescaler_ref model (.clk(clk), .rst_n(rst_n), .range(range), .clk_fs(model_fs), .known(model_known));

  // power-up holds
  // Two more instances come out of power-up with rst_n held low for
  // MIN_HOLD rising clk edges and for one edge less. run_request is cleared
  // as soon as rst_n is low, then run and the two stop flops need one edge
  // each with run low, so the divider is loaded on the second edge after a
  // release that follows the second edge.
  localparam int MIN_HOLD = 2;
  localparam int POWERUP_CLOCKS = 44;

  logic [1:0] powerup_rst_n;
  logic [1:0] powerup_fs;

  prescaler hold_short (.clk(clk), .rst_n(powerup_rst_n[0]), .range(range), .clk_fs(powerup_fs[0]));
  prescaler hold_min (.clk(clk), .rst_n(powerup_rst_n[1]), .range(range), .clk_fs(powerup_fs[1]));

  always #(PERIOD / 2) clk = !clk;

  // results
  int failures = 0;
  int near_failures = 0;
  bit near_edges = 0;
  int unknowns = 0;
  int compared = 0;
  int periods_a = 0;
  int periods_b = 0;
  int resets = 0;
  int range_changes = 0;
  int near_trials = 0;
  int rises = 0;

  function automatic bit unknown(logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  // the first REPORTED failures in the near-edge section and outside it
  task automatic fail(string message);
    failures++;
    if (near_edges) near_failures++;
    if (near_edges ? near_failures <= REPORTED : failures - near_failures <= REPORTED)
      $display("FAIL %0t %s", $time, message);
  endtask

  // input activity between samples
  // Reset pulses and range changes can fall wholly between two clock edges,
  // so they are caught by their own events and not by the samples.
  bit reset_flag = 0;
  bit range_flag = 0;

  always @(negedge rst_n) reset_flag = 1;
  always @(range) range_flag = 1;

  // input history in time, for the checks on clk_fs edges
  realtime clk_time = 0;
  realtime range_time = 0;
  realtime reset_time = 0;

  always @(posedge clk) clk_time = $realtime;
  always @(range) range_time = $realtime;
  always @(rst_n) reset_time = $realtime;

  // phase durations on every clk_fs edge
  // Every phase must last a whole number of clock periods, at least one,
  // which also catches a glitch between two samples. A high phase must last
  // exactly the half period of its range, once range has been steady for
  // four clocks before the rise. A low phase must last as long as the high
  // phase before it, or longer if rst_n was low during it or in the four
  // clocks before it (the stop). These checks need no model, so they hold
  // while the inputs move close to clock edges.
  bit      event_tracking = 0;
  bit      unknown_flag = 0;
  realtime last_edge = 0;
  realtime delay_min = 1.0e9;
  int      high_clocks = 0;
  int      rise_half = 0;
  int      fs_rises = 0;

  // shortest delay from a rising clk edge to a clk_fs edge, in ps
  function automatic int delay_ps();
    return delay_min > 1.0e6 ? -1 : $rtoi(delay_min * 1000.0 + 0.5);
  endfunction

  function automatic bit reset_since(realtime start);
    return !rst_n || reset_time > start;
  endfunction

  always @(clk_fs) begin : phase_length
    realtime length;
    int clocks;

    if (unknown(clk_fs)) begin
      if (model_known) unknown_flag = 1;
      event_tracking = 0;
      high_clocks = 0;
      rise_half = 0;
    end else begin
      if ($realtime - clk_time < delay_min) delay_min = $realtime - clk_time;
      if (event_tracking) begin
        length = $realtime - last_edge;
        clocks = $rtoi(length / PERIOD + 0.5);
        if (clocks < 1 || length - clocks * PERIOD > 1.0 || clocks * PERIOD - length > 1.0)
          fail($sformatf("clk_fs phase of %0.3f ns is not a whole number of clocks", length));
        else if (!clk_fs) begin
          if (rise_half != 0 && clocks != rise_half)
            fail($sformatf("high phase of %0d clocks, range %0d asks for %0d", clocks, rise_half == 2, rise_half));
          else if (clocks > 2)
            fail($sformatf("high phase of %0d clocks", clocks));
          high_clocks = clocks;
        end else if (high_clocks != 0) begin
          if (clocks < high_clocks)
            fail($sformatf("low phase of %0d clocks after a high phase of %0d", clocks, high_clocks));
          else if (clocks != high_clocks && !reset_since(last_edge - 4 * PERIOD))
            fail($sformatf("low phase of %0d clocks after a high phase of %0d, no reset", clocks, high_clocks));
        end
      end
      if (clk_fs) begin
        fs_rises++;
        rise_half = range_time < $realtime - 4 * PERIOD ? (range ? 2 : 1) : 0;
      end
      last_edge = $realtime;
      event_tracking = model_known;
    end
  end

  // power-up holds, sampled SETTLE after every rising clock edge
  // Range is 0 throughout, so once running clk_fs toggles on every edge. The
  // shorter hold is printed and not judged. The waits are counted from time
  // 0 rather than taken on clk: one more process waiting on clk edges
  // reordered the main stimulus in the runs with SDF and cut 112 clocks from
  // it.
  initial begin : powerup_holds
    int  held;
    int  unknown_samples[2] = '{0, 0};
    int  rises[2] = '{0, 0};
    int  irregular[2] = '{0, 0};
    int  first_rise[2] = '{0, 0};
    logic previous[2] = '{1'bx, 1'bx};

    // rst_n low from power-up: the change from x is the edge that clears run_request
    powerup_rst_n = 2'bxx;
    #1 powerup_rst_n = 2'b00;

    for (int edges = 1; edges <= POWERUP_CLOCKS; edges++) begin
      #((edges - 0.5) * PERIOD + SETTLE - $realtime);
      for (int index = 0; index < 2; index++) begin
        held = MIN_HOLD - 1 + index;
        if (edges >= held + 2 && unknown(powerup_fs[index])) unknown_samples[index]++;
        if (powerup_fs[index] === 1'b1 && previous[index] === 1'b0) begin
          rises[index]++;
          if (first_rise[index] == 0) first_rise[index] = edges;
        end else if (first_rise[index] != 0 && edges > first_rise[index] && powerup_fs[index] === previous[index]) begin
          irregular[index]++;
        end
        previous[index] = powerup_fs[index];
      end
      #(0.3 * PERIOD - SETTLE);
      if (edges == MIN_HOLD - 1) powerup_rst_n[0] = 1'b1;
      if (edges == MIN_HOLD) powerup_rst_n[1] = 1'b1;
    end

    for (int index = 0; index < 2; index++)
      $display("POWERUP held=%0d unknown=%0d rises=%0d irregular=%0d first_rise=%0d",
               MIN_HOLD - 1 + index, unknown_samples[index], rises[index], irregular[index], first_rise[index]);
    if (unknown_samples[1] != 0)
      fail($sformatf("clk_fs unknown on %0d clocks after a power-up hold of %0d", unknown_samples[1], MIN_HOLD));
    if (first_rise[1] == 0 || first_rise[1] > MIN_HOLD + 4)
      fail($sformatf("clk_fs did not start within four clocks of a power-up hold of %0d", MIN_HOLD));
    if (irregular[1] != 0 || rises[1] < (POWERUP_CLOCKS - MIN_HOLD - 4) / 2)
      fail($sformatf("clk_fs irregular after a power-up hold of %0d: %0d rises, %0d missed toggles",
                     MIN_HOLD, rises[1], irregular[1]));
  end

  // clocked checks, SETTLE after every rising clock edge
  // Outside the near-edge section the stimulus never moves an input within
  // 2 % of a period from a clock edge, so the inputs seen here are those that
  // the edge saw. In that section the model is not compared.
  bit prev_rst_n = 0;
  bit low_last = 1;
  bit low_before = 1;
  int release_edges = 0;
  int low_edges = 0;
  int range_edges = 0;
  bit tracking = 0;
  bit partial = 0;
  bit level = 0;
  int phase = 0;
  int high = 0;
  int expected_half = 0;
  bit reset_in_period = 0;
  bit restarted = 1;

  always @(posedge clk) begin : clocked
    bit low_in_cycle;
    bit range_in_cycle;

    #(SETTLE);
    low_in_cycle = reset_flag || !prev_rst_n || !rst_n;
    range_in_cycle = range_flag;
    reset_flag = 0;
    range_flag = 0;
    prev_rst_n = rst_n;

    low_before = low_last;
    low_last = low_in_cycle;
    release_edges = low_in_cycle ? 0 : release_edges + 1;
    low_edges = low_in_cycle ? low_edges + 1 : 0;
    range_edges = range_in_cycle ? 0 : range_edges + 1;
    if (low_in_cycle) begin
      reset_in_period = 1;
      restarted = 0;
    end

    if (model_known) begin
      if (unknown(clk_fs) || unknown_flag) begin
        unknowns++;
        if (unknowns <= REPORTED && unknown(clk_fs))
          $display("UNKNOWN %0t clk_fs = %b", $time, clk_fs);
        else if (unknowns <= REPORTED)
          $display("UNKNOWN %0t clk_fs unknown between samples", $time);
        unknown_flag = 0;
        tracking = 0;
      end else if (near_edges) begin
        tracking = 0;
      end else begin
        compared++;
        if (clk_fs !== model_fs)
          fail($sformatf("clk_fs = %b, the model has %b", clk_fs, model_fs));
        check_phase();
      end
    end
  end

  task automatic check_phase();
    if (!tracking) begin
      tracking = 1;
      partial = 1;
      level = clk_fs;
      phase = 0;
      high = 0;
      return;
    end
    phase++;

    if (clk_fs == level) begin
      if (level && phase == 3)
        fail("high phase longer than two clocks");
      if (!level && phase == 3 && !reset_in_period)
        fail("low phase longer than two clocks without a reset");
      if (level && low_edges >= 3)
        fail("clk_fs still high on the third clock edge in reset");
      if (!restarted && release_edges == 4)
        fail("clk_fs did not restart within four clocks of the reset release");
      return;
    end

    // a fall ends the high phase
    if (!clk_fs) begin
      if (!partial) begin
        if (phase != 1 && phase != 2)
          fail($sformatf("high phase of %0d clocks", phase));
        else if (expected_half != 0 && phase != expected_half)
          fail($sformatf("high phase of %0d clocks, the range asks for %0d", phase, expected_half));
      end
      high = partial ? 0 : phase;
    end

    // a rise ends the low phase and starts a period
    else begin
      rises++;
      if (low_before)
        fail("clk_fs rose on a clock edge that saw reset");
      if (high != 0) begin
        if (phase < high)
          fail($sformatf("low phase of %0d clocks after a high phase of %0d", phase, high));
        else if (phase != high && !reset_in_period)
          fail($sformatf("low phase of %0d clocks after a high phase of %0d, no reset", phase, high));
        else if (!reset_in_period && expected_half != 0 && phase == expected_half) begin
          if (expected_half == 1) periods_a++;
          else periods_b++;
        end
      end
      expected_half = range_edges >= 2 ? (range ? 2 : 1) : 0;
      reset_in_period = 0;
      restarted = 1;
    end

    level = clk_fs;
    phase = 0;
    partial = 0;
  endtask

  // stimulus helpers
  // Inputs move at a fraction of a period after a clock edge, 0.02 to 0.98.
  task automatic clocks(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic idle(int count);
    clocks(count);
    #(0.5 * PERIOD);
  endtask

  task automatic at_offset(int edges, real fraction);
    @(posedge model_fs);
    clocks(edges);
    #(fraction * PERIOD);
  endtask

  task automatic set_range(logic value);
    if (range !== value) range_changes++;
    range = value;
  endtask

  task automatic pulse_reset(real length);
    rst_n = 1'b0;
    resets++;
    #(length * PERIOD);
    rst_n = 1'b1;
  endtask

  // waits until offset ns from the clock edge edges + 1 clocks after the next
  // rise of clk_fs (a negative offset is before that edge)
  task automatic near_edge(int edges, real offset);
    @(posedge clk_fs);
    #(clk_time + (edges + 1) * PERIOD + offset - $realtime);
  endtask

  // -3.0 to 3.0 ns in 25 ps steps, without 0
  function automatic real near_offset(int step);
    return -3.0 + 0.025 * (step < NEAR_STEPS / 2 ? step : step + 1);
  endfunction

  task automatic check_restart(string what);
    int first = fs_rises;
    clocks(6);
    if (fs_rises == first) fail($sformatf("clk_fs did not restart within six clocks of %s", what));
  endtask

  // exactly 40 / divide rises in 40 clocks
  task automatic check_ratio(int divide);
    int first;
    clocks(8);
    #(2 * SETTLE);
    first = rises;
    clocks(40);
    #(2 * SETTLE);
    if (rises - first != 40 / divide)
      fail($sformatf("%0d clk_fs periods in 40 clocks, range %0d asks for %0d",
                     rises - first, divide == 4, 40 / divide));
  endtask

  real fractions[3] = '{0.02, 0.5, 0.98};
  real reset_lengths[5] = '{0.4, 1.3, 2.2, 3.1, 6.0};
  real pulse_lengths[5] = '{0.4, 1.0, 1.6, 2.5, 3.3};
  int  seed = 20261224;
  int  action;
  real fraction;
  real length;
  real offset;

  initial begin
    // power-up reset, held four clocks
    rst_n = 1'b0;
    range = 1'b0;
    clocks(4);
    #(0.3 * PERIOD);
    rst_n = 1'b1;

    // both ratios
    check_ratio(2);
    clocks(1);
    #(0.6 * PERIOD);
    set_range(1'b1);
    check_ratio(4);
    clocks(1);
    #(0.4 * PERIOD);
    set_range(1'b0);
    check_ratio(2);

    // range changes at every offset within a period
    for (int from = 0; from < 2; from++)
      for (int edges = 0; edges < 4; edges++)
        foreach (fractions[f]) begin
          set_range(from[0]);
          clocks(12);
          at_offset(edges, fractions[f]);
          set_range(!from[0]);
          idle(12);
        end

    // range pulses, some shorter than a clock
    for (int base = 0; base < 2; base++)
      for (int edges = 0; edges < 4; edges++)
        foreach (pulse_lengths[p]) begin
          set_range(base[0]);
          clocks(12);
          at_offset(edges, 0.3);
          set_range(!base[0]);
          #(pulse_lengths[p] * PERIOD);
          set_range(base[0]);
          idle(12);
        end

    // resets at every offset within a period, half of them with a range change inside
    for (int mode = 0; mode < 2; mode++)
      for (int edges = 0; edges < 4; edges++)
        foreach (fractions[f])
          foreach (reset_lengths[r]) begin
            set_range(mode[0]);
            clocks(12);
            at_offset(edges, fractions[f]);
            if (r % 2) begin
              rst_n = 1'b0;
              resets++;
              #(reset_lengths[r] * PERIOD / 2);
              set_range(!mode[0]);
              #(reset_lengths[r] * PERIOD / 2);
              rst_n = 1'b1;
            end else begin
              pulse_reset(reset_lengths[r]);
            end
            idle(12);
          end

    // random range changes and resets
    set_range(1'b0);
    idle(12);
    repeat (4000) begin
      action = $unsigned($random(seed)) % 48;
      fraction = 0.02 + 0.96 * ($unsigned($random(seed)) % 1000) / 1000.0;
      @(posedge clk);
      #(fraction * PERIOD);
      if (action < 6) begin
        set_range(!range);
      end else if (action == 6) begin
        length = 0.3 + ($unsigned($random(seed)) % 60) / 10.0;
        if (fraction + length - $floor(fraction + length) < 0.02) length = length + 0.05;
        if (fraction + length - $floor(fraction + length) > 0.98) length = length - 0.05;
        pulse_reset(length);
      end
    end

    // inputs within 3 ns of a clock edge
    // With cell delays these changes land inside the flops' setup and hold
    // windows (the clear of a dfrtp takes 1.3 ns at ss_n40C_1v60), and the netlist may see one of them an edge later than the
    // model does, so only the checks on clk_fs edges run here. Each reset
    // falls and rises near an edge, 1 to 3 clocks apart or as a pulse across
    // one edge, and every other one also changes range at the release.
    near_edges = 1;
    for (int mode = 0; mode < 2; mode++)
      for (int edges = 0; edges < 4; edges++)
        for (int step = 0; step < NEAR_STEPS; step++)
          for (int held = 0; held < 4; held++) begin
            offset = near_offset(step);
            set_range(mode[0]);
            idle(6);
            if (held == 0) begin
              near_edge(edges, offset < 0 ? offset : -offset);
              rst_n = 1'b0;
              #(offset < 0 ? -2 * offset : 2 * offset);
            end else begin
              near_edge(edges, offset);
              rst_n = 1'b0;
              #(held * PERIOD);
            end
            rst_n = 1'b1;
            if (step % 2) set_range(!mode[0]);
            resets++;
            near_trials++;
            check_restart("a release near a clock edge");
          end

    for (int from = 0; from < 2; from++)
      for (int edges = 0; edges < 4; edges++)
        for (int step = 0; step < NEAR_STEPS; step++) begin
          set_range(from[0]);
          idle(6);
          near_edge(edges, near_offset(step));
          set_range(!from[0]);
          near_trials++;
          idle(6);
        end

    // a clean reset brings the model back in step, and the comparisons
    // resume while it is held
    set_range(1'b0);
    idle(4);
    rst_n = 1'b0;
    resets++;
    clocks(5);
    near_edges = 0;
    #(0.5 * PERIOD);
    rst_n = 1'b1;
    idle(12);

    // both ratios again after all that
    idle(12);
    set_range(1'b1);
    check_ratio(4);
    set_range(1'b0);
    check_ratio(2);

    // coverage
    if (compared < 9000) fail($sformatf("only %0d clocks compared", compared));
    if (periods_a < 1500) fail($sformatf("only %0d range A periods checked", periods_a));
    if (periods_b < 800) fail($sformatf("only %0d range B periods checked", periods_b));
    if (resets < 150) fail($sformatf("only %0d resets", resets));
    if (near_trials < 10 * NEAR_STEPS * 4) fail($sformatf("only %0d trials near clock edges", near_trials));

    $display("SUMMARY failures=%0d unknowns=%0d compared=%0d periods_a=%0d periods_b=%0d resets=%0d range_changes=%0d near_trials=%0d near_failures=%0d delay_ps=%0d",
             failures, unknowns, compared, periods_a, periods_b, resets, range_changes, near_trials, near_failures, delay_ps());
    $finish;
  end

  // watchdog
  initial begin
    #(400000 * PERIOD);
    fail("watchdog: the stimulus did not finish");
    $display("SUMMARY failures=%0d unknowns=%0d compared=%0d periods_a=%0d periods_b=%0d resets=%0d range_changes=%0d near_trials=%0d near_failures=%0d delay_ps=%0d",
             failures, unknowns, compared, periods_a, periods_b, resets, range_changes, near_trials, near_failures, delay_ps());
    $finish;
  end

endmodule
