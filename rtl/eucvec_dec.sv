// eucvec_dec: registered phase-word decoder of the eucvec vector modulator.
//
// The phase word PH = k = 16q + m (quadrant q, m = 0..15) asks for an output phase of
// k x 5.625 deg. The decoder gives the I and Q DACs their codes CI and CQ from the generated table
// T[0..16] (rtl/eucvec_table.svh, written by scripts/table.py), and each axis one tail route of
// three (P, N, or T to the ITEST pin), at most one on:
//   q=0: CI = T[m]    on EIP, CQ = T[16-m] on EQP     (I +, Q +)
//   q=1: CI = T[16-m] on EIN, CQ = T[m]    on EQP     (I -, Q +)
//   q=2: CI = T[m]    on EIN, CQ = T[16-m] on EQN     (I -, Q -)
//   q=3: CI = T[16-m] on EIP, CQ = T[m]    on EQN     (I +, Q -)
// An axis at code 0 (T[16]) in normal mode has no route on: the core then holds its tail at VDDC,
// so its pair stays cut off rather than float on a route with no current. In test mode (TM = 1)
// the axis that TSEL selects (0: I, 1: Q) has its T route alone on, at every code; the other axis
// routes normally, and the codes do not change. Every output is a flip-flop loaded on the rising
// CLK edge that samples PH, TM and TSEL, and holds while the clock is stopped. RSTN low resets the
// outputs at once to state 0 (CI = 127 on EIP, CQ = 0 with no Q route); its release passes through
// a two-flop synchroniser, so the first word loads on the third rising edge after RSTN rises.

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
  wire       i_on   = |ci_d;                 // an axis at code 0 routes nowhere in normal mode
  wire       q_on   = |cq_d;

  // Output register: one stage, reset by the synchronised reset.
  logic [6:0] ci_q, cq_q;
  logic [5:0] route_q;  // {EIP, EIN, EIT, EQP, EQN, EQT}
  always_ff @(posedge CLK or negedge rstn_sync) begin
    if (!rstn_sync) begin
      ci_q    <= CI_RST;
      cq_q    <= CQ_RST;
      route_q <= 6'b100_000;
    end else begin
      ci_q    <= ci_d;
      cq_q    <= cq_d;
      route_q <= {~test_i & i_on & ~i_neg, ~test_i & i_on & i_neg, test_i,
                  ~test_q & q_on & ~q_neg, ~test_q & q_on & q_neg, test_q};
    end
  end

  assign {CI, CQ, EIP, EIN, EIT, EQP, EQN, EQT} = {ci_q, cq_q, route_q};

endmodule
