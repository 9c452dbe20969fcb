// eucvec_dec: registered phase-word decoder of the eucvec vector modulator.
//
// Maps the 6-bit phase word PH = k = 16q + m (quadrant q, m = 0..15; the output phase advances
// by k x 5.625 deg) to the two 7-bit DAC codes CI, CQ and the one-hot tail routes of each axis
// (EIP EIN EIT, EQP EQN EQT). T[j], j = 0..16, is the generated table (rtl/eucvec_table.svh,
// written by scripts/table.py): the code whose axis transconductance is cos(j x 5.625 deg) of
// full scale, T[0] = 127, T[16] = 0.
//   q=0: CI = T[m]    on EIP, CQ = T[16-m] on EQP     (I +, Q +)
//   q=1: CI = T[16-m] on EIN, CQ = T[m]    on EQP     (I -, Q +)
//   q=2: CI = T[m]    on EIN, CQ = T[16-m] on EQN     (I -, Q -)
//   q=3: CI = T[16-m] on EIP, CQ = T[m]    on EQN     (I +, Q -)
// Test mode (TM = 1): the axis TSEL selects (0: I, 1: Q) has its ET route alone on (EP, EN off),
// sending that DAC to ITEST; the other axis routes normally. Codes do not depend on TM. An axis at
// code 0 still routes as its quadrant says, so every axis always has exactly one route on.
//
// Timing. PH, TM and TSEL are synchronous to CLK. Every output is a flip-flop loaded on the
// rising CLK edge that samples PH, TM and TSEL: one register stage, outputs change just after
// that edge and hold while the clock is stopped.
//
// Reset. RSTN low clears at once (asynchronously, no clock needed) the two-flop reset
// synchroniser and, through it, every output flop, to state 0 with test routing off:
// CI = T[0] = 127 on EIP, CQ = T[16] = 0 on EQP, EIT = EQT = 0. RSTN's release passes through the
// synchroniser (rst_meta, then rstn_sync), and only rstn_sync releases the output flops, so all
// the outputs of an element leave reset at the same edge, well clear of it (a full clock period
// of recovery), however near an edge RSTN rises.
// Rising CLK edges after RSTN rises (RSTN high a recovery time before edge 1):
//   edge 1: rst_meta <= 1
//   edge 2: rstn_sync <= 1 (the output flops are still held in reset at this edge)
//   edge 3: the output flops load the word PH, TM, TSEL sampled at edge 3.
// So the first word loads on the THIRD rising edge after RSTN rises; after two edges the outputs
// still show state 0. A release inside edge 1's recovery window may resolve one edge later (the
// word then loads on edge 4); with PH, TM, TSEL held over edges 3 and 4, every element shows the
// same state from edge 4 on. With the clock stopped the outputs hold, in reset or not.
// Power-up in simulation: an RSTN that is low from time 0 gives no falling edge, so the outputs
// are unknown until the first rising CLK edge (which then resets them) or a falling RSTN edge.
// EUCVEC_COSIM (defined only for the ngspice d_cosim benches, never for synthesis) adds a
// simulation-only output prime at 0.5-1.5 ns; see the block at the end.

`timescale 1ns / 1ps

module eucvec_dec (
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

  `include "eucvec_table.svh"

  // Reset state: state 0, normal routing.
  localparam logic [6:0] CI_RST = eucvec_t(5'd0);
  localparam logic [6:0] CQ_RST = eucvec_t(5'd16);

  // Two-flop reset synchroniser: asynchronous assertion, synchronous release.
  logic rst_meta, rstn_sync;
  always_ff @(posedge CLK or negedge RSTN) begin
    if (!RSTN) begin
      rst_meta  <= 1'b0;
      rstn_sync <= 1'b0;
    end else begin
      rst_meta  <= 1'b1;
      rstn_sync <= rst_meta;
    end
  end

  // Next state from the word (combinational).
  wire [1:0] q      = PH[5:4];
  wire [3:0] m      = PH[3:0];
  wire [4:0] j_dir  = {1'b0, m};             // m
  wire [4:0] j_cmp  = 5'd16 - {1'b0, m};     // 16 - m
  wire       swap   = q[0];                  // q odd: CI takes T[16-m], CQ takes T[m]
  wire       i_neg  = q[1] ^ q[0];           // I axis negative in q = 1, 2
  wire       q_neg  = q[1];                  // Q axis negative in q = 2, 3
  wire       test_i = TM & ~TSEL;            // test mode on the I DAC
  wire       test_q = TM & TSEL;             // test mode on the Q DAC
  wire [6:0] ci_d   = eucvec_t(swap ? j_cmp : j_dir);
  wire [6:0] cq_d   = eucvec_t(swap ? j_dir : j_cmp);

  // Output register: one stage, reset by the synchronised reset.
  logic [6:0] ci_q, cq_q;
  logic [5:0] route_q;  // {EIP, EIN, EIT, EQP, EQN, EQT}
  always_ff @(posedge CLK or negedge rstn_sync) begin
    if (!rstn_sync) begin
      ci_q    <= CI_RST;
      cq_q    <= CQ_RST;
      route_q <= 6'b100_100;
    end else begin
      ci_q    <= ci_d;
      cq_q    <= cq_d;
      route_q <= {~test_i & ~i_neg, ~test_i & i_neg, test_i,
                  ~test_q & ~q_neg, ~test_q & q_neg, test_q};
    end
  end

`ifdef EUCVEC_COSIM
  // Simulation only, for the ngspice d_cosim benches (iverilog -DEUCVEC_COSIM); never
  // synthesised. d_cosim leaves its record of the last value sent on each output uninitialised,
  // so a first value that happens to equal that garbage is never sent (a bit is lost until it
  // next changes). Driving every output 1 at 0.5 ns and 0 at 1 ns makes each bit differ from the
  // record at least once; from 1.5 ns the outputs are the flops.
  logic       prime_on = 1'b0;
  logic       prime_val = 1'b0;
  initial begin
    #0.5 prime_on = 1'b1; prime_val = 1'b1;
    #0.5 prime_val = 1'b0;
    #0.5 prime_on = 1'b0;
  end
  assign {CI, CQ, EIP, EIN, EIT, EQP, EQN, EQT} =
      prime_on ? {20{prime_val}} : {ci_q, cq_q, route_q};
`else
  assign {CI, CQ, EIP, EIN, EIT, EQP, EQN, EQT} = {ci_q, cq_q, route_q};
`endif

endmodule
