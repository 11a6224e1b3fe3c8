// Sample clock prescaler for the Belowband clock generator.
// The 100 kHz master clock is divided by 2 (range = 0) or by 4 (range = 1),
// and clk_fs is taken straight from a flip-flop, so it is a clean 50 % square
// wave. The range input is synchronised and only takes effect when clk_fs
// rises. Reset stops clk_fs low at the end of a half period instead of
// clearing it, so every phase seen by the clock generator is a whole one.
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

  // divider
  // These flops have no asynchronous reset on purpose. An asserted reset only
  // holds clk_fs low from the next half-period boundary. In RTL simulation and
  // in the transistor runs, a state left unknown at power-up settles within two
  // clocks. A gate-level simulation keeps it unknown, which is still open.
  logic range_active;
  logic count;
  logic half_end;

  assign half_end = !range_active || count;

  always_ff @(posedge clk)
    if (half_end) begin
      clk_fs <= run && !clk_fs;
      count  <= 1'b0;
      if (!clk_fs) range_active <= range_sync[1];
    end else begin
      count <= 1'b1;
    end

endmodule
