// ------------------------------------------------------------------------------
// bomvar: the sequencer with one input and one output vector, for ngspice's d_cosim
// ------------------------------------------------------------------------------
// d_cosim maps its node lists onto the module's ports in order, a vector's most
// significant bit first; one vector each way keeps that order whatever the
// co-simulator (Verilator's wrapper reorders separate ports). The sequencer
// itself is logic/bomvar_seq.sv with its own OVERLAP.
`timescale 1ns / 1ps

module bomvar_seq_cosim (
    input  logic [8:0]  pins_in,   // clk, rst_n, strobe, code[2:0], fine[2:0]
    output logic [16:0] pins_out   // sig_en[4:0], dump_en[4:0], fine_en[4:0], busy, code_err
);

  logic [4:0] sig_en, dump_en, fine_en;
  logic       busy, code_err;

  bomvar_seq seq (
      .clk     (pins_in[8]),
      .rst_n   (pins_in[7]),
      .strobe  (pins_in[6]),
      .code    (pins_in[5:3]),
      .fine    (pins_in[2:0]),
      .sig_en  (sig_en),
      .dump_en (dump_en),
      .fine_en (fine_en),
      .busy    (busy),
      .code_err(code_err)
  );

  assign pins_out = {sig_en, dump_en, fine_en, busy, code_err};

endmodule
