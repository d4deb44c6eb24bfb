// Band search by counting divider edges against reference cycles, on the coarse code and then the fine MSBs.
`timescale 1ns/1ps

// Each trial holds the divider in reset while the new codes settle, releases it
// and reads the sign arbiter M reference cycles later. The top moves the release
// to the falling edge that follows, so a count spans M - 1/2 periods. The sign
// is 1 when the divider is late, that is when the DCO is slower than the
// target. The TDC word of REF edge k is taken on the falling edge after it, so
// the sign of the M-th edge is read on the (M + 1)-th rising edge.

module band_search #(
  parameter int HOLD_CYCLES = 2,       // codes settle with the divider in reset
  parameter int COARSE_FINE = 22,      // fine code of the coarse trials, half a band below mid
  parameter int CAL_FINE = 64,         // fine code held after the coarse search
  parameter int MOVE_MARGIN = 26,      // a fine result this close to an end moves one band
  parameter int MAX_MOVES = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       abort,             // back to idle with the divider in reset
  input  logic       start_coarse,
  input  logic       start_fine,
  input  logic       slow,              // sign arbiter, DCO below the target
  input  logic [6:0] band_step,         // fine LSB a coarse step, from the loop filter
  output logic [4:0] coarse,
  output logic [6:0] fine,
  output logic       div_rst,
  output logic       searching,
  output logic       done,
  output logic       range_fail
);

  typedef enum logic [1:0] {
    IDLE  = 2'd0,
    HOLD  = 2'd1,
    COUNT = 2'd2
  } search_state_t;

  typedef enum logic [2:0] {
    COARSE_SAR = 3'd0,
    FINE_SAR   = 3'd1,
    END_TOP    = 3'd2,
    END_BOTTOM = 3'd3,
    MARGIN     = 3'd4
  } trial_kind_t;

  search_state_t state;
  trial_kind_t   kind;
  logic [2:0]    bit_index;
  logic [7:0]    count;
  logic [4:0]    band;
  logic [2:0]    segment;
  logic [1:0]    moves;
  logic          moved_up;
  logic          saved;
  logic [4:0]    saved_band;
  logic [6:0]    saved_fine;
  logic [6:0]    result_fine;

  // COUNT LENGTH
  // M grows from 2 to 16 as the coarse trials close in, so the phase never
  // wraps within a count. The counts allow for a target beyond either end of
  // the range, whose distance from the trials no longer halves. The fine
  // trials count 16, 32 and 32 cycles, because after calibration the target
  // can lie more than a band from the first trial. The end checks count 128,
  // so that a mismatch of the replica release path moves range_fail least.
  // A target more than about 75 fine LSB beyond an end then wraps, which only
  // a reference far outside its range can give.
  logic [7:0] cycles_m;
  always_comb
    case (kind)
      COARSE_SAR:
        case (bit_index)
          3'd4:    cycles_m = 8'd2;
          3'd3:    cycles_m = 8'd4;
          3'd0:    cycles_m = 8'd16;
          default: cycles_m = 8'd8;
        endcase
      FINE_SAR:   cycles_m = bit_index == 3'd2 ? 8'd16 : 8'd32;
      MARGIN:     cycles_m = 8'd32;
      default:    cycles_m = 8'd128;
    endcase

  // TRIAL CODES
  logic [4:0] trial_band;
  logic [2:0] trial_segment;

  assign trial_band    = band | 5'(1 << bit_index);
  assign trial_segment = segment | 3'(1 << bit_index);

  // FINE RESULT
  // The kept segment holds the target between its trial code and the next
  // one, so the loop starts at the middle of that span.
  logic [2:0] final_segment;
  logic [7:0] centre;
  logic [6:0] position, margin_fine;
  logic       near_top, near_bottom, opposite_end;

  assign final_segment   = slow ? trial_segment : segment;
  assign centre          = {1'b0, final_segment, 4'd0} + 8'd16;
  assign position        = centre > 8'd127 ? 7'd127 : centre[6:0];
  assign near_top        = position > 7'(127 - MOVE_MARGIN);
  assign near_bottom     = position < 7'(MOVE_MARGIN);
  assign opposite_end    = saved && (moved_up ? near_bottom : near_top);

  // Both bands hold a target in their overlap. The upper band has the larger
  // margin when the target lies above the middle of the overlap, which is
  // half the overlap above its fine code 0.
  assign margin_fine     = (7'd127 - band_step) >> 1;

  // SEQUENCE
  logic read;
  assign read = state == COUNT && count == cycles_m;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      kind       <= COARSE_SAR;
      bit_index  <= '0;
      count      <= '0;
      band       <= '0;
      segment    <= '0;
      moves      <= '0;
      moved_up   <= 1'b0;
      saved      <= 1'b0;
      saved_band <= '0;
      saved_fine <= '0;
      result_fine <= '0;
      coarse     <= '0;
      fine       <= 7'(CAL_FINE);
      done       <= 1'b0;
      range_fail <= 1'b0;
    end else if (abort) begin
      state      <= IDLE;
      done       <= 1'b0;
      range_fail <= 1'b0;
    end else begin
      done  <= 1'b0;
      count <= count + 8'd1;

      case (state)
        IDLE:
          if (start_coarse) begin
            state      <= HOLD;
            kind       <= COARSE_SAR;
            bit_index  <= 3'd4;
            count      <= '0;
            band       <= '0;
            coarse     <= 5'd16;
            fine       <= 7'(COARSE_FINE);
            range_fail <= 1'b0;
          end else if (start_fine) begin
            state     <= HOLD;
            kind      <= FINE_SAR;
            bit_index <= 3'd2;
            count     <= '0;
            band      <= coarse;
            segment   <= '0;
            moves     <= '0;
            saved     <= 1'b0;
            fine      <= 7'd72;
          end

        HOLD:
          if (count == 8'(HOLD_CYCLES - 1)) begin
            state <= COUNT;
            count <= '0;
          end

        COUNT:
          if (read) begin
            state <= HOLD;
            count <= '0;
            case (kind)
              COARSE_SAR: begin
                if (bit_index != 3'd0) begin
                  band      <= slow ? trial_band : band;
                  bit_index <= bit_index - 3'd1;
                  coarse    <= (slow ? trial_band : band) | 5'(1 << (bit_index - 3'd1));
                end else begin
                  state  <= IDLE;
                  band   <= slow ? trial_band : band;
                  coarse <= slow ? trial_band : band;
                  fine   <= 7'(CAL_FINE);
                  done   <= 1'b1;
                end
              end

              FINE_SAR: begin
                if (bit_index != 3'd0) begin
                  segment   <= final_segment;
                  bit_index <= bit_index - 3'd1;
                  fine      <= {final_segment | 3'(1 << (bit_index - 3'd1)), 4'd8};
                end else if (opposite_end) begin
                  kind        <= MARGIN;
                  result_fine <= position;
                  coarse      <= moved_up ? band : saved_band;
                  fine        <= margin_fine;
                end else if (near_top && band != 5'd31 && moves != 2'(MAX_MOVES)) begin
                  saved      <= 1'b1;
                  saved_band <= band;
                  saved_fine <= position;
                  moved_up   <= 1'b1;
                  moves      <= moves + 2'd1;
                  band       <= band + 5'd1;
                  coarse     <= band + 5'd1;
                  segment    <= '0;
                  bit_index  <= 3'd2;
                  fine       <= 7'd72;
                end else if (near_bottom && band != 5'd0 && moves != 2'(MAX_MOVES)) begin
                  saved      <= 1'b1;
                  saved_band <= band;
                  saved_fine <= position;
                  moved_up   <= 1'b0;
                  moves      <= moves + 2'd1;
                  band       <= band - 5'd1;
                  coarse     <= band - 5'd1;
                  segment    <= '0;
                  bit_index  <= 3'd2;
                  fine       <= 7'd72;
                end else if (band == 5'd31 && final_segment == 3'd7) begin
                  kind    <= END_TOP;
                  segment <= final_segment;
                  fine    <= 7'd127;
                end else if (band == 5'd0 && final_segment == 3'd0) begin
                  kind    <= END_BOTTOM;
                  segment <= final_segment;
                  fine    <= 7'd0;
                end else begin
                  state <= IDLE;
                  fine  <= position;
                  done  <= 1'b1;
                end
              end

              MARGIN: begin
                state <= IDLE;
                done  <= 1'b1;
                if (slow == moved_up) begin
                  coarse <= band;
                  fine   <= result_fine;
                end else begin
                  coarse <= saved_band;
                  fine   <= saved_fine;
                end
              end

              // The end segment is kept, and range_fail tells that the target
              // lies beyond the last code of the range.
              END_TOP: begin
                state      <= IDLE;
                range_fail <= slow;
                fine       <= 7'd127;
                done       <= 1'b1;
              end

              default: begin
                state      <= IDLE;
                range_fail <= !slow;
                fine       <= 7'd16;
                done       <= 1'b1;
              end
            endcase
          end

        default:
          state <= IDLE;
      endcase
    end
  end

  // OUTPUT FLOPS
  // SEARCH and the divider reset leave from flops of their own, because a
  // decode of the state can glitch while two state bits change. SEARCH falls
  // one cycle after the last trial, with the divider still in reset.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      searching <= 1'b0;
      div_rst   <= 1'b1;
    end else if (abort) begin
      searching <= 1'b0;
      div_rst   <= 1'b1;
    end else begin
      if (state == IDLE && (start_coarse || start_fine))
        searching <= 1'b1;
      else if (done)
        searching <= 1'b0;
      div_rst <= !((state == HOLD && count == 8'(HOLD_CYCLES - 1)) || (state == COUNT && !read));
    end

endmodule
