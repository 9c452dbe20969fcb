// eucvec_vsum_model: behavioural model of the vector sum, and the check of one word's decoder
// outputs against it and against the routes that its quadrant asks for. Included inside a bench
// module (tb/eucvec_dec_tb.sv, tb/eucvec_dec_reset_tb.sv).
//
// An axis's weight is its route's sign times its pairs' transconductance at the DAC's tail current:
//   u(c) = sum over bits b of c[b] x 2^b         binary DAC weights, in units (full scale 127)
//   g(u) = the gm law: the pairs' gm against code, normalised to full scale, linear in u between
//          the law's points (the 17 table codes, read from a file by read_law)
//   I = (EIP - EIN) g(u(CI)),   Q = (EQP - EQN) g(u(CQ))     an axis routed to ITEST adds nothing
// and the word's weight phase is atan2(Q, I), to be within half a step of k x 5.625 deg.

localparam int  LAW_POINTS = 17;
localparam real STEP_DEG   = 5.625;
localparam real HALF_STEP  = STEP_DEG / 2.0;

// The outputs of one word, packed {CI, CQ, EIP, EIN, EIT, EQP, EQN, EQT}.
typedef logic [19:0] outv_t;

real law_u  [LAW_POINTS];  // DAC units of each point, rising
real law_g  [LAW_POINTS];  // normalised gm at that point

// The law file: '#' comment lines, the header "j,code,gm", then 17 rows j = 0..16 with the table
// code T[j] (127 down to 0) and its normalised gm (1 at code 127, 0 at code 0, falling with j).
// Anything else stops the bench with $fatal.
task automatic read_law(input string path);
  int    fd, n, rows, j, code;
  bit    seen_header;
  real   g;
  string line, rest;
  logic [6:0] c7;
  fd = $fopen(path, "r");
  if (fd == 0) $fatal(1, "vsum model: cannot open the gm law %s", path);
  rows = 0;
  seen_header = 0;
  while ($fgets(line, fd) > 0) begin
    if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
    if (!seen_header) begin
      if (line.substr(0, 8) != "j,code,gm") $fatal(1, "vsum model: %s has no header j,code,gm", path);
      seen_header = 1;
      continue;
    end
    rest = "";
    n = $sscanf(line, "%d,%d,%f%s", j, code, g, rest);
    if (n != 3 || rest != "") $fatal(1, "vsum model: unparsed row in %s: %s", path, line);
    if (rows >= LAW_POINTS) $fatal(1, "vsum model: more than %0d rows in %s", LAW_POINTS, path);
    if (j != rows) $fatal(1, "vsum model: row %0d of %s has j %0d", rows, path, j);
    if (code < 0 || code > 127 || !(g >= 0.0 && g <= 1.5))
      $fatal(1, "vsum model: row j %0d of %s: code %0d or gm %f out of range", j, path, code, g);
    c7 = code[6:0];
    law_u[LAW_POINTS - 1 - rows] = dac_units(c7);
    law_g[LAW_POINTS - 1 - rows] = g;
    rows++;
  end
  $fclose(fd);
  if (rows != LAW_POINTS) $fatal(1, "vsum model: %0d rows in %s, want %0d", rows, path, LAW_POINTS);
  if (law_u[0] != 0.0 || law_u[LAW_POINTS - 1] != 127.0 || law_g[LAW_POINTS - 1] != 1.0 || law_g[0] > 0.01)
    $fatal(1, "vsum model: %s must run from code 0 (gm about 0) to code 127 (gm 1)", path);
  for (int i = 1; i < LAW_POINTS; i++)
    if (!(law_u[i] > law_u[i-1]) || !(law_g[i] > law_g[i-1]))
      $fatal(1, "vsum model: %s: code and gm must both fall with j (row j %0d)", path, LAW_POINTS - 1 - i);
endtask

// Binary DAC weights: the tail current of code c in units.
function automatic real dac_units(input logic [6:0] c);
  real u = 0.0;
  for (int b = 0; b < 7; b++) if (c[b]) u += 2.0 ** b;
  return u;
endfunction

// The gm law at u units: linear between the law's points.
function automatic real gm_law(input real u);
  for (int i = 1; i < LAW_POINTS; i++)
    if (u <= law_u[i])
      return law_g[i-1] + (law_g[i] - law_g[i-1]) * (u - law_u[i-1]) / (law_u[i] - law_u[i-1]);
  return law_g[LAW_POINTS - 1];
endfunction

// One axis's weight: +g on its P route, -g on its N route, nothing on T (to ITEST).
function automatic real axis_weight(input logic p, input logic n, input logic [6:0] code);
  return (real'(p) - real'(n)) * gm_law(dac_units(code));
endfunction

// The weight phase of a word's outputs, in degrees (-180, 180].
function automatic real weight_phase_deg(input outv_t v);
  real wi, wq;
  wi = axis_weight(v[5], v[4], v[19:13]);
  wq = axis_weight(v[2], v[1], v[12:6]);
  return $atan2(wq, wi) * 180.0 / 3.14159265358979;
endfunction

// The weight phase less k x 5.625 deg, wrapped to (-180, 180].
function automatic real phase_error_deg(input outv_t v, input int k);
  real e;
  e = weight_phase_deg(v) - k * STEP_DEG;
  while (e > 180.0) e -= 360.0;
  while (e <= -180.0) e += 360.0;
  return e;
endfunction

function automatic string show(input outv_t v);
  return $sformatf("CI %0d CQ %0d routes I %b%b%b Q %b%b%b", v[19:13], v[12:6], v[5], v[4], v[3],
                   v[2], v[1], v[0]);
endfunction

// The check of one word's outputs v for word k, test bits tm and tsel: no X or Z; at most one
// route on an axis; the T route on the axis that test mode selects, at every code, and on no
// other; every other axis on the route its quadrant asks for (I on P in q = 0, 3, Q on P in
// q = 0, 1), or on none where its code is 0 (design review C1); in normal mode, the weight phase
// within half a step of k x 5.625 deg. Returns "" when the outputs pass, else what failed.
function automatic string word_fault(input outv_t v, input int k, input bit tm, input bit tsel);
  int  q;
  bit  test_i, test_q;
  logic [2:0] want_i, want_q;
  real e;
  if ($isunknown(v)) return "an output is X or Z";
  if ($countones(v[5:3]) > 1) return "more than one I route on";
  if ($countones(v[2:0]) > 1) return "more than one Q route on";
  q = k / 16;
  test_i = tm && !tsel;
  test_q = tm && tsel;
  want_i = test_i ? 3'b001 : (v[19:13] == 7'd0) ? 3'b000 : (q == 0 || q == 3) ? 3'b100 : 3'b010;
  want_q = test_q ? 3'b001 : (v[12:6] == 7'd0) ? 3'b000 : (q == 0 || q == 1) ? 3'b100 : 3'b010;
  if (v[5:3] !== want_i) return $sformatf("I routes %b, want %b", v[5:3], want_i);
  if (v[2:0] !== want_q) return $sformatf("Q routes %b, want %b", v[2:0], want_q);
  if (!tm) begin
    e = phase_error_deg(v, k);
    if (e > HALF_STEP || e < -HALF_STEP)
      return $sformatf("weight phase %.3f deg, %.3f deg from %.3f (half a step is %.4f)",
                       weight_phase_deg(v), e, k * STEP_DEG, HALF_STEP);
  end
  return "";
endfunction
