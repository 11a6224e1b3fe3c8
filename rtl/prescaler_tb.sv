// Self-checking testbench of the prescaler against prescaler_ref, for the RTL and the gate-level netlist
`timescale 1ns / 1ps

module prescaler_tb;

  localparam real PERIOD = 10000.0;
  localparam real SETTLE = 100.0;
  localparam int  REPORTED = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic range;
  logic clk_fs;
  logic model_fs;
  logic model_known;

  prescaler dut (.clk(clk), .rst_n(rst_n), .range(range), .clk_fs(clk_fs));
  prescaler_ref model (.clk(clk), .rst_n(rst_n), .range(range), .clk_fs(model_fs), .known(model_known));

  always #(PERIOD / 2) clk = !clk;

  // results
  int failures = 0;
  int unknowns = 0;
  int compared = 0;
  int periods_a = 0;
  int periods_b = 0;
  int resets = 0;
  int range_changes = 0;
  int rises = 0;

  function automatic bit unknown(logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= REPORTED) $display("FAIL %0t %s", $time, message);
  endtask

  // input activity between samples
  // Reset pulses and range changes can fall wholly between two clock edges,
  // so they are caught by their own events and not by the samples.
  bit reset_flag = 0;
  bit range_flag = 0;

  always @(negedge rst_n) reset_flag = 1;
  always @(range) range_flag = 1;

  // phase durations on every clk_fs edge
  // Every phase must last a whole number of clock periods, at least one,
  // which also catches a glitch between two samples.
  bit      event_tracking = 0;
  bit      unknown_flag = 0;
  realtime last_edge = 0;

  always @(clk_fs) begin : phase_length
    realtime length;
    int clocks;

    if (unknown(clk_fs)) begin
      if (model_known) unknown_flag = 1;
      event_tracking = 0;
    end else begin
      if (event_tracking) begin
        length = $realtime - last_edge;
        clocks = $rtoi(length / PERIOD + 0.5);
        if (clocks < 1 || length - clocks * PERIOD > 1.0 || clocks * PERIOD - length > 1.0)
          fail($sformatf("clk_fs phase of %0.3f ns is not a whole number of clocks", length));
      end
      last_edge = $realtime;
      event_tracking = model_known;
    end
  end

  // clocked checks, SETTLE after every rising clock edge
  // The stimulus never moves an input within 2 % of a period from a clock
  // edge, so the inputs seen here are those that the edge saw.
  bit prev_rst_n = 0;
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
      if (level && low_edges >= 2)
        fail("clk_fs still high on the second clock edge in reset");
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
      if (release_edges < 2)
        fail("clk_fs rose before the reset release was synchronised");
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

    $display("SUMMARY failures=%0d unknowns=%0d compared=%0d periods_a=%0d periods_b=%0d resets=%0d range_changes=%0d",
             failures, unknowns, compared, periods_a, periods_b, resets, range_changes);
    $finish;
  end

  // watchdog
  initial begin
    #(200000 * PERIOD);
    fail("watchdog: the stimulus did not finish");
    $display("SUMMARY failures=%0d unknowns=%0d compared=%0d periods_a=%0d periods_b=%0d resets=%0d range_changes=%0d",
             failures, unknowns, compared, periods_a, periods_b, resets, range_changes);
    $finish;
  end

endmodule
