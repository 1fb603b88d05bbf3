// ------------------------------------------------------------------------------
// bomvar: the gain-word sequencer (latch on strobe, make-before-break; 100 MHz, vddd)
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module bomvar_seq #(
    // 3 cycles, 30 ns at 100 MHz: a make must be complete before its break. In a transient of
    // the switch cell in the macro (bomvar design, 8), a make brought its base net within 10 mV
    // of vb_on in 7 to 17 ns (fast_cold to slow_hot: the selector turns on through a weak
    // pull-down) and took at most 7.3 mV off vb_on, back within 0.2 mV before the next make; a
    // break leaves its rail 20 to 32 ns after its edge and lifts vb_off by at most 12 mV, one
    // slot (40 ns) after the last (the design review, R7). Longer would cost the settling
    // budget: code 0 to 5 is five slots, its last break edge 190 ns after the strobe's and that
    // base net at vb_off by 241 ns at slow_hot, inside 300 ns (bomvar design, 1, code changes).
    parameter int OVERLAP = 3
) (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low
    input  logic       strobe,    // latch the word (code, fine) on this rising edge
    input  logic [2:0] code,      // 0 = maximum gain .. 5 = minimum gain, 3 dB steps
    input  logic [2:0] fine,      // 0 .. 5, 0.5 dB steps within a code
    output logic [4:0] sig_en,    // segment current to the output
    output logic [4:0] dump_en,   // segment current to the supply
    output logic [4:0] fine_en,   // the fine stage's thermometer: fine_en[k] = fine > k
    output logic       busy,      // a change in progress
    output logic       code_err   // last strobe carried code or fine 6 or 7
);

  // Thermometer decode, the bit map (bomvar design, 3): bit 0 = 8 units, bit 1 = 6,
  // bit 2 = 4, bit 3 = 3, bit 4 = 2; code k sets the k low bits (the largest segments)
  // of dump_en. Codes 6 and 7 never reach it (refused below). A code's final enables are
  // dump_of(k) and its complement; two adjacent codes differ in one segment only.
  function automatic logic [4:0] dump_of(input logic [2:0] k);
    case (k)
      3'd0:    return 5'b00000;
      3'd1:    return 5'b00001;
      3'd2:    return 5'b00011;
      3'd3:    return 5'b00111;
      3'd4:    return 5'b01111;
      default: return 5'b11111;
    endcase
  endfunction

  // The fine stage's thermometer (bomvar design, 3): bit k set for fine > k.
  function automatic logic [4:0] therm(input logic [2:0] f);
    case (f)
      3'd0:    return 5'b00000;
      3'd1:    return 5'b00001;
      3'd2:    return 5'b00011;
      3'd3:    return 5'b00111;
      3'd4:    return 5'b01111;
      default: return 5'b11111;
    endcase
  endfunction

  // Reset synchroniser: asserts with rst_n, releases two edges later, so the first
  // strobe taken after reset is the one on the third rising edge after rst_n rises.
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  logic rst_q_n;
  assign rst_q_n = rst_sync[1];

  localparam int CW = $clog2(OVERLAP + 1);

  // A make must come at least one edge before its break.
  if (OVERLAP < 1) begin : g_overlap_check
    $error("bomvar_seq: OVERLAP must be at least 1");
  end

  // A change walks through every code between the old and the new one, one segment a slot of
  // OVERLAP + 1 cycles: the make (enables = the union of two adjacent codes' tables), OVERLAP
  // edges later the break (the next code's table), one edge later the next make. A strobe
  // during a change is taken after it, the last one winning (bomvar design, 8). The fine
  // setting moves on the edge of a change's first slot (its first make), or on the strobe's
  // edge when only fine changes; a fine-only change left pending after a walk moves on the
  // edge after the walk's last break, with busy held until then (FINE).
  typedef enum logic [1:0] {
    IDLE,   // settled on cur
    HOLD,   // a segment in overlap: both of its enables high
    GAP,    // settled on cur, the next slot of the change begins on the next edge
    FINE    // the walk has ended; the pending word's fine setting moves on this edge
  } state_t;

  state_t     state;
  logic [2:0] cur;     // the code whose table the enables hold (in HOLD: the one left)
  logic [2:0] nxt;     // in HOLD: the code being moved to (cur +- 1)
  logic [2:0] tgt;     // the code the running change ends on
  logic [2:0] pend;    // the last valid word strobed during the change: its code
  logic [2:0] pend_f;  // and its fine setting
  logic       pend_v;
  logic [2:0] cur_f;   // the fine setting fine_en holds
  logic [2:0] tgt_f;   // the fine setting of the running change's word
  logic       fine_due;  // the running change's first make has yet to move fine_en
  logic [CW-1:0] cnt;  // edges since the make

  logic valid, take;
  assign valid = (code <= 3'd5) && (fine <= 3'd5);
  assign take  = strobe && valid;

  // One step of the walk from a towards b (a != b).
  function automatic logic [2:0] step(input logic [2:0] a, input logic [2:0] b);
    return (b > a) ? a + 3'd1 : a - 3'd1;
  endfunction

  // The target once the change ends on c: the newest valid strobe, this edge's included.
  logic       next_v;
  logic [2:0] next_c, next_f;
  assign next_v = take || pend_v;
  assign next_c = take ? code : pend;
  assign next_f = take ? fine : pend_f;

  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      sig_en   <= 5'b00000;  // code 5: every segment on the dump path
      dump_en  <= 5'b11111;
      fine_en  <= 5'b00000;  // fine 0
      busy     <= 1'b0;
      code_err <= 1'b0;
      state    <= IDLE;
      cur      <= 3'd5;
      nxt      <= 3'd5;
      tgt      <= 3'd5;
      pend     <= 3'd5;
      pend_f   <= 3'd0;
      pend_v   <= 1'b0;
      cur_f    <= 3'd0;
      tgt_f    <= 3'd0;
      fine_due <= 1'b0;
      cnt      <= '0;
    end else begin
      if (strobe) code_err <= !valid;  // refused: the word is dropped, the enables hold
      case (state)
        IDLE, FINE:
          if (take && code != cur) begin  // make of the first slot, on the strobe's edge
            tgt     <= code;
            tgt_f   <= fine;
            fine_en <= therm(fine);
            cur_f   <= fine;
            nxt     <= step(cur, code);
            sig_en  <= ~dump_of(cur) | ~dump_of(step(cur, code));
            dump_en <= dump_of(cur) | dump_of(step(cur, code));
            cnt     <= CW'(1);
            busy    <= 1'b1;
            pend_v  <= 1'b0;
            state   <= HOLD;
          end else begin  // fine alone, on this edge: the strobe's, or the pending word's
            if (take || state == FINE) begin
              fine_en <= therm(next_f);
              cur_f   <= next_f;
            end
            pend_v <= 1'b0;
            busy   <= 1'b0;
            state  <= IDLE;
          end
        HOLD: begin
          if (take) begin
            pend   <= code;
            pend_f <= fine;
            pend_v <= 1'b1;
          end
          if (cnt == CW'(OVERLAP)) begin  // break: the old enable falls
            sig_en  <= ~dump_of(nxt);
            dump_en <= dump_of(nxt);
            cur     <= nxt;
            if (nxt != tgt) begin
              state <= GAP;
            end else if (next_v && next_c != nxt) begin  // the change ends: take the strobe
              tgt      <= next_c;
              tgt_f    <= next_f;
              fine_due <= 1'b1;  // the next change's first make moves fine_en
              pend_v   <= 1'b0;
              state    <= GAP;
            end else if (next_v && next_f != cur_f) begin  // fine alone is left: next edge
              pend_f <= next_f;
              pend_v <= 1'b0;
              state  <= FINE;
            end else begin
              pend_v <= 1'b0;
              busy   <= 1'b0;
              state  <= IDLE;
            end
          end else begin
            cnt <= cnt + CW'(1);
          end
        end
        default: begin  // GAP: make of the next slot
          if (take) begin
            pend   <= code;
            pend_f <= fine;
            pend_v <= 1'b1;
          end
          if (fine_due) begin
            fine_en  <= therm(tgt_f);
            cur_f    <= tgt_f;
            fine_due <= 1'b0;
          end
          nxt     <= step(cur, tgt);
          sig_en  <= ~dump_of(cur) | ~dump_of(step(cur, tgt));
          dump_en <= dump_of(cur) | dump_of(step(cur, tgt));
          cnt     <= CW'(1);
          state   <= HOLD;
        end
      endcase
    end

endmodule
