// eucvec_dec_vectors_tb: short Icarus check of rtl/eucvec_dec.sv against the generated
// per-state vectors (benches/eucvec_vectors.csv, written by scripts/table.py), plus a
// stopped-clock reset case.
//
//   iverilog -g2012 -I rtl -o build/dec_tb.vvp rtl/eucvec_dec.sv tb/eucvec_dec_vectors_tb.sv
//   vvp -n build/dec_tb.vvp [+vectors=benches/eucvec_vectors.csv]
//
// Vectors: each row (k, tm, tsel) is applied between clock edges; just before the next rising
// edge the outputs must still show the previous row (one register stage), and 1 ns after it
// they must equal the row. Reset: RSTN asserted with the clock stopped must give state 0 at once;
// after release with PH = 20, RESET_EDGES rising edges (the count stated in the decoder's header)
// must load state 20, which then holds with the clock stopped; RESET_EDGES - 1 edges must leave
// state 0. Any X or Z output is a failure. Prints "dec_vectors: N passed, M failed" and ends
// with $fatal on any failure, a missing or short vector file, or an unparsed row.

`timescale 1ns / 1ps

module eucvec_dec_vectors_tb;

  localparam int RESET_EDGES = 3;  // eucvec_dec header: first word loads on the 3rd edge
  localparam int NROWS = 64 * 3;   // k = 0..63 x (tm, tsel) = (0,0), (1,0), (1,1)

  logic       CLK = 1'b0, RSTN, TM = 1'b0, TSEL = 1'b0;  // RSTN unknown until 1 ns
  logic [5:0] PH = 6'd0;
  logic [6:0] CI, CQ;
  logic       EIP, EIN, EIT, EQP, EQN, EQT;

  eucvec_dec dut (.CLK, .RSTN, .PH, .TM, .TSEL, .CI, .CQ, .EIP, .EIN, .EIT, .EQP, .EQN, .EQT);

  // Expected outputs per row, packed {CI, CQ, EIP, EIN, EIT, EQP, EQN, EQT}.
  typedef logic [19:0] outv_t;
  outv_t    exp_out [NROWS];
  int       row_k [NROWS], row_tm [NROWS], row_tsel [NROWS];
  int       nrows = 0;
  int       npass = 0, nfail = 0;

  function automatic outv_t outs();
    return {CI, CQ, EIP, EIN, EIT, EQP, EQN, EQT};
  endfunction

  function automatic string show(outv_t v);
    return $sformatf("ci=%0d cq=%0d eip=%b ein=%b eit=%b eqp=%b eqn=%b eqt=%b",
                     v[19:13], v[12:6], v[5], v[4], v[3], v[2], v[1], v[0]);
  endfunction

  // One check: outputs equal want and carry no X or Z.
  task automatic check(input outv_t want, input string what);
    outv_t got;
    got = outs();
    if ($isunknown(got) || got !== want) begin
      nfail++;
      $display("FAIL %s: got %s, want %s", what, show(got), show(want));
    end else begin
      npass++;
    end
  endtask

  // One rising edge (clock otherwise stopped low): 5 ns high, 5 ns low.
  task automatic edge_();
    #5 CLK = 1'b1;
    #5 CLK = 1'b0;
  endtask

  function automatic int find_row(input int k, input int tm, input int tsel);
    for (int i = 0; i < nrows; i++)
      if (row_k[i] == k && row_tm[i] == tm && row_tsel[i] == tsel) return i;
    return -1;
  endfunction

  // Read the vector file: '#' comment lines, one header line, then rows of 11 decimals.
  task automatic read_vectors(input string path);
    int    fd, n, seen_header;
    string line;
    int    k, tm, tsel, ci, cq, eip, ein, eit, eqp, eqn, eqt;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "dec_vectors: cannot open %s", path);
    seen_header = 0;
    while ($fgets(line, fd) > 0) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      if (!seen_header) begin
        if (line.substr(0, 9) != "k,tm,tsel,") $fatal(1, "dec_vectors: bad header: %s", line);
        seen_header = 1;
        continue;
      end
      n = $sscanf(line, "%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d",
                  k, tm, tsel, ci, cq, eip, ein, eit, eqp, eqn, eqt);
      if (n != 11) $fatal(1, "dec_vectors: unparsed row: %s", line);
      if (nrows >= NROWS) $fatal(1, "dec_vectors: more than %0d rows in %s", NROWS, path);
      row_k[nrows]    = k;
      row_tm[nrows]   = tm;
      row_tsel[nrows] = tsel;
      exp_out[nrows]  = {ci[6:0], cq[6:0], eip[0], ein[0], eit[0], eqp[0], eqn[0], eqt[0]};
      nrows++;
    end
    $fclose(fd);
    if (nrows != NROWS) $fatal(1, "dec_vectors: %0d rows in %s, want %0d", nrows, path, NROWS);
  endtask

  initial begin
    string path;
    int    r0, r20;
    if (!$value$plusargs("vectors=%s", path)) path = "benches/eucvec_vectors.csv";
    read_vectors(path);
    r0  = find_row(0, 0, 0);
    r20 = find_row(20, 0, 0);
    if (r0 < 0 || r20 < 0) $fatal(1, "dec_vectors: rows for states 0 and 20 missing");

    // Power-up: RSTN pulled low at 1 ns gives state 0 without any clock edge.
    #1 RSTN = 1'b0;
    #2 check(exp_out[r0], "reset at power-up, clock stopped");
    RSTN = 1'b1;
    repeat (RESET_EDGES) edge_();

    // Every row, one edge after it is applied; the previous row must hold until that edge.
    for (int i = 0; i < nrows; i++) begin
      PH   = row_k[i][5:0];
      TM   = row_tm[i][0];
      TSEL = row_tsel[i][0];
      #4.5;  // 0.5 ns before the rising edge
      if (i > 0) check(exp_out[i-1], $sformatf("hold before edge, row %0d", i));
      #0.5 CLK = 1'b1;
      #1 check(exp_out[i], $sformatf("k=%0d tm=%0d tsel=%0d", row_k[i], row_tm[i], row_tsel[i]));
      #4 CLK = 1'b0;
    end

    // Stopped clock, reset asserted mid-cycle: state 0 at once.
    PH = 6'd47; TM = 1'b1; TSEL = 1'b1;
    edge_();
    #2 RSTN = 1'b0;
    #0.5 check(exp_out[r0], "async reset with clock stopped");

    // Release, PH = 20, one edge fewer than stated: still state 0, holding.
    #10 RSTN = 1'b1;
    PH = 6'd20; TM = 1'b0; TSEL = 1'b0;
    #10 repeat (RESET_EDGES - 1) edge_();
    #1 check(exp_out[r0], $sformatf("state 0 after %0d edges", RESET_EDGES - 1));
    #500 check(exp_out[r0], "state 0 holds, clock stopped");

    // Reset again, release, exactly the stated edges: state 20, holding with the clock stopped.
    RSTN = 1'b0;
    #10 RSTN = 1'b1;
    #10 repeat (RESET_EDGES) edge_();
    #1 check(exp_out[r20], $sformatf("state 20 after %0d edges", RESET_EDGES));
    PH = 6'd47; TM = 1'b1;  // inputs move, no edge: outputs must hold
    #1000 check(exp_out[r20], "state 20 holds, clock stopped");

    $display("dec_vectors: %0d passed, %0d failed", npass, nfail);
    if (nfail != 0) $fatal(1, "dec_vectors: %0d failed", nfail);
    $finish;
  end

endmodule
