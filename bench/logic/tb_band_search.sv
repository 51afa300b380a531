// Self-checking band search bench: every channel at each corner's table, then the error cases
`timescale 1ns / 1fs

module tb_band_search;

  localparam int M = 18;
  localparam int WINDOW = 255;
  localparam real CLK_MHZ = 32.0;
  localparam real LIMIT_US = 100.0;
  localparam real REACH_LOW_V = 0.25;
  localparam real REACH_HIGH_V = 1.45;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        fb;
  logic        fb_enable = 1'b0;
  logic [11:0] target = '0;
  logic [7:0]  window = WINDOW;
  logic [2:0]  band, bias;
  logic        hold, done, error;

  always #(500.0 / CLK_MHZ) clk = ~clk;

  vco_band_search dut (.*);

  vco_model #(.M(M)) vco (.band(band), .hold(hold), .enable(fb_enable), .fb(fb));

  string corner_name [0:2] = '{"tt", "ss_cold", "ff_hot"};
  int failures = 0;
  int channels [0:2] = '{0, 0, 0};
  real least_margin [0:2] = '{9.0, 9.0, 9.0};
  real longest_us = 0.0;

  function automatic logic [11:0] target_for(input real f_mhz);
    return $rtoi(f_mhz * WINDOW / (M * CLK_MHZ) + 0.5);
  endfunction

  function automatic logic [2:0] code_for(input logic [2:0] b);
    return b >= 5 ? 3'd4 : 3'd3;
  endfunction

  // one search: a start pulse, then done or error, or LIMIT_US
  real took_us;
  logic ended;

  task automatic search(input logic [11:0] wanted);
    real began;
    target = wanted;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    began = $realtime;
    ended = 1'b0;
    fork
      begin
        wait (done || error);
        ended = 1'b1;
      end
      #(LIMIT_US * 1e3);
    join_any
    disable fork;
    took_us = ($realtime - began) / 1e3;
    repeat (2) @(negedge clk);
  endtask

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s", what);
  endtask

  task automatic expect_error(input string what);
    if (!ended)
      fail($sformatf("%s: neither done nor error within %0.0f us", what, LIMIT_US));
    else if (error !== 1'b1 || done !== 1'b0)
      fail($sformatf("%s: done %b error %b, wanted an error", what, done, error));
    else
      $display("%s: error after %.2f us", what, took_us);
  endtask

  // channel checks
  task automatic channel(input int c, input int f_mhz);
    real vtune, margin;
    string label;
    label = $sformatf("%s %0d MHz", corner_name[c], f_mhz);
    search(target_for(f_mhz));
    channels[c]++;
    if (!ended) begin
      fail($sformatf("%s: neither done nor error within %0.0f us", label, LIMIT_US));
      return;
    end
    if (error !== 1'b0 || done !== 1'b1) begin
      fail($sformatf("%s: error %b done %b", label, error, done));
      return;
    end
    if (took_us > longest_us) longest_us = took_us;
    vtune = vco.vtune_for(c, band, f_mhz);
    margin = vtune - REACH_LOW_V;
    if (REACH_HIGH_V - vtune < margin) margin = REACH_HIGH_V - vtune;
    if (margin < least_margin[c]) least_margin[c] = margin;
    $display("%s: band %0d, bias %0d, vtune %.3f V, %.2f us", label, band, bias, vtune, took_us);
    if (margin < 0.0) fail($sformatf("%s: band %0d needs vtune %.3f V", label, band, vtune));
    if (bias !== code_for(band))
      fail($sformatf("%s: band %0d with bias %0d, the table gives %0d", label, band, bias,
                     code_for(band)));
  endtask

  // fb stops a given time after the start pulse
  task automatic stop_fb(input int c, input real after_us);
    fb_enable = 1'b1;
    fork
      search(target_for(2440.0));
      begin
        #(after_us * 1e3);
        fb_enable = 1'b0;
      end
    join
    expect_error($sformatf("%s fb stopped %.1f us into the search", corner_name[c], after_us));
    fb_enable = 1'b1;
    repeat (8) @(negedge clk);
  endtask

  initial begin
    // fb absent from reset
    #3 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    repeat (4) @(negedge clk);
    search(target_for(2440.0));
    expect_error("fb absent from reset");
    fb_enable = 1'b1;
    repeat (8) @(negedge clk);

    for (int c = 0; c < 3; c++) begin
      vco.corner = c;
      for (int f = 2402; f <= 2480; f += 2) channel(c, f);

      search(target_for(1.05 * vco.frequency(c, 0, REACH_HIGH_V)));
      expect_error($sformatf("%s target 5%% above band 0", corner_name[c]));
      search(target_for(0.95 * vco.frequency(c, 7, REACH_LOW_V)));
      expect_error($sformatf("%s target 5%% below band 7", corner_name[c]));

      stop_fb(c, 3.0);
      stop_fb(c, 13.0);
      stop_fb(c, 17.0);
    end

    for (int c = 0; c < 3; c++) begin
      $display("band_search_channels_%s = %0d", corner_name[c], channels[c]);
      $display("band_search_margin_%s_v = %.3f", corner_name[c], least_margin[c]);
    end
    $display("band_search_time_us = %.2f", longest_us);
    $display("band_search_failures = %0d", failures);
    $finish;
  end

endmodule
