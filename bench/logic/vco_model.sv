// Behavioural VCO for the band search benches, frequency from the model's tables
`timescale 1ns / 1fs

module vco_model #(
  parameter int M = 18,
  parameter real SETTLE_NS = 150.0,
  parameter real FREE_V = 1.30
) (
  input  logic [2:0] band,
  input  logic       hold,
  input  logic       enable,
  output logic       fb
);

  localparam int CORNERS = 3;
  localparam int POINTS = 27;
  localparam real VTUNE_FIRST = 0.2;
  localparam real VTUNE_STEP = 0.05;

  real f_mhz [0:CORNERS-1][0:7][0:POINTS-1];
  int corner = 0;
  int bad_points = 0;

  // tables, corner 0 tt, 1 ss_cold, 2 ff_hot
  `define VCO_POINT(b, i, v, f) \
    f_mhz[table_corner][b][i] = f; \
    if ((v) - VTUNE_FIRST - (i) * VTUNE_STEP > 1e-6 \
        || (i) * VTUNE_STEP + VTUNE_FIRST - (v) > 1e-6) \
      bad_points = bad_points + 1;

  initial begin
    int table_corner;
    for (int c = 0; c < CORNERS; c++)
      for (int b = 0; b < 8; b++)
        for (int i = 0; i < POINTS; i++)
          f_mhz[c][b][i] = -1.0;
    table_corner = 0;
    `include "vco_tt.svh"
    table_corner = 1;
    `include "vco_ss_cold.svh"
    table_corner = 2;
    `include "vco_ff_hot.svh"
    for (int c = 0; c < CORNERS; c++)
      for (int b = 0; b < 8; b++)
        for (int i = 0; i < POINTS; i++)
          if (f_mhz[c][b][i] <= 0.0) bad_points = bad_points + 1;
    if (bad_points != 0)
      $fatal(1, "vco_model: %0d table points missing or off the grid", bad_points);
  end

  `undef VCO_POINT

  // piecewise linear in vtune, extended past either end
  function automatic real frequency(input int c, input int b, input real vtune);
    real position;
    int index;
    position = (vtune - VTUNE_FIRST) / VTUNE_STEP;
    index = $floor(position);
    if (index < 0) index = 0;
    if (index > POINTS - 2) index = POINTS - 2;
    return f_mhz[c][b][index] + (position - index) * (f_mhz[c][b][index + 1] - f_mhz[c][b][index]);
  endfunction

  // vtune that brings band b to f, by bisection on the rising curve
  function automatic real vtune_for(input int c, input int b, input real f);
    real low, high, middle;
    low = -1.0;
    high = 3.0;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (frequency(c, b, middle) < f) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // a band step reaches the tank only after SETTLE_NS
  logic [2:0] tank_band;
  initial tank_band = band;
  always @(band) tank_band <= #(SETTLE_NS) band;

  // The synthesizer holds vtune at 0.85 V only while hold is high. Elsewhere its loop leaves it
  // at FREE_V, so a count taken without hold reads the wrong frequency.
  real vtune;
  always @* vtune = hold ? 0.85 : FREE_V;

  real half_ns;
  initial begin
    fb = 1'b0;
    forever begin
      if (!enable) begin
        fb = 1'b0;
        wait (enable);
      end
      if ($isunknown(tank_band)) begin
        #1;
      end else begin
        half_ns = 0.5e3 * M / frequency(corner, tank_band, vtune);
        #(half_ns) fb = ~fb;
      end
    end
  end

endmodule
