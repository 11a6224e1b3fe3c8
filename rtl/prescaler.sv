// Sample clock prescaler for the Belowband clock generator.
// The 100 kHz master clock is divided by 2 (range = 0) or by 4 (range = 1),
// and clk_fs comes straight from a flip-flop as a 50 % square wave. The range
// input is synchronised and takes effect only at the end of a period. An
// asserted reset lets a high phase that has started finish and then holds
// clk_fs low, and once run has been low for two clocks the divider is loaded
// to a known state. Every signal that reaches the divider changes only on
// rising clk edges.
module prescaler (
  input  logic clk,
  input  logic rst_n,
  input  logic range,
  output logic clk_fs
);

  // reset synchroniser
  // rst_n clears the first stage at once, so a pulse between two clock edges
  // is never missed. The second stage has no clear: run must change only on
  // clk edges, because it feeds flops without reset, and a clear racing the
  // edge could reach some of them and not others.
  logic run_request;
  logic run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) run_request <= 1'b0;
    else        run_request <= 1'b1;

  always_ff @(posedge clk)
    run <= run_request;

  // range synchroniser, no reset for the same reason
  logic [1:0] range_sync;

  always_ff @(posedge clk)
    range_sync <= {range_sync[0], range};

  // stop detector
  // A half period is at most two clocks, so after two clocks with run low
  // clk_fs has already stopped low and the load below cuts no phase short.
  // The load stops as soon as run is high. It leaves count at 1, so the first
  // period starts on the clock after run rises in either range.
  logic [1:0] stop;
  logic       load;

  always_ff @(posedge clk)
    stop <= run ? 2'b00 : {stop[0], 1'b1};

  assign load = stop[1] && !run;

  // divider
  // These flops take no asynchronous reset, because clearing clk_fs mid-phase
  // would hand the clock generator a short phase. A low phase that is due to
  // end while run is low keeps count at 1, so it ends on the first clock on
  // which run is high.
  logic range_active;
  logic count;
  logic half_end;

  assign half_end = !range_active || count;

  always_ff @(posedge clk)
    if (load) begin
      clk_fs       <= 1'b0;
      count        <= 1'b1;
      range_active <= range_sync[1];
    end else if (half_end) begin
      clk_fs <= run && !clk_fs;
      count  <= !run && !clk_fs;
      if (!clk_fs) range_active <= range_sync[1];
    end else begin
      count <= 1'b1;
    end

endmodule
