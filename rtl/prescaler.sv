// Sample clock prescaler for the Belowband clock generator.
// The 100 kHz master clock is divided by 2 (range = 0) or by 4 (range = 1),
// and clk_fs comes straight from a flip-flop as a 50 % square wave. The range
// input is synchronised and takes effect only at the end of a period. An
// asserted reset stops clk_fs low at the next half-period boundary, and once
// run has been low for two clocks the divider is loaded to a known state.
module prescaler (
  input  logic clk,
  input  logic rst_n,
  input  logic range,
  output logic clk_fs
);

  // reset synchroniser, asynchronous assert
  logic [1:0] reset_sync;
  logic       run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run = reset_sync[1];

  // range synchroniser
  logic [1:0] range_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) range_sync <= 2'b00;
    else        range_sync <= {range_sync[0], range};

  // stop detector
  // A half period is at most two clocks, so after two clocks with run low
  // clk_fs has already stopped low and the load below cuts no phase short.
  // The load stops as soon as run is high, so the first period starts on the
  // clock after run rises.
  logic [1:0] stop;
  logic       load;

  always_ff @(posedge clk)
    stop <= run ? 2'b00 : {stop[0], 1'b1};

  assign load = stop[1] && !run;

  // divider
  // These flops take no asynchronous reset, because clearing clk_fs mid-phase
  // would hand the clock generator a short phase.
  logic range_active;
  logic count;
  logic half_end;

  assign half_end = !range_active || count;

  always_ff @(posedge clk)
    if (load) begin
      clk_fs       <= 1'b0;
      count        <= 1'b0;
      range_active <= range_sync[1];
    end else if (half_end) begin
      clk_fs <= run && !clk_fs;
      count  <= 1'b0;
      if (!clk_fs) range_active <= range_sync[1];
    end else begin
      count <= 1'b1;
    end

endmodule
