`timescale 1ns / 1ps
// bomvar_seq: gain-code sequencer of the bomvar 24 GHz variable-gain LNA.
//
// Bit map of sig_en[4:0] and dump_en[4:0] (the only place it is defined in
// the RTL): bit 0 = 8-unit segment, bit 1 = 6, bit 2 = 4, bit 3 = 3,
// bit 4 = 2 units; a fixed share of 5 units is always on the signal path.
// Code k (0..5) puts the k largest segments on the dump path:
//
//   code  sig_en  dump_en  units on (of 28)
//    0    11111   00000    28   maximum gain
//    1    11110   00001    20
//    2    11100   00011    14
//    3    11000   00111    10
//    4    10000   01111     7
//    5    00000   11111     5   minimum gain; reset and power-up state
//
// Timing: clk 100 MHz, vddd 1.2 V, sg13g2 standard cells. strobe and code
// are synchronous to clk. rst_n is asynchronous: it asserts at once and is
// released through a two-flop synchroniser, so the first strobe taken after
// reset is the one on the third rising edge after rst_n rises.
//
// Behaviour: reset gives code 5 (every segment on dump), code_err low. On a
// rising edge with strobe high, codes 0..5 are taken and clear code_err;
// codes 6 and 7 are refused: the outputs hold and code_err rises and stays
// high until the next valid strobe. Strobe low: nothing changes, whatever
// code does. All outputs come straight from flops.
//
// NOT BUILT YET: make-before-break (raise the new enable, wait OVERLAP
// cycles, drop the old, one segment per slot, busy high meanwhile). In this
// cut every changing segment swaps sig_en and dump_en on the same edge and
// busy is tied 0. sig_en[i] | dump_en[i] holds in every cycle, reset
// included, because every state is complementary and reset is all-dump;
// but within the edge nothing yet stops a segment being briefly on neither
// path (only the switch cell's own invariant guards that, finding R6).

module bomvar_seq (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low
    input  logic       strobe,    // latch code on this rising edge
    input  logic [2:0] code,      // 0 = maximum gain .. 5 = minimum gain
    output logic [4:0] sig_en,    // segment current to the output
    output logic [4:0] dump_en,   // segment current to the supply
    output logic       busy,      // make-before-break in progress (tied 0)
    output logic       code_err   // last strobe carried code 6 or 7
);

  // Thermometer decode: code k sets the k low bits (largest segments) of
  // dump_en. Codes 6 and 7 never reach it (refused below).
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

  // Reset synchroniser: asserts with rst_n, releases two edges later.
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  logic rst_q_n;
  assign rst_q_n = rst_sync[1];

  logic valid;
  assign valid = (code <= 3'd5);

  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      sig_en   <= 5'b00000;  // code 5: all on dump
      dump_en  <= 5'b11111;
      code_err <= 1'b0;
    end else if (strobe) begin
      if (valid) begin
        dump_en  <= dump_of(code);
        sig_en   <= ~dump_of(code);
        code_err <= 1'b0;
      end else begin
        code_err <= 1'b1;    // refused: sig_en, dump_en hold
      end
    end

  assign busy = 1'b0;  // make-before-break not built yet

endmodule
