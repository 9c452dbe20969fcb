// eucvec_dec_reset_tb: the decoder's reset test (Icarus). Six decoders, one a case, run side by
// side; each starts at power-up with RSTN undriven (X) while the supplies ramp, then RSTN low with
// the clock stopped (an X to 0 change is a falling edge; an RSTN held low from time 0 would give
// the flops no edge in Verilog, though the cells reset on the level).
//   case 0  power-up: state 0 at once and held with the clock stopped; released with the clock
//           stopped, then three edges
//   case 1-4  the clock running through reset, RSTN released 50 and 20 ps before and 20 and 50 ps
//           after a rising edge: state 0 at that edge and the next two edges after RSTN rose, the
//           word on the third
//   case 5  reset in the middle of a word sequence, the last word in test mode: asserted between
//           edges and again 20 ps after a rising one, state 0 (no test route) at once, held across
//           edges while low, and the third edge after release loads the word
// From the first RSTN low of a case to its end, every output that is X or Z at a check or at any
// change counts once for that case. The words are checked against the model
// (tb/eucvec_vsum_model.svh, +law=FILE). It ends with
// "eucvec_dec_reset_tb: C cases, N checks, M failed, U unknown outputs"; tb/logic.sh runs it.

`timescale 1ns / 1ps

module eucvec_dec_reset_tb;

  localparam int NCASES = 6;

  logic [NCASES-1:0]   clk = '0, rstn, tm = '0, tsel = '0;  // rstn undriven (X) at first
  logic [6*NCASES-1:0] ph = '0;
  wire  [20*NCASES-1:0] out;

  `include "eucvec_vsum_model.svh"

  bit [19:0]        xmask [NCASES];  // outputs seen X or Z after reset, per case
  bit [NCASES-1:0]  after_reset = '0;
  int               nchecks = 0, nfail = 0;

  function automatic bit [19:0] unknown_bits(input outv_t v);
    bit [19:0] m;
    for (int i = 0; i < 20; i++) m[i] = $isunknown(v[i]);
    return m;
  endfunction

  for (genvar c = 0; c < NCASES; c++) begin : g
    eucvec_dec dut (.CLK(clk[c]), .RSTN(rstn[c]), .PH(ph[6*c +: 6]), .TM(tm[c]), .TSEL(tsel[c]),
                    .CI(out[20*c + 13 +: 7]), .CQ(out[20*c + 6 +: 7]), .EIP(out[20*c + 5]),
                    .EIN(out[20*c + 4]), .EIT(out[20*c + 3]), .EQP(out[20*c + 2]),
                    .EQN(out[20*c + 1]), .EQT(out[20*c]));
    always @(out[20*c +: 20]) if (after_reset[c]) xmask[c] |= unknown_bits(out[20*c +: 20]);
  end

  function automatic outv_t outs(input int c);
    return out[20*c +: 20];
  endfunction

  task automatic fail(input int c, input string what);
    nfail++;
    if (nfail <= 40) $display("FAIL case %0d at %.3f ns: %s", c, $realtime, what);
  endtask

  task automatic check(input int c, input int k, input bit t_m, input bit t_sel, input string when);
    string why;
    if (after_reset[c]) xmask[c] |= unknown_bits(outs(c));
    nchecks++;
    why = word_fault(outs(c), k, t_m, t_sel);
    if (why != "") fail(c, $sformatf("%s: word %0d tm %0d tsel %0d: %s (%s)", when, k, t_m, t_sel, why, show(outs(c))));
  endtask

  task automatic check_state0(input int c, input string when);
    check(c, 0, 1'b0, 1'b0, $sformatf("%s, state 0", when));
    nchecks++;
    if (outs(c) !== {7'd127, 7'd0, 6'b100_000})
      fail(c, $sformatf("%s: state 0 is CI 127 on EIP, CQ 0 with no Q route: %s", when, show(outs(c))));
  endtask

  task automatic set_word(input int c, input int k, input bit t_m, input bit t_sel);
    ph[6*c +: 6] = k[5:0];
    tm[c] = t_m;
    tsel[c] = t_sel;
  endtask

  // The word that edge n of a sequence samples.
  function automatic int word_at(input int n);
    return (37 * n + 21) % 64;
  endfunction

  // Power-up: RSTN undriven for 10 ns while the supplies ramp, then low; no clock edge.
  task automatic powerup(input int c);
    #10 rstn[c] = 1'b0;
    after_reset[c] = 1'b1;
    #0.1 check_state0(c, "100 ps after RSTN fell, clock stopped");
    #100 check_state0(c, "100 ns after RSTN fell, clock stopped");
  endtask

  // Case 0: power-up, release with the clock stopped, then edges each 10 ns.
  task automatic case_powerup(input int c);
    powerup(c);
    #20 rstn[c] = 1'b1;
    #500 check_state0(c, "500 ns after RSTN rose, clock stopped");
    for (int n = 1; n <= 5; n++) begin
      set_word(c, word_at(n), 1'b0, 1'b0);
      #5 clk[c] = 1'b1;
      if (n < 3) #1 check_state0(c, $sformatf("after edge %0d since RSTN rose", n));
      else #1 check(c, word_at(n), 1'b0, 1'b0, $sformatf("after edge %0d since RSTN rose", n));
      #4 clk[c] = 1'b0;
    end
  endtask

  // Cases 1-4: the clock runs from 20 ns after RSTN fell; RSTN rises off_ps from edge 3 (negative:
  // before it). Each edge samples word_at(n), set at the falling edge before it.
  task automatic case_release(input int c, input int off_ps);
    real off;
    int  first;  // the first edge after RSTN rises
    off = off_ps / 1000.0;
    powerup(c);
    #20;
    first = off_ps < 0 ? 3 : 4;
    for (int n = 0; n < 9; n++) begin
      set_word(c, word_at(n), 1'b0, 1'b0);
      if (n == 3 && off_ps < 0) begin
        #(5.0 + off) rstn[c] = 1'b1;
        #(-off) clk[c] = 1'b1;
        #1;
      end else if (n == 3) begin
        #5 clk[c] = 1'b1;
        #(off) rstn[c] = 1'b1;
        #(1.0 - off);
      end else begin
        #5 clk[c] = 1'b1;
        #1;
      end
      if (n < first + 2) check_state0(c, $sformatf("1 ns after edge %0d (release %0d ps from edge 3)", n, off_ps));
      else check(c, word_at(n), 1'b0, 1'b0, $sformatf("1 ns after edge %0d (release %0d ps from edge 3)", n, off_ps));
      #4 clk[c] = 1'b0;
    end
  endtask

  // One running cycle of case c: word k set at the falling edge, a rising edge 5 ns later, then
  // the check 1 ns after it: the word (want_word) or state 0.
  task automatic run_cycle(input int c, input int k, input bit t_m, input bit t_sel, input bit want_word,
                           input string when);
    set_word(c, k, t_m, t_sel);
    #5 clk[c] = 1'b1;
    #1;
    if (want_word) check(c, k, t_m, t_sel, when);
    else check_state0(c, when);
    #4 clk[c] = 1'b0;
  endtask

  // Case 5: words running, then reset asserted between edges with the last word in test mode.
  task automatic case_midsequence(input int c);
    powerup(c);
    #20 rstn[c] = 1'b1;
    for (int n = 0; n < 2; n++) run_cycle(c, word_at(n), 1'b0, 1'b0, 1'b0, "while the synchroniser releases");
    for (int n = 2; n < 8; n++) run_cycle(c, word_at(n), 1'b0, 1'b0, 1'b1, "running");
    run_cycle(c, 45, 1'b1, 1'b1, 1'b1, "running, test mode on Q");
    // RSTN low 3 ns after a falling edge (2 ns before the next rising one)
    set_word(c, word_at(8), 1'b0, 1'b0);
    #3 rstn[c] = 1'b0;
    #0.1 check_state0(c, "100 ps after RSTN fell mid-cycle, test mode word loaded before");
    #1.9 clk[c] = 1'b1;
    #1 check_state0(c, "1 ns after an edge with RSTN low");
    #4 clk[c] = 1'b0;
    run_cycle(c, word_at(9), 1'b0, 1'b0, 1'b0, "RSTN low");
    // release 2 ns after a falling edge: two edges of state 0, the word on the third
    set_word(c, word_at(10), 1'b0, 1'b0);
    #2 rstn[c] = 1'b1;
    #3 clk[c] = 1'b1;
    #1 check_state0(c, "1 ns after edge 1 since RSTN rose mid-sequence");
    #4 clk[c] = 1'b0;
    run_cycle(c, word_at(11), 1'b0, 1'b0, 1'b0, "after edge 2 since RSTN rose mid-sequence");
    for (int n = 12; n < 15; n++) run_cycle(c, word_at(n), 1'b0, 1'b0, 1'b1, "after edge 3 and on since RSTN rose mid-sequence");
    // reset again 20 ps after an edge that loads a test-mode word
    set_word(c, 20, 1'b1, 1'b0);
    #5 clk[c] = 1'b1;
    #0.02 rstn[c] = 1'b0;
    #0.1 check_state0(c, "100 ps after RSTN fell 20 ps after an edge");
    #4.88 clk[c] = 1'b0;
    run_cycle(c, word_at(15), 1'b0, 1'b0, 1'b0, "RSTN low");
    set_word(c, word_at(16), 1'b0, 1'b0);
    #1 rstn[c] = 1'b1;
    #4 clk[c] = 1'b1;
    #1 check_state0(c, "1 ns after edge 1 since RSTN rose again");
    #4 clk[c] = 1'b0;
    run_cycle(c, word_at(17), 1'b0, 1'b0, 1'b0, "after edge 2 since RSTN rose again");
    run_cycle(c, word_at(18), 1'b0, 1'b0, 1'b1, "after edge 3 since RSTN rose again");
  endtask

  initial begin
    string law;
    int    unknown;
    if (!$value$plusargs("law=%s", law)) $fatal(1, "eucvec_dec_reset_tb: no gm law (+law=FILE)");
    read_law(law);
    fork
      case_powerup(0);
      case_release(1, -50);
      case_release(2, -20);
      case_release(3, 20);
      case_release(4, 50);
      case_midsequence(5);
    join
    unknown = 0;
    for (int c = 0; c < NCASES; c++) unknown += $countones(xmask[c]);
    #10 $display("eucvec_dec_reset_tb: %0d cases, %0d checks, %0d failed, %0d unknown outputs",
                 NCASES, nchecks, nfail, unknown);
    $finish;
  end

endmodule
