// Band search closed on the macro: the logic under ngspice's d_cosim, with the bench's clock,
// reset, start and bench divider. TARGET and WINDOW come from the command line (-D).
`timescale 1ps / 1ps

module band_search_top (
  input  logic       div,
  output logic [9:0] pins
);

  localparam int DIVIDE = 9;
  localparam int HALF_PERIOD_PS = 15625;
  localparam int RELEASE_PS = 10000;
  localparam int START_PS = 80000;
  localparam int FINISH_CYCLES = 2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        fb = 1'b0;
  logic [11:0] target = `TARGET;
  logic [7:0]  window = `WINDOW;
  logic [2:0]  band, bias;
  logic        hold, done, error;
  logic        finish = 1'b0;

  always #HALF_PERIOD_PS clk = ~clk;

  vco_band_search dut (.*);

  // bench divider after the CML divide-by-2, so that fb is f_vco / 18
  int div_count = 0;

  always @(posedge div) begin
    div_count <= div_count == DIVIDE - 1 ? 0 : div_count + 1;
    fb <= div_count < DIVIDE / 2;
  end

  // reset, then one start pulse once both synchronisers have released and the tank has started
  initial begin
    #RELEASE_PS rst_n = 1'b1;
    #(START_PS - RELEASE_PS);
    @(negedge clk) start = 1'b1;
    $display("band_search start: at %0.3f us", $realtime / 1e6);
    @(negedge clk) start = 1'b0;
  end

  // each count as it is judged, and the end of the search
  always @(posedge clk)
    if (dut.state == dut.JUDGING)
      $display("band_search count: band %0d, count %0d, target %0d, at %0.3f us", band, dut.count,
               target, $realtime / 1e6);

  initial begin
    wait (done || error);
    $display("band_search end: done %0d, error %0d, band %0d, bias %0d, at %0.3f us", done, error,
             band, bias, $realtime / 1e6);
    repeat (FINISH_CYCLES) @(posedge clk);
    finish = 1'b1;
  end

  assign pins = {finish, error, done, hold, bias, band};

endmodule
