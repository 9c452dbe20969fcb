// eucvec_dec_tb: the decoder's self-checking bench (Icarus), around the behavioural model of the
// vector sum (tb/eucvec_vsum_model.svh; its gm law from the file given as +law=FILE).
//
// It checks, at 100 MHz with the word changed at the falling edge:
//   - every word k = 0..63, in order and again scattered: no X or Z, at most one route on each
//     axis, as the quadrant asks, and none on an axis at code 0, and the weight phase within half a
//     step of k x 5.625 deg;
//   - test mode on either axis for every word: that axis's T route alone on, at every code, the
//     other axis on its normal route, both codes as in normal mode;
//   - the clock stopped between words (low, and once high): the outputs hold while the inputs
//     move, and load the word on the edge that samples it; throughout, no output moves except at
//     a rising CLK edge;
//   - reset: RSTN undriven, then low with the clock stopped, gives state 0 (CI = 127, CQ = 0, no
//     test route) at once; after RSTN rises, the word sampled at the third rising edge loads, and
//     the first two edges leave state 0.
// It ends with "eucvec_dec_tb: N checks, M failed; largest weight phase error E deg (word K)"
// (E over every normal-mode check with known outputs); a missing or garbled law file stops it with
// $fatal. tb/logic.sh compiles and runs it:
//   iverilog -g2012 -I rtl -I tb -o build/logic/dec_tb.vvp tb/eucvec_dec_tb.sv rtl/eucvec_dec.sv
//   vvp -n build/logic/dec_tb.vvp +law=tests/cases/eucvec_gm_law_tt.csv

