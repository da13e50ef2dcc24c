// Trial counter

`timescale 1ns/1ps

module ctrl_counter #(
  parameter int W = 2048
) (
  input  logic        clk90,
  input  logic        reset,
  input  logic        div_clk,
  input  logic        start,
  input  logic        long_window,
  input  logic        abort,
  output logic        done,
  output logic        timeout,
  output logic [15:0] result
);

  typedef enum logic [1:0] {IDLE, CLEAR, RUN, STOP} phase_t;

  phase_t      phase;
  logic        clear;
  logic        gate;
  logic [15:0] timer;
  logic [15:0] length;
  logic        seen_busy;
  logic        busy_meta, busy_sync;

  // div_clk domain
  logic        gate_meta, gate_div;
  logic [2:0]  prescale;
  logic [15:0] count;

  // Clear the whole div_clk domain asynchronously, so a stopped divider reads zero
  always_ff @(posedge div_clk or posedge clear) begin
    if (clear) begin
      gate_meta <= 1'b0;
      gate_div  <= 1'b0;
      prescale  <= 3'd0;
    end else begin
      gate_meta <= gate;
      gate_div  <= gate_meta;
      if (gate_div)
        prescale <= prescale + 3'd1;
    end
  end

  // Count div_clk / 8 on the prescaler's own edge, saturating
  always_ff @(posedge prescale[2] or posedge clear) begin
    if (clear)
      count <= 16'd0;
    else if (count != 16'hffff)
      count <= count + 16'd1;
  end

  // Return the gate as seen by the div_clk domain
  always_ff @(posedge clk90 or posedge reset) begin
    if (reset) begin
      busy_meta <= 1'b0;
      busy_sync <= 1'b0;
    end else begin
      busy_meta <= gate_div;
      busy_sync <= busy_meta;
    end
  end

  assign length = long_window ? 16'(4 * W) : 16'(W);

  // Window and time-out in clk90 cycles
  always_ff @(posedge clk90 or posedge reset) begin
    if (reset) begin
      phase     <= IDLE;
      clear     <= 1'b1;
      gate      <= 1'b0;
      timer     <= 16'd0;
      seen_busy <= 1'b0;
      done      <= 1'b0;
      timeout   <= 1'b0;
      result    <= 16'd0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        phase <= IDLE;
        clear <= 1'b1;
        gate  <= 1'b0;
      end else begin
        case (phase)
          IDLE: begin
            if (start) begin
              phase     <= CLEAR;
              clear     <= 1'b1;
              timer     <= 16'd0;
              seen_busy <= 1'b0;
            end
          end

          CLEAR: begin
            clear <= 1'b0;
            if (!clear) begin
              phase <= RUN;
              gate  <= 1'b1;
              timer <= 16'd1;
            end
          end

          RUN: begin
            timer <= timer + 16'd1;
            if (busy_sync)
              seen_busy <= 1'b1;
            if (timer == length) begin
              gate  <= 1'b0;
              phase <= STOP;
            end
          end

          STOP: begin
            timer <= timer + 16'd1;
            if (busy_sync)
              seen_busy <= 1'b1;

            // The count is static once the div_clk domain has dropped its gate
            if (seen_busy && !busy_sync) begin
              phase   <= IDLE;
              done    <= 1'b1;
              timeout <= 1'b0;
              result  <= count;
            end else if (timer >= 2 * length + 16'd64) begin
              phase   <= IDLE;
              clear   <= 1'b1;
              done    <= 1'b1;
              timeout <= 1'b1;
              result  <= count;
            end
          end
        endcase
      end
    end
  end

endmodule
