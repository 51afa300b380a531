// Reset test: no unknown output from the first reset on, through normal and failing searches
`timescale 1ns / 1fs

module tb_reset;

  localparam real CLK_MHZ = 32.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        fb;
  logic        fb_enable = 1'b0;
  logic [11:0] target = 12'd1080;
  logic [7:0]  window = 8'd255;
  logic [2:0]  band, bias;
  logic        hold, done, error;

  always #(500.0 / CLK_MHZ) clk = ~clk;

  vco_band_search dut (.*);

  vco_model vco (.band(band), .hold(hold), .enable(fb_enable), .fb(fb));

  int unknowns = 0;
  int searches = 0;
  bit watching = 1'b0;

  // Every output change and every clock edge. The reduction stands in for $isunknown, which
  // Icarus gets wrong on a concatenation.
  always @(band, bias, hold, done, error, posedge clk, negedge clk)
    if (watching && (^{band, bias, hold, done, error}) === 1'bx) begin
      unknowns++;
      if (unknowns <= 10)
        $display("unknown at %.3f ns: band %b bias %b hold %b done %b error %b", $realtime, band,
                 bias, hold, done, error);
    end

  task automatic search(input logic [11:0] wanted, input real limit_us);
    target = wanted;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    searches++;
    fork
      wait (done || error);
      #(limit_us * 1e3);
    join_any
    disable fork;
    repeat (3) @(negedge clk);
  endtask

  initial begin
    // asserted away from any clock edge, released on one
    #7 rst_n = 1'b0;
    #1 watching = 1'b1;
    #200;
    @(posedge clk) rst_n = 1'b1;

    // fb absent from reset, then a start while still unconfigured
    search(12'd1080, 60.0);
    fb_enable = 1'b1;

    // normal searches at each corner's table, one with the start held high
    for (int c = 0; c < 3; c++) begin
      vco.corner = c;
      search(12'd1063, 60.0);
      search(12'd1098, 60.0);
    end
    target = 12'd1080;
    @(negedge clk) start = 1'b1;
    repeat (40) @(negedge clk);
    start = 1'b0;
    wait (done || error);
    repeat (3) @(negedge clk);

    // out of range targets, a target of zero and the full count
    search(12'd0, 60.0);
    search(12'hfff, 60.0);
    search(12'd1300, 60.0);
    search(12'd850, 60.0);

    // fb stopping mid-window, then back
    fork
      search(12'd1080, 60.0);
      #3000 fb_enable = 1'b0;
    join
    fb_enable = 1'b1;

    // reset in the middle of a search, fb running and fb stopped
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    #5003 rst_n = 1'b0;
    #311 rst_n = 1'b1;
    search(12'd1080, 60.0);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    #4000 fb_enable = 1'b0;
    #1007 rst_n = 1'b0;
    #500 rst_n = 1'b1;
    fb_enable = 1'b1;
    search(12'd1080, 60.0);
    search(12'd1080, 60.0);

    $display("band_search_reset_searches = %0d", searches);
    $display("band_search_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
