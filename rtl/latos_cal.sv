`timescale 1ns / 1ps

// Power-up calibration of the LATOS buffer bank. After enable it waits 64 clocks for the
// oscillator, then hill-climbs the 4-bit bank from code 8, first upward and, if the first step
// up does not rise, downward. Each step holds the new envelope on one track-and-hold and compares
// it with the previous one twice, straight and through the swapped crossbar, so the comparator's
// offset cancels; only two agreeing "higher" decisions count as rising. The code freezes on the
// last code that rose, `done` is asserted and the detector, track-and-holds and comparator power down.
module latos_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       man,
    input  logic [3:0] code_in,
    input  logic       dec,
    output logic [3:0] code,
    output logic       done,
    output logic       cal_on,
    output logic       track_a,
    output logic       track_b,
    output logic       straight,
    output logic       swapped,
    output logic       strobe
);

  localparam int WAIT_CLOCKS = 64;
  localparam int PRECHARGE_CLOCKS = 4;
  localparam logic [3:0] MID_CODE = 4'd8;

  typedef enum logic [2:0] {
    IDLE,
    WAIT,
    FIRST,
    STEP,
    DONE
  } state_t;

  state_t     state;
  logic [5:0] wait_count;
  logic [2:0] cycle;
  logic [3:0] cal_code;
  logic [3:0] best_code;
  logic       present_b;
  logic       going_down;
  logic       first_decision;

  // The comparator strobe is the AND of a rising-edge and a falling-edge register. Each
  // changes only while the other is steady high, so the strobe cannot glitch.
  logic strobe_rise;
  logic strobe_fall;

  wire run = en && !man;

  // a rise needs both decisions: straight says present above previous, swapped agrees
  wire first_rise = present_b ? !dec : dec;
  wire second_rise = present_b ? dec : !dec;
  wire rising = first_decision && second_rise;

  wire at_end = going_down ? (cal_code == 4'd0) : (cal_code == 4'd15);

  assign code = man ? code_in : cal_code;
  assign cal_on = (state == WAIT) || (state == FIRST) || (state == STEP);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      wait_count     <= '0;
      cycle          <= '0;
      cal_code       <= MID_CODE;
      best_code      <= MID_CODE;
      present_b      <= 1'b0;
      going_down     <= 1'b0;
      first_decision <= 1'b0;
      done           <= 1'b0;
      track_a        <= 1'b0;
      track_b        <= 1'b0;
      swapped          <= 1'b0;
    end else if (!en) begin
      state          <= IDLE;
      wait_count     <= '0;
      cycle          <= '0;
      cal_code       <= MID_CODE;
      best_code      <= MID_CODE;
      present_b      <= 1'b0;
      going_down     <= 1'b0;
      first_decision <= 1'b0;
      done           <= 1'b0;
      track_a        <= 1'b0;
      track_b        <= 1'b0;
      swapped          <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          cal_code <= MID_CODE;
          if (run) begin
            state      <= WAIT;
            wait_count <= '0;
          end
        end

        // both holds track over the last clocks, so neither starts from 0 V
        WAIT: begin
          if (man) begin
            state      <= IDLE;
            track_a    <= 1'b0;
            track_b    <= 1'b0;
          end else begin
            wait_count <= wait_count + 6'd1;
            if (wait_count == 6'(WAIT_CLOCKS - PRECHARGE_CLOCKS - 1)) begin
              track_a <= 1'b1;
              track_b <= 1'b1;
            end
            if (wait_count == 6'(WAIT_CLOCKS - 1)) begin
              state   <= FIRST;
              track_a <= 1'b0;
            end
          end
        end

        // code 8 is held on A; the first step tries code 9 on B
        FIRST: begin
          state      <= STEP;
          cycle      <= '0;
          present_b  <= 1'b1;
          going_down <= 1'b0;
          best_code  <= MID_CODE;
          cal_code   <= MID_CODE + 4'd1;
          track_b    <= 1'b1;
        end

        STEP: begin
          case (cycle)
            3'd0: cycle <= 3'd1;
            3'd1: begin
              cycle <= 3'd2;
              if (present_b) track_b <= 1'b0;
              else track_a <= 1'b0;
            end
            3'd2: cycle <= 3'd3;
            3'd3: begin
              cycle          <= 3'd4;
              first_decision <= first_rise;
              swapped          <= 1'b1;
            end
            default: begin
              cycle <= 3'd0;
              swapped <= 1'b0;
              if (rising && !at_end) begin
                // ping-pong: the present sample becomes the previous one
                best_code <= cal_code;
                present_b <= !present_b;
                cal_code  <= going_down ? cal_code - 4'd1 : cal_code + 4'd1;
                if (present_b) track_a <= 1'b1;
                else track_b <= 1'b1;
              end else if (rising) begin
                state    <= DONE;
                done     <= 1'b1;
                track_a  <= 1'b0;
                track_b  <= 1'b0;
              end else if (!going_down && best_code == MID_CODE && cal_code == MID_CODE + 4'd1) begin
                // first step up failed: try code 7 against the sample of code 8
                going_down <= 1'b1;
                cal_code   <= MID_CODE - 4'd1;
                if (present_b) track_b <= 1'b1;
                else track_a <= 1'b1;
              end else begin
                state    <= DONE;
                done     <= 1'b1;
                cal_code <= best_code;
                track_a  <= 1'b0;
                track_b  <= 1'b0;
              end
            end
          endcase
        end

        DONE: ;

        default: state <= IDLE;
      endcase
    end
  end

  assign strobe = strobe_rise && strobe_fall;

  // strobe window: cycles 3 and 4 on the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) strobe_rise <= 1'b0;
    else strobe_rise <= en && state == STEP && (cycle == 3'd2 || cycle == 3'd3);
  end

  // falling-edge phases: straight over the wait's last clocks and from cycle 2 to 3
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      straight    <= 1'b0;
      strobe_fall <= 1'b0;
    end else begin
      straight    <= en && ((state == WAIT && !man && wait_count >= 6'(WAIT_CLOCKS - PRECHARGE_CLOCKS))
                            || (state == STEP && cycle == 3'd2));
      strobe_fall <= en && state == STEP && (cycle == 3'd2 || cycle == 3'd4);
    end
  end

endmodule
