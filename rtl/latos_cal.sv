`timescale 1ns / 1ps

// Power-up calibration of the LATOS buffer bank. After enable it waits 64 clocks for the
// oscillator, then hill-climbs the 4-bit bank from code 8, first upward and, if the first step
// up does not rise, downward. Each step holds the new envelope on one track-and-hold and compares
// it with the previous one twice, straight and through the swapped crossbar, so the comparator's
// offset cancels; only two agreeing "higher" decisions count as rising. The code freezes on the
// last code that rose, `done` is asserted and the detector, track-and-holds and comparator power down.
// Manual mode in any state clears the logic as `en` low does, and its release starts a fresh
// calibration.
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
  localparam int PRECHARGE_CLOCKS = 12;
  localparam logic [3:0] MID_CODE = 4'd8;

  // The calibrator's states share bit 2, which drives cal_on directly, so that cal_on
  // cannot glitch low as the state moves from WAIT to FIRST to STEP.
  typedef enum logic [2:0] {
    IDLE  = 3'b000,
    WAIT  = 3'b100,
    FIRST = 3'b101,
    STEP  = 3'b111,
    DONE  = 3'b010
  } state_t;

  // registers of the climb, cleared together
  typedef struct packed {
    state_t     state;
    logic [5:0] wait_count;
    logic [2:0] cycle;
    logic [3:0] code;
    logic [3:0] best_code;
    logic       present_b;
    logic       going_down;
    logic       first_decision;
    logic       done;
    logic       track_a;
    logic       track_b;
    logic       swapped;
  } cal_t;

  // IDLE, both codes at MID_CODE, the rest low
  localparam cal_t CLEARED = {IDLE, 6'd0, 3'd0, MID_CODE, MID_CODE, 7'd0};

  cal_t cal;

  // The comparator strobe is the AND of a rising-edge and a falling-edge register. Each
  // changes only while the other is steady high, so the strobe cannot glitch.
  logic strobe_rise;
  logic strobe_fall;

  wire run = en && !man;

  // a rise needs both decisions: straight says present above previous, swapped agrees
  wire first_rise = cal.present_b ? !dec : dec;
  wire second_rise = cal.present_b ? dec : !dec;
  wire rising = cal.first_decision && second_rise;

  wire at_end = cal.going_down ? (cal.code == 4'd0) : (cal.code == 4'd15);

  assign code = man ? code_in : cal.code;
  assign done = cal.done;
  assign track_a = cal.track_a;
  assign track_b = cal.track_b;
  assign swapped = cal.swapped;
  assign cal_on = cal.state[2];

  // en low or man high abandons the calibration at the next edge, in every state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal <= CLEARED;
    end else if (!run) begin
      cal <= CLEARED;
    end else begin
      case (cal.state)
        IDLE: cal.state <= WAIT;

        // both holds track over the last clocks, so neither starts from 0 V
        WAIT: begin
          cal.wait_count <= cal.wait_count + 6'd1;
          if (cal.wait_count == 6'(WAIT_CLOCKS - PRECHARGE_CLOCKS - 1)) begin
            cal.track_a <= 1'b1;
            cal.track_b <= 1'b1;
          end
          if (cal.wait_count == 6'(WAIT_CLOCKS - 1)) begin
            cal.state   <= FIRST;
            cal.track_a <= 1'b0;
          end
        end

        // code 8 is held on A; the first step tries code 9 on B
        FIRST: begin
          cal.state      <= STEP;
          cal.cycle      <= '0;
          cal.present_b  <= 1'b1;
          cal.going_down <= 1'b0;
          cal.best_code  <= MID_CODE;
          cal.code       <= MID_CODE + 4'd1;
          cal.track_b    <= 1'b1;
        end

        STEP: begin
          case (cal.cycle)
            3'd0: cal.cycle <= 3'd1;
            3'd1: begin
              cal.cycle <= 3'd2;
              if (cal.present_b) cal.track_b <= 1'b0;
              else cal.track_a <= 1'b0;
            end
            3'd2: cal.cycle <= 3'd3;
            3'd3: begin
              cal.cycle          <= 3'd4;
              cal.first_decision <= first_rise;
              cal.swapped        <= 1'b1;
            end
            default: begin
              cal.cycle   <= 3'd0;
              cal.swapped <= 1'b0;
              if (rising && !at_end) begin
                // ping-pong: the present sample becomes the previous one
                cal.best_code <= cal.code;
                cal.present_b <= !cal.present_b;
                cal.code      <= cal.going_down ? cal.code - 4'd1 : cal.code + 4'd1;
                if (cal.present_b) cal.track_a <= 1'b1;
                else cal.track_b <= 1'b1;
              end else if (rising) begin
                cal.state   <= DONE;
                cal.done    <= 1'b1;
                cal.track_a <= 1'b0;
                cal.track_b <= 1'b0;
              end else if (!cal.going_down && cal.best_code == MID_CODE && cal.code == MID_CODE + 4'd1) begin
                // first step up failed: try code 7 against the sample of code 8
                cal.going_down <= 1'b1;
                cal.code       <= MID_CODE - 4'd1;
                if (cal.present_b) cal.track_b <= 1'b1;
                else cal.track_a <= 1'b1;
              end else begin
                cal.state   <= DONE;
                cal.done    <= 1'b1;
                cal.code    <= cal.best_code;
                cal.track_a <= 1'b0;
                cal.track_b <= 1'b0;
              end
            end
          endcase
        end

        DONE: ;

        default: cal <= CLEARED;
      endcase
    end
  end

  assign strobe = strobe_rise && strobe_fall;

  // strobe window: cycles 3 and 4 on the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) strobe_rise <= 1'b0;
    else strobe_rise <= run && cal.state == STEP && (cal.cycle == 3'd2 || cal.cycle == 3'd3);
  end

  // falling-edge phases: straight over the wait's last clocks and from cycle 2 to 3
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      straight    <= 1'b0;
      strobe_fall <= 1'b0;
    end else begin
      straight    <= run && ((cal.state == WAIT && cal.wait_count >= 6'(WAIT_CLOCKS - PRECHARGE_CLOCKS))
                             || (cal.state == STEP && cal.cycle == 3'd2));
      strobe_fall <= run && cal.state == STEP && (cal.cycle == 3'd2 || cal.cycle == 3'd4);
    end
  end

endmodule
