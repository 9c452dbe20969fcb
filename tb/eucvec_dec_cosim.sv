// eucvec_dec_cosim: the decoder as the ngspice d_cosim benches run it (bench model only, never
// synthesised). It instantiates rtl/eucvec_dec.sv, with the same ports in the same order, and
// primes the outputs: d_cosim keeps its record of the last value sent on each output in memory
// that it never initialises, so a first value that happens to equal that record is never sent
// (the pin stays wrong until the bit next changes). Driving every output 1 at 0.5 ns and 0 at
// 1 ns makes each bit differ from the record at least once; from 1.5 ns the outputs are the
// decoder's.
//
//   iverilog -g2012 -I rtl -o build/dec.vvp tb/eucvec_dec_cosim.sv rtl/eucvec_dec.sv

`timescale 1ns / 1ps

module eucvec_dec_cosim (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic [5:0] PH,
    input  logic       TM,
    input  logic       TSEL,
    output logic [6:0] CI,
    output logic [6:0] CQ,
    output logic       EIP,
    output logic       EIN,
    output logic       EIT,
    output logic       EQP,
    output logic       EQN,
    output logic       EQT
);

  logic [6:0] ci, cq;
  logic       eip, ein, eit, eqp, eqn, eqt;

  eucvec_dec dec (.CLK, .RSTN, .PH, .TM, .TSEL, .CI(ci), .CQ(cq), .EIP(eip), .EIN(ein),
                  .EIT(eit), .EQP(eqp), .EQN(eqn), .EQT(eqt));

  logic prime_on = 1'b0;
  logic prime_val = 1'b0;
  initial begin
    #0.5 prime_on = 1'b1; prime_val = 1'b1;
    #0.5 prime_val = 1'b0;
    #0.5 prime_on = 1'b0;
  end

  assign {CI, CQ, EIP, EIN, EIT, EQP, EQN, EQT} =
      prime_on ? {20{prime_val}} : {ci, cq, eip, ein, eit, eqp, eqn, eqt};

endmodule
