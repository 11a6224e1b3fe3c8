// Reference model of the prescaler for the logic testbench, written from the
// datasheet's rules rather than from the RTL's structure. Inputs count only
// as sampled on rising clk edges, with a fall of rst_n between two edges
// caught by its own event. The model counts clocks since the last clk_fs
// edge: a high phase ends after exactly one half period, and a low phase ends
// at the first clock after a whole half period on which run is seen, which
// also starts the next period with the range seen then. known rises on the
// fourth rising clock edge in reset, and clk_fs is not defined before it.
module prescaler_ref (
  input  logic clk,
  input  logic rst_n,
  input  logic range,
  output logic clk_fs,
  output logic known
);

  // inputs as the divider sees them
  // A clock interval counts as running if rst_n was high at its first edge
  // and did not fall before its last one. The divider sees that on the edge
  // after the interval, and it sees range two edges after it was sampled.
  // Before the first sample nothing is known, which counts as running.
  bit   fell = 1;
  bit   run_next = 1;
  bit   run_seen = 1;
  logic range_next;
  logic range_later;
  logic range_seen;

  always @(negedge rst_n) fell = 1;

  // divider by phase length
  int half = 1;
  int elapsed = 0;
  int stopped = 0;

  initial begin
    known  = 1'b0;
    clk_fs = 1'bx;
  end

  always @(posedge clk) begin
    run_seen    = run_next;
    run_next    = !fell;
    fell        = !rst_n;
    range_seen  = range_later;
    range_later = range_next;
    range_next  = range;

    if (known) begin
      elapsed = elapsed + 1;
      if (clk_fs && elapsed == half) begin
        clk_fs  = 1'b0;
        elapsed = 0;
      end else if (!clk_fs && elapsed >= half && run_seen) begin
        half    = range_seen ? 2 : 1;
        clk_fs  = 1'b1;
        elapsed = 0;
      end
    end

    // three edges with run not seen: the high phase has ended, and clk_fs is
    // known from here
    stopped = run_seen ? 0 : stopped + 1;
    if (!known && stopped >= 3) begin
      known   = 1'b1;
      clk_fs  = 1'b0;
      half    = 1;
      elapsed = 1;
    end
  end

endmodule
