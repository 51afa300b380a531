// Band search for the VCO macro. While hold keeps vtune at 0.85 V, a successive approximation over
// the three band bits finds the two neighbouring bands whose fb counts bracket the target, and a
// threshold at 9/16 of the step above the lower band's count picks between them. fb is counted in
// its own domain, and the count is read in the clk domain only once the gate has closed and the
// counter has stopped. A count out of range, a band edge the target cannot reach, or a silent fb
// ends the search with error.

module vco_band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        fb,
  input  logic [11:0] target,
  input  logic [7:0]  window,
  output logic [2:0]  band,
  output logic [2:0]  bias,
  output logic        hold,
  output logic        done,
  output logic        error
);

  // 7 cycles of 32 MHz, 219 ns, from each band step to the gate
  localparam int SETTLE = 6;
  // longest wait in clk cycles for fb's own domain to answer the gate
  localparam int ANSWER = 32;
  localparam int STILL = 2;

  // Fractions of a band step, in sixteenths. The model's curves reach at least 0.88 of a step
  // above band 0's 0.85 V point and 0.53 below band 7's, so the edge limits sit under those and
  // a target beyond them ends in error rather than at band 0 or 7.
  localparam int SPLIT = 9;
  localparam int REACH_UP = 12;
  localparam int REACH_DOWN = 6;

  localparam logic [11:0] FULL = 12'hfff;

  // reset release, one synchroniser a domain
  logic [1:0] clk_reset_sync;
  logic [1:0] fb_reset_sync;
  logic       clk_rst_n;
  logic       fb_rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clk_reset_sync <= 2'b00;
    else        clk_reset_sync <= {clk_reset_sync[0], 1'b1};

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_reset_sync <= 2'b00;
    else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  assign clk_rst_n = clk_reset_sync[1];
  assign fb_rst_n = fb_reset_sync[1];

  // fb domain: gate in, saturating counter, running flag back
  logic        gate;
  logic [1:0]  gate_sync;
  logic        running;
  logic [11:0] fb_count;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      gate_sync <= 2'b00;
      running <= 1'b0;
      fb_count <= '0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      running <= gate_sync[1];
      if (gate_sync[1] && !running) fb_count <= 12'd1;
      else if (gate_sync[1] && fb_count != FULL) fb_count <= fb_count + 12'd1;
    end

  // clk domain: running flag in
  logic [1:0] running_sync;
  logic       answer;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) running_sync <= 2'b00;
    else            running_sync <= {running_sync[0], running};

  assign answer = running_sync[1];

  // search
  typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, CLOSING, READING, JUDGING, DECIDING}
    state_t;

  state_t      state;
  logic [7:0]  timer;
  logic        seen;
  logic [11:0] count;
  logic [2:0]  accepted;
  logic [2:0]  trial_bit;
  logic        has_upper;
  logic        top_probe;
  logic [11:0] upper_count;
  logic [11:0] previous_upper;
  logic [11:0] lower_count;

  // count limits, a quarter of the target either side
  logic [12:0] floor_count;
  logic [12:0] ceiling_count;
  logic        out_of_range;

  assign floor_count = {1'b0, target} - {3'b000, target[11:2]};
  assign ceiling_count = {1'b0, target} + {3'b000, target[11:2]};
  assign out_of_range = count == FULL || {1'b0, count} < floor_count
                        || {1'b0, count} > ceiling_count;

  // final decision, all in sixteenths of a band step
  logic [16:0] above_lower;
  logic [16:0] split_point;
  logic [16:0] above_top;
  logic [16:0] reach_up;
  logic [16:0] below_bottom;
  logic [16:0] reach_down;

  assign above_lower = {target - lower_count, 4'b0000};
  assign split_point = SPLIT * (upper_count - lower_count);
  assign above_top = {target - count, 4'b0000};
  assign reach_up = REACH_UP * (count - lower_count);
  assign below_bottom = {upper_count - target, 4'b0000};
  assign reach_down = REACH_DOWN * (previous_upper - upper_count);

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      state <= IDLE;
      timer <= '0;
      seen <= 1'b0;
      gate <= 1'b0;
      count <= '0;
      accepted <= '0;
      trial_bit <= '0;
      has_upper <= 1'b0;
      top_probe <= 1'b0;
      upper_count <= '0;
      previous_upper <= '0;
      lower_count <= '0;
      band <= '0;
      hold <= 1'b0;
      done <= 1'b0;
      error <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            accepted <= '0;
            trial_bit <= 3'b100;
            band <= 3'b100;
            has_upper <= 1'b0;
            top_probe <= 1'b0;
            hold <= 1'b1;
            done <= 1'b0;
            error <= 1'b0;
            timer <= SETTLE;
            state <= SETTLING;
          end

        SETTLING:
          if (timer == 0) begin
            gate <= 1'b1;
            seen <= 1'b0;
            timer <= window;
            state <= COUNTING;
          end else begin
            timer <= timer - 8'd1;
          end

        COUNTING: begin
          seen <= seen | answer;
          if (timer <= 1) begin
            gate <= 1'b0;
            timer <= ANSWER;
            state <= CLOSING;
          end else begin
            timer <= timer - 8'd1;
          end
        end

        // The count is still once fb's domain shows the gate closed, and it is read after a
        // further STILL cycles. No answer in time means fb has stopped.
        CLOSING: begin
          seen <= seen | answer;
          if (seen && !answer) begin
            timer <= STILL;
            state <= READING;
          end else if (timer == 0) begin
            hold <= 1'b0;
            error <= 1'b1;
            state <= IDLE;
          end else begin
            timer <= timer - 8'd1;
          end
        end

        READING:
          if (timer == 0) begin
            count <= fb_count;
            state <= JUDGING;
          end else begin
            timer <= timer - 8'd1;
          end

        JUDGING:
          if (out_of_range) begin
            hold <= 1'b0;
            error <= 1'b1;
            state <= IDLE;
          end else if (top_probe) begin
            if (count >= target) begin
              upper_count <= count;
              has_upper <= 1'b1;
            end
            state <= DECIDING;
          end else begin
            if (count >= target) begin
              accepted <= band;
              previous_upper <= upper_count;
              upper_count <= count;
              has_upper <= 1'b1;
            end else begin
              lower_count <= count;
            end
            trial_bit <= trial_bit >> 1;
            timer <= SETTLE;
            if (trial_bit != 3'b001) begin
              band <= (count >= target ? band : accepted) | (trial_bit >> 1);
              state <= SETTLING;
            end else if (count < target && !has_upper) begin
              // every trial was below the target, so band 0 itself is counted
              band <= 3'b000;
              top_probe <= 1'b1;
              state <= SETTLING;
            end else begin
              state <= DECIDING;
            end
          end

        // upper and lower are the neighbours at accepted and accepted + 1
        DECIDING: begin
          state <= IDLE;
          hold <= 1'b0;
          if (!has_upper) begin
            if (count > lower_count && above_top <= reach_up) begin
              band <= 3'b000;
              done <= 1'b1;
            end else begin
              error <= 1'b1;
            end
          end else if (accepted == 3'b111) begin
            if (previous_upper > upper_count && below_bottom <= reach_down) begin
              band <= 3'b111;
              done <= 1'b1;
            end else begin
              error <= 1'b1;
            end
          end else begin
            band <= above_lower <= split_point ? accepted + 3'd1 : accepted;
            done <= 1'b1;
          end
        end

        default:
          state <= IDLE;
      endcase
    end

  // bias code table, band 0 to 7
  always_comb
    case (band)
      3'd5, 3'd6, 3'd7: bias = 3'd4;
      default:          bias = 3'd3;
    endcase

endmodule
