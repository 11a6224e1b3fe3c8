// Sample clock prescaler for the Belowband clock generator.
// The 100 kHz master clock is divided by 2 (range = 0) or by 4 (range = 1),
// and clk_fs is taken straight from a flip-flop, so it is a clean 50 % square
// wave. The range input is synchronised and only takes effect when clk_fs
// rises, so every phase seen by the clock generator is a whole half period.
module prescaler (
  input  logic clk,
  input  logic rst_n,
  input  logic range,
  output logic clk_fs
);

  // reset synchroniser, asynchronous assert
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // range synchroniser
  // It is cleared by the raw reset so that it samples range while the reset
  // synchroniser is still counting, and the first period already uses it.
  logic [1:0] range_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) range_sync <= 2'b00;
    else        range_sync <= {range_sync[0], range};

  // divider
  logic range_active;
  logic count;
  logic half_end;

  assign half_end = range_active ? count : 1'b1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      clk_fs       <= 1'b0;
      count        <= 1'b0;
      range_active <= 1'b0;
    end else if (half_end) begin
      clk_fs <= ~clk_fs;
      count  <= 1'b0;
      if (!clk_fs) range_active <= range_sync[1];
    end else begin
      count <= 1'b1;
    end

endmodule
