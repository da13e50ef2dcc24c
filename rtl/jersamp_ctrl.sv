// Jersamp loop controller

`timescale 1ns/1ps

module jersamp_ctrl #(
  parameter int W               = 2048,
  parameter int SETTLE          = 128,
  parameter int AMP_SETTLE      = 64,
  parameter int QUIET           = 16,
  parameter int WAKE_DELAY      = 5,
  parameter int ACQUIRE_WINDOWS = 8,
  parameter int ALIGN_LIMIT     = 32
) (
  input  logic       clk90,
  input  logic       rst_n,
  input  logic       act,
  input  logic       early,
  input  logic       div_clk,
  input  logic       amp_hi,
  output logic       act_clr,
  output logic [3:0] band,
  output logic [2:0] amp,
  output logic [3:0] p,
  output logic [3:0] trim,
  output logic       step,
  output logic       step_dir,
  output logic       osc_en,
  output logic       div_en,
  output logic       div_rst,
  output logic       ss_hold,
  output logic       ff_hold,
  output logic [1:0] preset,
  output logic       locked,
  output logic       cal_fail,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata
);

  localparam logic [1:0] PRESET_NONE = 2'b00;
  localparam logic [1:0] PRESET_MID  = 2'b01;
  localparam logic [1:0] PRESET_LOW  = 2'b10;
  localparam logic [1:0] PRESET_HIGH = 2'b11;

  localparam logic [2:0] MODE_STANDBY = 3'd0;
  localparam logic [2:0] MODE_SEARCH  = 3'd1;
  localparam logic [2:0] MODE_ACQUIRE = 3'd2;
  localparam logic [2:0] MODE_LOCKED  = 3'd3;
  localparam logic [2:0] MODE_WAKE    = 3'd4;
  localparam logic [2:0] MODE_FAIL    = 3'd5;

  typedef enum logic [3:0] {
    S_STANDBY, S_POWER, S_BAND, S_NEIGHBOUR, S_AMP, S_KVCO_LOW, S_KVCO_HIGH,
    S_ACQUIRE, S_LOCKED, S_WAKE_ON, S_WAKE_ALIGN, S_FAIL
  } state_t;

  state_t state;

  // Reset: asserted asynchronously, released on clk90
  logic [1:0] reset_pipe;
  logic       reset;

  always_ff @(posedge clk90 or negedge rst_n) begin
    if (!rst_n)
      reset_pipe <= 2'b11;
    else
      reset_pipe <= {reset_pipe[0], 1'b0};
  end

  assign reset = reset_pipe[1];

  // Synchronise the loop's flags
  logic [1:0] act_pipe, early_pipe, amp_pipe;
  logic       act_s, early_s, amp_hi_s;

  always_ff @(posedge clk90 or posedge reset) begin
    if (reset) begin
      act_pipe   <= 2'b00;
      early_pipe <= 2'b00;
      amp_pipe   <= 2'b00;
    end else begin
      act_pipe   <= {act_pipe[0], act};
      early_pipe <= {early_pipe[0], early};
      amp_pipe   <= {amp_pipe[0], amp_hi};
    end
  end

  assign act_s    = act_pipe[1];
  assign early_s  = early_pipe[1];
  assign amp_hi_s = amp_pipe[1];

  // Registers
  logic       start_req;
  logic       resume_req;
  logic       standby_req;
  logic       resuming;
  logic [3:0] channel;
  logic       calibrated;
  logic [2:0] mode;
  logic [15:0] last_count;
  logic [15:0] chord;

  always_ff @(posedge clk90 or posedge reset) begin
    if (reset) begin
      start_req   <= 1'b0;
      resume_req  <= 1'b0;
      standby_req <= 1'b0;
      channel     <= 4'd11;
    end else begin
      start_req  <= 1'b0;
      resume_req <= 1'b0;
      if (we) begin
        case (addr)
          3'd0: begin
            start_req   <= wdata[0];
            standby_req <= wdata[1];
            resume_req  <= wdata[2];
          end
          3'd1: channel <= wdata[3:0];
          default: ;
        endcase
      end
    end
  end

  always_ff @(posedge clk90 or posedge reset) begin
    if (reset)
      rdata <= 8'd0;
    else begin
      case (addr)
        3'd0: rdata <= {6'd0, standby_req, 1'b0};
        3'd1: rdata <= {4'd0, channel};
        3'd2: rdata <= {2'd0, calibrated, cal_fail, locked, mode};
        3'd3: rdata <= {1'b0, amp, band};
        3'd4: rdata <= {4'd0, trim};
        3'd5: rdata <= last_count[7:0];
        3'd6: rdata <= last_count[15:8];
        3'd7: rdata <= (chord[15:8] != 8'd0) ? 8'hff : chord[7:0];
      endcase
    end
  end

  assign p = channel;

  // Trial counter
  logic        count_start, count_long, count_abort;
  logic        count_done, count_timeout;
  logic [15:0] count_result;
  logic        counting;

  ctrl_counter #(.W(W)) counter (
    .clk90       (clk90),
    .reset       (reset),
    .div_clk     (div_clk),
    .start       (count_start),
    .long_window (count_long),
    .abort       (count_abort),
    .done        (count_done),
    .timeout     (count_timeout),
    .result      (count_result)
  );

  logic signed [16:0] count_error;
  logic [16:0]        count_distance;
  logic               count_right;

  assign count_error    = $signed({1'b0, count_result}) - $signed(17'(W));
  assign count_distance = count_error[16] ? 17'(-count_error) : 17'(count_error);
  assign count_right    = !count_timeout && (count_distance < 17'd2);

  // Trim code for a Kvco chord of x = counts over 4 W times N; 5120 is nominal
  function automatic logic [3:0] trim_code(input logic [20:0] x);
    logic [3:0] code;
    code = 4'd0;
    for (int j = 0; j < 15; j++)
      if (x < 21'(5120000 / (700 + 40 * j)))
        code = code + 4'd1;
    return code;
  endfunction

  function automatic logic [16:0] distance(input logic [15:0] a, input logic [15:0] b);
    return (a > b) ? 17'(a - b) : 17'(b - a);
  endfunction

  // Search bookkeeping
  logic [1:0]  sar_bit;
  logic [3:0]  centre;
  logic [2:0]  slot_done;
  logic [15:0] slot_count [3];
  logic [15:0] kvco_low;
  logic [15:0] settle;
  logic        trial_pending;

  // Alignment and lock bookkeeping
  logic [1:0]  holdoff;
  logic [4:0]  quiet;
  logic signed [5:0] net_steps;
  logic [5:0]  align_steps;
  logic [4:0]  align_offset;
  logic [4:0]  replay_left;
  logic        replay_up;
  logic        count_ok;
  logic [3:0]  acquire_windows;
  logic [4:0]  ratio;

  assign ratio = 5'd16 + {1'b0, channel};

  // Neighbour slot holding a band code
  function automatic logic [1:0] slot_of(input logic [3:0] code, input logic [3:0] middle);
    if (code == middle)
      return 2'd1;
    else if (code < middle)
      return 2'd0;
    else
      return 2'd2;
  endfunction

  // Next neighbour still to count: middle, below, above
  logic       below_valid, above_valid;
  logic       neighbour_left;
  logic [3:0] neighbour_next;

  logic       below_done, centre_done, above_done;

  assign {above_done, centre_done, below_done} = slot_done;
  assign below_valid = (centre != 4'd0);
  assign above_valid = (centre != 4'd15);

  always_comb begin
    neighbour_left = 1'b1;
    if (!centre_done)
      neighbour_next = centre;
    else if (below_valid && !below_done)
      neighbour_next = centre - 4'd1;
    else if (above_valid && !above_done)
      neighbour_next = centre + 4'd1;
    else begin
      neighbour_next = centre;
      neighbour_left = 1'b0;
    end
  end

  // Choose the nearest of the counted neighbours, and the band step they show
  logic [3:0]  best_code;
  logic [16:0] best_distance;
  logic [16:0] band_step;

  always_comb begin
    best_code     = centre;
    best_distance = distance(slot_count[1], 16'(W));
    if (below_valid && distance(slot_count[0], 16'(W)) < best_distance) begin
      best_code     = centre - 4'd1;
      best_distance = distance(slot_count[0], 16'(W));
    end
    if (above_valid && distance(slot_count[2], 16'(W)) < best_distance) begin
      best_code     = centre + 4'd1;
      best_distance = distance(slot_count[2], 16'(W));
    end

    band_step = 17'd0;
    if (below_valid)
      band_step = distance(slot_count[1], slot_count[0]);
    if (above_valid && distance(slot_count[2], slot_count[1]) > band_step)
      band_step = distance(slot_count[2], slot_count[1]);
  end

  logic [20:0] chord_product;
  logic signed [16:0] chord_signed;

  assign chord_signed  = $signed({1'b0, count_result}) - $signed({1'b0, kvco_low});
  assign chord_product = 21'(count_result - kvco_low) * 21'(ratio);

  // Mode for the status register
  always_comb begin
    case (state)
      S_STANDBY:                 mode = MODE_STANDBY;
      S_ACQUIRE:                 mode = MODE_ACQUIRE;
      S_LOCKED:                  mode = MODE_LOCKED;
      S_WAKE_ON, S_WAKE_ALIGN:   mode = MODE_WAKE;
      S_FAIL:                    mode = MODE_FAIL;
      default:                   mode = MODE_SEARCH;
    endcase
  end

  // States that watch act and may step the divider
  logic watching, may_step;

  assign watching = (state == S_ACQUIRE) || (state == S_LOCKED) || (state == S_WAKE_ALIGN);
  assign may_step = (state == S_LOCKED) || (state == S_WAKE_ALIGN) || (state == S_ACQUIRE && count_ok);

  // Sequencer
  state_t     prev_state;
  logic       entering;
  logic       step_now, step_up;
  logic [3:0] kept;

  assign entering = (state != prev_state);

  // Keep the search bit unless the trial ran fast
  assign kept = (count_result <= 16'(W)) ? band : (band & ~(4'd1 << sar_bit));

  // Step on a replay, or on act where stepping is allowed; step_dir is set a cycle ahead
  always_comb begin
    step_now = 1'b0;
    step_up  = step_dir;
    if (watching && !entering && holdoff == 2'd0) begin
      if (replay_left != 5'd0)
        step_now = !step && (step_dir == replay_up);
      else if (act_s && may_step && step_dir == early_s)
        step_now = 1'b1;
    end
  end

  always_ff @(posedge clk90 or posedge reset) begin
    if (reset) begin
      state           <= S_STANDBY;
      prev_state      <= S_STANDBY;
      band            <= 4'd8;
      amp             <= 3'd4;
      trim            <= 4'd8;
      resuming        <= 1'b0;
      cal_fail        <= 1'b0;
      calibrated      <= 1'b0;
      act_clr         <= 1'b1;
      step            <= 1'b0;
      step_dir        <= 1'b0;
      count_start     <= 1'b0;
      count_long      <= 1'b0;
      count_abort     <= 1'b1;
      counting        <= 1'b0;
      trial_pending   <= 1'b0;
      settle          <= 16'd0;
      sar_bit         <= 2'd3;
      centre          <= 4'd8;
      slot_done       <= 3'd0;
      slot_count[0]   <= 16'd0;
      slot_count[1]   <= 16'd0;
      slot_count[2]   <= 16'd0;
      kvco_low        <= 16'd0;
      chord           <= 16'd0;
      last_count      <= 16'd0;
      holdoff         <= 2'd0;
      quiet           <= 5'd0;
      net_steps       <= 6'sd0;
      align_steps     <= 6'd0;
      align_offset    <= 5'd0;
      replay_left     <= 5'd0;
      replay_up       <= 1'b0;
      count_ok        <= 1'b0;
      acquire_windows <= 4'd0;
    end else begin
      prev_state  <= state;
      count_start <= 1'b0;
      count_abort <= 1'b0;
      act_clr     <= (state == S_STANDBY);
      step        <= 1'b0;

      if (count_done) begin
        counting   <= 1'b0;
        last_count <= count_result;
      end

      // Take written codes; the sequencer's own updates below win
      if (we && addr == 3'd3) begin
        band <= wdata[3:0];
        amp  <= wdata[6:4];
      end
      if (we && addr == 3'd4)
        trim <= wdata[3:0];

      // Follow early between steps, and hold it while a step is out
      if (!step && !step_now)
        step_dir <= early_s;

      // Count a trial once its settling time is over
      if (trial_pending && !counting && !entering) begin
        if (settle != 16'd0)
          settle <= settle - 16'd1;
        else begin
          count_start   <= 1'b1;
          counting      <= 1'b1;
          trial_pending <= 1'b0;
        end
      end

      // Watch act: replay the kept alignment, then step toward early until act is quiet
      if (watching && !entering) begin
        if (holdoff != 2'd0)
          holdoff <= holdoff - 2'd1;
        else if (replay_left != 5'd0) begin
          step_dir <= replay_up;
          if (step_now) begin
            replay_left <= replay_left - 5'd1;
            act_clr     <= 1'b1;
            holdoff     <= (replay_left == 5'd1) ? 2'd2 : 2'd1;
          end
        end else if (act_s && (step_now || !may_step)) begin
          quiet   <= 5'd0;
          act_clr <= 1'b1;
          holdoff <= 2'd2;
          if (may_step) begin
            if (step_up && net_steps != 6'sd31)
              net_steps <= net_steps + 6'sd1;
            else if (!step_up && net_steps != -6'sd31)
              net_steps <= net_steps - 6'sd1;
            if (align_steps != 6'd63)
              align_steps <= align_steps + 6'd1;
          end
        end else if (act_s)
          quiet <= 5'd0;
        else if (quiet != 5'd31)
          quiet <= quiet + 5'd1;
      end

      // Keep the divider's offset from its restart, modulo N
      if (step_now) begin
        step <= 1'b1;
        if (step_up)
          align_offset <= (align_offset == ratio - 5'd1) ? 5'd0 : align_offset + 5'd1;
        else
          align_offset <= (align_offset == 5'd0) ? ratio - 5'd1 : align_offset - 5'd1;
      end

      // Run count windows back to back while watching
      if (watching && !entering && !counting && !count_done) begin
        count_start <= 1'b1;
        count_long  <= 1'b0;
        counting    <= 1'b1;
      end

      if (entering) begin
        case (state)
          S_STANDBY: begin
            count_abort   <= 1'b1;
            counting      <= 1'b0;
            trial_pending <= 1'b0;
          end

          S_POWER: begin
            count_abort   <= 1'b1;
            counting      <= 1'b0;
            trial_pending <= 1'b0;
            cal_fail      <= 1'b0;
            calibrated    <= resuming;
            align_offset  <= 5'd0;
            settle        <= 16'(WAKE_DELAY);
            if (!resuming) begin
              band <= 4'd8;
              amp  <= 3'd4;
              trim <= 4'd8;
            end
          end

          S_BAND: begin
            align_offset  <= 5'd0;
            sar_bit       <= 2'd3;
            band          <= 4'd8;
            settle        <= 16'(SETTLE);
            trial_pending <= 1'b1;
            count_long    <= 1'b0;
          end

          S_AMP: begin
            amp    <= 3'd0;
            settle <= 16'(AMP_SETTLE);
          end

          S_KVCO_LOW, S_KVCO_HIGH: begin
            settle        <= 16'(SETTLE);
            trial_pending <= 1'b1;
            count_long    <= 1'b1;
          end

          S_ACQUIRE: begin
            count_abort     <= 1'b1;
            counting        <= 1'b0;
            count_ok        <= 1'b0;
            acquire_windows <= 4'd0;
            quiet           <= 5'd0;
            holdoff         <= 2'd2;
            act_clr         <= 1'b1;
            replay_left     <= 5'd0;
          end

          S_LOCKED: begin
            net_steps <= 6'sd0;
          end

          S_WAKE_ON: begin
            settle <= 16'(WAKE_DELAY);
          end

          S_WAKE_ALIGN: begin
            count_abort  <= 1'b1;
            counting     <= 1'b0;
            align_steps  <= 6'd0;
            quiet        <= 5'd0;
            holdoff      <= 2'd2;
            act_clr      <= 1'b1;
            count_ok     <= 1'b1;
            align_offset <= 5'd0;
            if (align_offset <= (ratio >> 1)) begin
              replay_left <= align_offset;
              replay_up   <= 1'b1;
            end else begin
              replay_left <= ratio - align_offset;
              replay_up   <= 1'b0;
            end
          end

          S_FAIL: begin
            count_abort   <= 1'b1;
            counting      <= 1'b0;
            trial_pending <= 1'b0;
            cal_fail      <= 1'b1;
            calibrated    <= 1'b0;
          end

          default: ;
        endcase
      end else begin
        case (state)
          S_STANDBY: begin
            if (!standby_req && calibrated)
              state <= S_WAKE_ON;
          end

          S_POWER: begin
            if (settle != 16'd0)
              settle <= settle - 16'd1;
            else if (resuming)
              state <= S_ACQUIRE;
            else
              state <= S_BAND;
          end

          S_BAND: begin
            if (count_done) begin
              if (count_timeout)
                state <= S_FAIL;
              else begin
                if (sar_bit == 2'd0) begin
                  state     <= S_NEIGHBOUR;
                  centre    <= kept;
                  slot_done <= (band == kept) ? 3'b010 : 3'b100;
                  if (band == kept)
                    slot_count[1] <= count_result;
                  else
                    slot_count[2] <= count_result;
                end else begin
                  band          <= kept | (4'd1 << (sar_bit - 2'd1));
                  sar_bit       <= sar_bit - 2'd1;
                  settle        <= 16'(SETTLE);
                  trial_pending <= 1'b1;
                end
              end
            end
          end

          S_NEIGHBOUR: begin
            if (count_done) begin
              if (count_timeout)
                state <= S_FAIL;
              else begin
                slot_done[slot_of(band, centre)]  <= 1'b1;
                slot_count[slot_of(band, centre)] <= count_result;
              end
            end else if (!counting && !trial_pending) begin
              if (neighbour_left) begin
                band          <= neighbour_next;
                settle        <= 16'(SETTLE);
                trial_pending <= 1'b1;
              end else if (best_distance > band_step)
                state <= S_FAIL;
              else begin
                band  <= best_code;
                state <= S_AMP;
              end
            end
          end

          S_AMP: begin
            if (settle != 16'd0)
              settle <= settle - 16'd1;
            else if (amp_hi_s)
              state <= S_KVCO_LOW;
            else if (amp == 3'd7)
              state <= S_FAIL;
            else begin
              amp    <= amp + 3'd1;
              settle <= 16'(AMP_SETTLE);
            end
          end

          S_KVCO_LOW: begin
            if (count_done) begin
              if (count_timeout)
                state <= S_FAIL;
              else begin
                kvco_low <= count_result;
                state    <= S_KVCO_HIGH;
              end
            end
          end

          S_KVCO_HIGH: begin
            if (count_done) begin
              if (count_timeout || chord_signed <= 17'sd0)
                state <= S_FAIL;
              else begin
                chord      <= count_result - kvco_low;
                trim       <= trim_code(chord_product);
                calibrated <= 1'b1;
                state      <= S_ACQUIRE;
              end
            end
          end

          S_ACQUIRE: begin
            if (count_done) begin
              count_ok <= count_right;
              // A failed Acquire searches again
              if (count_timeout || acquire_windows == 4'(ACQUIRE_WINDOWS - 1)) begin
                state    <= S_POWER;
                resuming <= 1'b0;
              end
              else
                acquire_windows <= acquire_windows + 4'd1;
            end else if (count_ok && holdoff == 2'd0 && quiet >= 5'(QUIET))
              state <= S_LOCKED;
          end

          S_LOCKED: begin
            if (count_done)
              net_steps <= 6'sd0;

            // Lose lock on a wrong count, or on steps that hide a frequency error
            if ((count_done && !count_right) || net_steps > 6'sd2 || net_steps < -6'sd2)
              state <= S_ACQUIRE;
          end

          S_WAKE_ON: begin
            if (settle != 16'd0)
              settle <= settle - 16'd1;
            else
              state <= S_WAKE_ALIGN;
          end

          S_WAKE_ALIGN: begin
            if ((count_done && !count_right) || align_steps > 6'(ALIGN_LIMIT))
              state <= S_ACQUIRE;
            else if (replay_left == 5'd0 && holdoff == 2'd0 && quiet >= 5'(QUIET))
              state <= S_LOCKED;
          end

          default: ;
        endcase
      end

      // Start, resume and standby override every state; a restart re-enters S_POWER
      if (standby_req && state != S_STANDBY)
        state <= S_STANDBY;
      else if ((start_req || resume_req) && !standby_req) begin
        state      <= S_POWER;
        prev_state <= S_STANDBY;
        resuming   <= resume_req && !start_req;
      end
    end
  end

  // Decode the loop controls from the state
  always_ff @(posedge clk90 or posedge reset) begin
    if (reset) begin
      osc_en  <= 1'b0;
      div_en  <= 1'b0;
      div_rst <= 1'b1;
      ss_hold <= 1'b1;
      ff_hold <= 1'b1;
      preset  <= PRESET_NONE;
      locked  <= 1'b0;
    end else begin
      osc_en  <= (state != S_STANDBY);
      div_en  <= (state != S_STANDBY);
      div_rst <= (state == S_STANDBY) || (state == S_POWER) || (state == S_WAKE_ON);
      ss_hold <= !((state == S_ACQUIRE) || (state == S_LOCKED) || (state == S_WAKE_ALIGN));
      ff_hold <= (state != S_ACQUIRE);
      locked  <= (state == S_LOCKED);
      case (state)
        S_POWER, S_BAND, S_NEIGHBOUR, S_AMP, S_FAIL: preset <= PRESET_MID;
        S_KVCO_LOW:                                   preset <= PRESET_LOW;
        S_KVCO_HIGH:                                  preset <= PRESET_HIGH;
        default:                                      preset <= PRESET_NONE;
      endcase
    end
  end

endmodule