`timescale 1ns / 1ps

module eucvec_dec_tb;

  logic       CLK = 1'b0, RSTN, TM = 1'b0, TSEL = 1'b0;  // RSTN undriven (X) until 10 ns
  logic [5:0] PH = 6'd0;
  logic [6:0] CI, CQ;
  logic       EIP, EIN, EIT, EQP, EQN, EQT;

  eucvec_dec dut (.CLK, .RSTN, .PH, .TM, .TSEL, .CI, .CQ, .EIP, .EIN, .EIT, .EQP, .EQN, .EQT);

  `include "eucvec_vsum_model.svh"

  outv_t normal [64];       // each word's outputs in normal mode, once checked
  bit    have_normal [64];
  int    nchecks = 0, nfail = 0;
  real   worst_err = 0.0;
  int    worst_k = 0;

  function automatic outv_t outs();
    return {CI, CQ, EIP, EIN, EIT, EQP, EQN, EQT};
  endfunction

  task automatic fail(input string what);
    nfail++;
    if (nfail <= 40) $display("FAIL at %.3f ns: %s", $realtime, what);
  endtask

  // Word k's outputs (test bits tm, tsel) against the model; in test mode, also against the same
  // word's outputs in normal mode.
  task automatic check(input int k, input bit tm, input bit tsel, input string when);
    outv_t v;
    string why;
    real   e;
    v = outs();
    nchecks++;
    if (!tm && !$isunknown(v)) begin
      e = phase_error_deg(v, k);
      if (e < 0) e = -e;
      if (e > worst_err) begin
        worst_err = e;
        worst_k = k;
      end
    end
    why = word_fault(v, k, tm, tsel);
    if (why != "") begin
      fail($sformatf("%s: word %0d tm %0d tsel %0d: %s (%s)", when, k, tm, tsel, why, show(v)));
      return;
    end
    if (!tm) begin
      if (have_normal[k] && v !== normal[k])
        fail($sformatf("%s: word %0d gave %s, before %s", when, k, show(v), show(normal[k])));
    end else if (!have_normal[k]) begin
      fail($sformatf("%s: word %0d in test mode before its normal mode was seen", when, k));
    end else begin
      if (v[19:6] !== normal[k][19:6])
        fail($sformatf("%s: word %0d tm 1 tsel %0d changed the codes: %s, normal %s", when, k, tsel,
                       show(v), show(normal[k])));
      if (!tsel && v[2:0] !== normal[k][2:0])
        fail($sformatf("%s: word %0d, test on I moved the Q routes: %s, normal %s", when, k,
                       show(v), show(normal[k])));
      if (tsel && v[5:3] !== normal[k][5:3])
        fail($sformatf("%s: word %0d, test on Q moved the I routes: %s, normal %s", when, k,
                       show(v), show(normal[k])));
    end
  endtask

  task automatic check_state0(input string when);
    check(0, 0, 0, when);
    nchecks++;
    if (CI !== 7'd127 || CQ !== 7'd0) fail($sformatf("%s: state 0 is CI 127, CQ 0: %s", when, show(outs())));
  endtask

  task automatic check_hold(input outv_t want, input string when);
    nchecks++;
    if (outs() !== want) fail($sformatf("%s: %s, held %s", when, show(outs()), show(want)));
  endtask

  // While watch is on, an output that moves more than 0.5 ns after the last rising CLK edge fails.
  realtime last_edge = -1.0e9;
  bit      watch = 1'b0;
  always @(posedge CLK) last_edge = $realtime;
  always @(CI, CQ, EIP, EIN, EIT, EQP, EQN, EQT)
    if (watch && $realtime - last_edge > 0.5)
      fail($sformatf("outputs moved with no clock edge (last edge at %.3f ns): %s", last_edge, show(outs())));

  // One 10 ns cycle: the word set with the clock low, a rising edge 5 ns later, the clock low
  // again 5 ns after that. Before the edge the outputs must still be prev (when hold is set).
  task automatic cycle(input int k, input bit tm, input bit tsel, input bit hold, input outv_t prev);
    PH = k[5:0];
    TM = tm;
    TSEL = tsel;
    #4.5;
    if (hold) check_hold(prev, $sformatf("0.5 ns before the edge that loads word %0d", k));
    #0.5 CLK = 1'b1;
    #1 check(k, tm, tsel, "1 ns after its edge");
    #4 CLK = 1'b0;
  endtask

  // Word k after the clock stopped low for stop_ns, the inputs moving to other words meanwhile.
  task automatic stopped_word(input int k, input bit tm, input bit tsel, input real stop_ns);
    outv_t held;
    held = outs();
    for (int i = 1; i <= 3; i++) begin
      #(stop_ns / 4.0);
      PH = PH + 6'd23 * i[5:0];
      TM = ~TM;
      TSEL = TSEL ^ i[0];
      #1 check_hold(held, $sformatf("clock stopped %.0f ns, inputs moved", stop_ns));
    end
    cycle(k, tm, tsel, 1'b1, held);
  endtask

  initial begin
    string law;
    outv_t held;
    int    k;
    if (!$value$plusargs("law=%s", law)) $fatal(1, "eucvec_dec_tb: no gm law (+law=FILE)");
    read_law(law);

    // Power-up: RSTN undriven while the supplies ramp, then low with the clock stopped.
    #10 RSTN = 1'b0;
    #1 check_state0("RSTN low 1 ns, no clock edge yet");
    #100 check_state0("RSTN low 101 ns, no clock edge yet");

    // Release 4 ns before edge 1; words 11, 22, 37 set before edges 1, 2, 3: edges 1 and 2 leave
    // state 0, edge 3 loads 37.
    #4 RSTN = 1'b1;
    PH = 6'd11;
    #5 CLK = 1'b1;
    #1 check_state0("1 ns after the first edge after RSTN rose");
    #4 CLK = 1'b0;
    PH = 6'd22;
    #5 CLK = 1'b1;
    #1 check_state0("1 ns after the second edge after RSTN rose");
    #4 CLK = 1'b0;
    cycle(37, 1'b0, 1'b0, 1'b1, outs());

    // Every word in order (from 37 to 0, ..., 63, then 0 again), then scattered.
    watch = 1'b1;
    for (int i = 0; i < 64; i++) begin
      held = outs();
      cycle(i, 1'b0, 1'b0, 1'b1, held);
      normal[i] = outs();
      have_normal[i] = 1'b1;
    end
    for (int i = 0; i <= 64; i++) begin
      k = (37 * i + 5) % 64;
      held = outs();
      cycle(k, 1'b0, 1'b0, 1'b1, held);
    end

    // Test mode on I, back to normal, test mode on Q, for every word.
    for (int i = 0; i < 64; i++) begin
      held = outs();
      cycle(i, 1'b1, 1'b0, 1'b1, held);
      held = outs();
      cycle(i, 1'b0, 1'b0, 1'b1, held);
      held = outs();
      cycle(i, 1'b1, 1'b1, 1'b1, held);
    end

    // The clock stopped low between words, for 50 ns to 20 us.
    stopped_word(0, 1'b0, 1'b0, 50.0);
    stopped_word(15, 1'b0, 1'b0, 200.0);
    stopped_word(16, 1'b0, 1'b0, 1000.0);
    stopped_word(31, 1'b0, 1'b0, 20000.0);
    stopped_word(32, 1'b1, 1'b0, 500.0);
    stopped_word(47, 1'b0, 1'b0, 300.0);
    stopped_word(48, 1'b1, 1'b1, 2000.0);
    stopped_word(63, 1'b0, 1'b0, 100.0);
    stopped_word(0, 1'b0, 1'b0, 5000.0);

    // The clock stopped high for 1 us after loading word 9, the inputs moving; nothing loads at
    // the falling edge, and word 52 loads at the next rising one.
    PH = 6'd9;
    TM = 1'b0;
    TSEL = 1'b0;
    #5 CLK = 1'b1;
    #1 check(9, 1'b0, 1'b0, "1 ns after its edge");
    held = outs();
    PH = 6'd52;
    TM = 1'b1;
    #500 check_hold(held, "clock stopped high 500 ns, inputs moved");
    TM = 1'b0;
    #500 CLK = 1'b0;
    #1 check_hold(held, "1 ns after the falling edge");
    #4 CLK = 1'b1;
    #1 check(52, 1'b0, 1'b0, "1 ns after its edge, following a stop with the clock high");
    #4 CLK = 1'b0;

    #10 $display("eucvec_dec_tb: %0d checks, %0d failed; largest weight phase error %.4f deg (word %0d)",
                 nchecks, nfail, worst_err, worst_k);
    $finish;
  end

endmodule
