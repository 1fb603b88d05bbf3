// ------------------------------------------------------------------------------
// bomvar: the gain-code sequencer (latch on strobe, thermometer decode; 100 MHz, vddd)
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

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

  // Thermometer decode, the bit map (bomvar design, 3): bit 0 = 8 units, bit 1 = 6,
  // bit 2 = 4, bit 3 = 3, bit 4 = 2; code k sets the k low bits (the largest segments)
  // of dump_en. Codes 6 and 7 never reach it (refused below).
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

  // Reset synchroniser: asserts with rst_n, releases two edges later, so the first
  // strobe taken after reset is the one on the third rising edge after rst_n rises.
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

  // Make-before-break (one segment a slot, OVERLAP cycles, busy) is not built yet
  // (signoff/pending, sequencer): a changing segment swaps sig_en and dump_en on one edge.
  assign busy = 1'b0;

endmodule
