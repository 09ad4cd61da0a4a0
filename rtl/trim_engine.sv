// Trim engine: binary search of the load code on a count of clk_xo, and fuse programming.
module trim_engine (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        trim_start,
  input  logic [22:0] target_count,
  input  logic        clk_xo,
  input  logic [5:0]  fuse_code,
  output logic [5:0]  code,
  output logic [5:0]  fuse_data,
  output logic        fuse_prog,
  output logic        trim_busy,
  output logic        trim_done,
  output logic        trim_range,
  output logic        trim_fail
);

  // TIMING IN CLK_REF CYCLES
  localparam int unsigned GateCycles = 1 << 20;      // 105 ms at 10 MHz, 0.24 ppm a count
  localparam int unsigned SettleCycles = 1 << 14;    // over five crystal time constants
  localparam int unsigned TimeoutCycles = 1 << 21;   // longest wait for the gate to return
  localparam int unsigned SetupCycles = 16;          // fuse_data ahead of and after fuse_prog
  // The pulse lasts 2^12 cycles (410 us), so that a fuse array which blows its six
  // bits one after another, to draw the programming current of one fuse at a time,
  // has up to 64 us for each bit.
  localparam int unsigned PulseCycles = 1 << 12;

  typedef enum logic [3:0] {
    Idle,
    Settle,
    Gate,
    Drain,
    Decide,
    Judge,
    Setup,
    Pulse,
    Hold,
    Finish
  } state_t;

  typedef enum logic [1:0] {
    Search,
    CountLow,
    CountHigh
  } phase_t;

  // RESET RELEASE, ONE SYNCHRONIZER A DOMAIN
  logic [1:0] ref_reset_sync;
  logic [1:0] xo_reset_sync;
  logic       ref_rst_n;
  logic       xo_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge clk_xo or negedge rst_n)
    if (!rst_n) xo_reset_sync <= 2'b00;
    else        xo_reset_sync <= {xo_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign xo_rst_n = xo_reset_sync[1];

  // CLK_XO COUNTER
  // The gate arrives through two flops. The count restarts on the first edge of an
  // open gate and stops on the edge that closes it.
  logic        gate_ref;
  logic        gate_xo_meta;
  logic        gate_xo;
  logic        gate_xo_last;
  logic [22:0] xo_count;

  always_ff @(posedge clk_xo or negedge xo_rst_n)
    if (!xo_rst_n) begin
      gate_xo_meta <= 1'b0;
      gate_xo <= 1'b0;
      gate_xo_last <= 1'b0;
      xo_count <= '0;
    end else begin
      gate_xo_meta <= gate_ref;
      gate_xo <= gate_xo_meta;
      gate_xo_last <= gate_xo;
      if (gate_xo) begin
        if (!gate_xo_last)   xo_count <= 23'd1;
        else if (~&xo_count) xo_count <= xo_count + 23'd1;
      end
    end

  // GATE RETURN AND START INPUT
  // The start synchronizer resets high, so that a trim_start held through rst_n
  // starts nothing until it has been low.
  logic       gate_back_meta;
  logic       gate_back;
  logic [1:0] start_sync;
  logic       start_last;
  logic       start_edge;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gate_back_meta <= 1'b0;
      gate_back <= 1'b0;
      start_sync <= 2'b11;
      start_last <= 1'b1;
    end else begin
      gate_back_meta <= gate_xo;
      gate_back <= gate_back_meta;
      start_sync <= {start_sync[0], trim_start};
      start_last <= start_sync[1];
    end

  assign start_edge = start_sync[1] && !start_last;

  // SEARCH STATE
  state_t      state;
  phase_t      phase;
  logic [21:0] timer;
  logic [2:0]  bit_index;
  logic [5:0]  search_code;
  logic [5:0]  trial_code;
  logic        trimmed;                              // code follows the search until rst_n
  logic        seen_open;                            // gate reached clk_xo and came back
  logic [22:0] target;
  logic [22:0] count;
  logic [22:0] count_low;
  logic [22:0] count_high;
  logic [5:0]  kept_code;

  // More load lowers the frequency, so a bit stays while the count is above target.
  assign kept_code = count > target ? trial_code : search_code;

  // FINAL CHOICE
  // The search ends on the last code counting above target. The counts at that code
  // and the next (62 and 63 at the top end) give the step, and the nearer one is kept.
  // trim_range is raised when the counted error at the end code is over half the counted
  // step, so when target lies more than about half a step beyond it. Each count can be
  // off by one (0.24 ppm) and a step near code 63 is only a few counts, so a target near
  // half a step beyond the end code can end either way.
  logic signed [24:0] step;
  logic signed [24:0] error_low;
  logic signed [24:0] error_high;
  logic        [24:0] distance_low;
  logic        [24:0] distance_high;
  logic               choose_low;
  logic        [24:0] distance;
  logic               beyond_low_end;
  logic               beyond_high_end;
  logic               within_step;

  always_comb begin
    step = $signed({2'b00, count_low}) - $signed({2'b00, count_high});
    error_low = $signed({2'b00, count_low}) - $signed({2'b00, target});
    error_high = $signed({2'b00, count_high}) - $signed({2'b00, target});
    distance_low = error_low < 0 ? 25'(-error_low) : 25'(error_low);
    distance_high = error_high < 0 ? 25'(-error_high) : 25'(error_high);
    choose_low = distance_low <= distance_high;
    distance = choose_low ? distance_low : distance_high;
    beyond_low_end = choose_low && trial_code == 6'd1 && error_low < 0
                     && (-error_low <<< 1) > step;
    beyond_high_end = !choose_low && trial_code == 6'd63 && error_high > 0
                      && (error_high <<< 1) > step;
    within_step = step > 0 && $signed(distance) <= step;
  end

  // CONTROL
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state <= Idle;
      phase <= Search;
      timer <= '0;
      bit_index <= '0;
      search_code <= '0;
      trial_code <= '0;
      trimmed <= 1'b0;
      seen_open <= 1'b0;
      target <= '0;
      count <= '0;
      count_low <= '0;
      count_high <= '0;
      gate_ref <= 1'b0;
      fuse_data <= '0;
      fuse_prog <= 1'b0;
      trim_busy <= 1'b0;
      trim_done <= 1'b0;
      trim_range <= 1'b0;
      trim_fail <= 1'b0;
    end else begin
      timer <= state == Idle ? '0 : timer + 22'd1;

      case (state)
        Idle:
          if (start_edge) begin
            state <= Settle;
            phase <= Search;
            timer <= '0;
            bit_index <= 3'd5;
            search_code <= '0;
            trial_code <= 6'b100000;
            trimmed <= 1'b1;
            target <= target_count;
            fuse_data <= '0;
            trim_busy <= 1'b1;
            trim_done <= 1'b0;
            trim_range <= 1'b0;
            trim_fail <= 1'b0;
          end

        Settle:
          if (timer == 22'(SettleCycles - 1)) begin
            state <= Gate;
            timer <= '0;
            gate_ref <= 1'b1;
            seen_open <= 1'b0;
          end

        Gate: begin
          if (gate_back) seen_open <= 1'b1;
          if (timer == 22'(GateCycles - 1)) begin
            state <= Drain;
            timer <= '0;
            gate_ref <= 1'b0;
          end
        end

        // The count is static once the closed gate is back, two clk_ref flops after
        // its last increment.
        Drain:
          if (seen_open && !gate_back) begin
            state <= Decide;
            count <= xo_count;
          end else if (timer == 22'(TimeoutCycles - 1)) begin
            state <= Finish;
            trim_fail <= 1'b1;
          end else if (gate_back) begin
            seen_open <= 1'b1;
          end

        Decide: begin
          state <= Settle;
          timer <= '0;
          case (phase)
            Search: begin
              search_code <= kept_code;
              if (bit_index != 3'd0) begin
                bit_index <= bit_index - 3'd1;
                trial_code <= kept_code | (6'd1 << (bit_index - 3'd1));
              end else begin
                phase <= CountLow;
                trial_code <= kept_code == 6'd63 ? 6'd62 : kept_code;
              end
            end
            CountLow: begin
              phase <= CountHigh;
              count_low <= count;
              trial_code <= trial_code + 6'd1;
            end
            default: begin
              state <= Judge;
              count_high <= count;
            end
          endcase
        end

        // trial_code holds the upper code of the pair here.
        Judge: begin
          timer <= '0;
          trial_code <= choose_low ? trial_code - 6'd1 : trial_code;
          if (beyond_low_end || beyond_high_end) begin
            state <= Finish;
            trim_range <= 1'b1;
            trim_fail <= 1'b1;
          end else if (!within_step) begin
            state <= Finish;
            trim_fail <= 1'b1;
          end else begin
            state <= Setup;
            fuse_data <= choose_low ? trial_code - 6'd1 : trial_code;
          end
        end

        Setup:
          if (timer == 22'(SetupCycles - 1)) begin
            state <= Pulse;
            timer <= '0;
            fuse_prog <= 1'b1;
          end

        Pulse:
          if (timer == 22'(PulseCycles - 1)) begin
            state <= Hold;
            timer <= '0;
            fuse_prog <= 1'b0;
          end

        Hold:
          if (timer == 22'(SetupCycles - 1)) state <= Finish;

        default: begin
          state <= Idle;
          trim_busy <= 1'b0;
          trim_done <= 1'b1;
        end
      endcase
    end

  // CODE OUTPUT
  assign code = trimmed ? trial_code : fuse_code;

endmodule
