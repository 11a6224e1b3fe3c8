// Reference model of the prescaler for the logic testbench, written from the
// datasheet's rules rather than from the RTL's structure. It counts clocks
// since the last clk_fs edge: a high phase ends after exactly one half period,
// and a low phase ends at the first clock after a whole half period on which
// the synchronised run is high, which also starts the next period with the
// synchronised range. known rises with the load, on the third rising clock
// edge in reset, and clk_fs is not defined before it.
module prescaler_ref (
  input  logic clk,
  input  logic rst_n,
  input  logic range,
  output logic clk_fs,
  output logic known
);

  // synchronisers, asynchronous assert
  logic [1:0] run_sync;
  logic [1:0] range_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run_sync   <= 2'b00;
      range_sync <= 2'b00;
    end else begin
      run_sync   <= {run_sync[0], 1'b1};
      range_sync <= {range_sync[0], range};
    end

  // divider by phase length
  // run_sync and range_sync change by nonblocking assignment, so this block
  // sees their values from before the edge, as a flip-flop does.
  int half = 1;
  int elapsed = 0;
  int stopped = 0;

  initial begin
    known  = 1'b0;
    clk_fs = 1'bx;
  end

  always @(posedge clk) begin
    if (known) begin
      elapsed = elapsed + 1;
      if (clk_fs && elapsed == half) begin
        clk_fs  = 1'b0;
        elapsed = 0;
      end else if (!clk_fs && elapsed >= half && run_sync[1]) begin
        half    = range_sync[1] ? 2 : 1;
        clk_fs  = 1'b1;
        elapsed = 0;
      end
    end

    stopped = run_sync[1] ? 0 : stopped + 1;
    if (!known && stopped >= 3) begin
      known   = 1'b1;
      clk_fs  = 1'b0;
      half    = 1;
      elapsed = 1;
    end
  end

endmodule
