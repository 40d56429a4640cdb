// =============================================================================
// sar_trim.sv: power-up offset search of the sense amplifier
// =============================================================================
// After reset the SA's decision is taken once at code 0 (sign), then once for
// each of the magnitude bits 8, 4, 2, 1 on that sign's side, with the half unit
// on the opposite side so the search rounds instead of truncating. fire marks
// the cycle whose decision counts, one cycle high and one low; the column fires
// the SA from wle in every cycle, as in reads, so the search decides under a
// read's sense-enable timing. dec is sampled on the edge that ends the fire
// cycle, the code changes on that edge and settles for a whole cycle.
//
//   dec = 1: v(dl) > v(dlb) won at equal inputs, V_os < 0, code goes up (tn)
//   dec = 0: V_os > 0, code goes down (tp)
//   code +c: tn = c, tp = 0;  code -c: tp = c, tn = 0
//
// Cycles from reset release to done: 1 settle + 5 x 2 decisions = 11.
// dec comes from a static latch that settles up to 1.63 ns after wle rises in
// a read (ss_cold, 125 C) and holds until the next decision, so it is sampled
// about 8 ns after it settles and needs no synchroniser.

`timescale 1ns / 1ps

module sar_trim (
  input  logic       clk,
  input  logic       rst_n,   // asynchronous, active low
  input  logic       dec,     // SA decision (outlatch dout)
  output logic       cal,     // calibration in progress
  output logic       fire,    // SA fire request, one cycle
  output logic [3:0] tp,      // trim code, negative side
  output logic [3:0] tn,      // trim code, positive side
  output logic       hp,      // half unit, moves V_os down
  output logic       hn,      // half unit, moves V_os up
  output logic       done
);

  typedef enum logic [1:0] {SETTLE, FIRE, GAP, DONE} state_t;

  state_t      state;
  logic [2:0]  trial;   // 0: sign, 1..4: magnitude bits 8, 4, 2, 1
  logic        pos;     // sign found at code 0: 1 = positive code
  logic [3:0]  mag;     // code magnitude under trial (kept bits + trial bit)

  // ---- Next magnitude after a decision ---------------------------------------
  logic [3:0]  bit_now;     // bit under trial
  logic [3:0]  mag_kept;    // magnitude after this decision
  logic [3:0]  mag_next;    // kept + next trial bit
  logic        pos_next;

  always_comb begin
    bit_now  = 4'b1000 >> (trial - 3'd1);
    pos_next = (trial == 3'd0) ? dec : pos;
    if (trial == 3'd0)
      mag_kept = 4'd0;
    else if (dec == pos)              // not flipped: keep the bit
      mag_kept = mag;
    else
      mag_kept = mag & ~bit_now;
    mag_next = (trial == 3'd4) ? mag_kept : (mag_kept | (4'b1000 >> trial));
  end

  // ---- Sequencer -------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SETTLE;
      trial <= 3'd0;
      pos   <= 1'b0;
      mag   <= 4'd0;
      cal   <= 1'b1;
      fire  <= 1'b0;
      tp    <= 4'd0;
      tn    <= 4'd0;
      hp    <= 1'b0;
      hn    <= 1'b0;
      done  <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin                 // one cycle for the trim bias
          fire  <= 1'b1;
          state <= FIRE;
        end
        FIRE: begin                   // sample dec, set the next code
          fire  <= 1'b0;
          pos   <= pos_next;
          mag   <= mag_next;
          tn    <= pos_next ? mag_next : 4'd0;
          tp    <= pos_next ? 4'd0 : mag_next;
          hp    <= pos_next;          // half unit opposite to the sign
          hn    <= ~pos_next;
          trial <= trial + 3'd1;
          state <= GAP;
        end
        GAP: begin                    // SA reset cycle
          if (trial == 3'd5) begin
            cal   <= 1'b0;
            hp    <= 1'b0;
            hn    <= 1'b0;
            done  <= 1'b1;
            state <= DONE;
          end else begin
            fire  <= 1'b1;
            state <= FIRE;
          end
        end
        default: ;                    // DONE: code held until reset
      endcase
    end
  end

endmodule
