eucvec_dec d_cosim smoke test: reset release, words 20 and 47, test mode, asynchronous reset
* The decoder RTL in Icarus through benches/eucvec_dec_cosim.inc; build build/dec.vvp first
* (iverilog -g2012 -DEUCVEC_COSIM -I rtl -o build/dec.vvp rtl/eucvec_dec.sv).
* Expected pin values come from the generated vectors (benches/eucvec_vectors.inc; row 3k:
* state k, 3k+1: test on I, 3k+2: test on Q).
* CLK 100 MHz, rising edges at 5.05 + 10n ns; RSTN, PH, TM, TSEL move 2 ns after an edge.
* RSTN rises at 22 ns: edges 25, 35, 45 ns, so the word (20, set at 27 ns) loads at 45 ns.
.include $ROOT/benches/eucvec_dec_cosim.inc
.include $ROOT/benches/eucvec_vectors.inc

xdec clk rstn ph5 ph4 ph3 ph2 ph1 ph0 tm tsel ci6 ci5 ci4 ci3 ci2 ci1 ci0
+ cq6 cq5 cq4 cq3 cq2 cq1 cq0 eip ein eit eqp eqn eqt vddd 0 eucvec_dec_cosim
vddd vddd 0 {vdd}

* sources, 100 ps edges
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrstn rstn 0 pwl(0 0 22n 0 22.1n {vdd} 148n {vdd} 148.1n 0)
* PH: 0, then 20 at 27 ns, 47 at 57 ns, 0 at 117 ns, 20 at 137 ns
vph5 ph5 0 pwl(0 0 57n 0 57.1n {vdd} 117n {vdd} 117.1n 0)
vph4 ph4 0 pwl(0 0 27n 0 27.1n {vdd} 57n {vdd} 57.1n 0 137n 0 137.1n {vdd})
vph3 ph3 0 pwl(0 0 57n 0 57.1n {vdd} 117n {vdd} 117.1n 0)
vph2 ph2 0 pwl(0 0 27n 0 27.1n {vdd} 117n {vdd} 117.1n 0 137n 0 137.1n {vdd})
vph1 ph1 0 pwl(0 0 57n 0 57.1n {vdd} 117n {vdd} 117.1n 0)
vph0 ph0 0 pwl(0 0 57n 0 57.1n {vdd} 117n {vdd} 117.1n 0)
* TM on at 77 ns (test on I), TSEL at 97 ns (test on Q), both off at 117 ns
vtm tm 0 pwl(0 0 77n 0 77.1n {vdd} 117n {vdd} 117.1n 0)
vtsel tsel 0 pwl(0 0 97n 0 97.1n {vdd} 117n {vdd} 117.1n 0)

* 5 fF on each output
cci6 ci6 0 5f
cci5 ci5 0 5f
cci4 ci4 0 5f
cci3 ci3 0 5f
cci2 ci2 0 5f
cci1 ci1 0 5f
cci0 ci0 0 5f
ccq6 cq6 0 5f
ccq5 cq5 0 5f
ccq4 cq4 0 5f
ccq3 cq3 0 5f
ccq2 cq2 0 5f
ccq1 cq1 0 5f
ccq0 cq0 0 5f
ceip eip 0 5f
cein ein 0 5f
ceit eit 0 5f
ceqp eqp 0 5f
ceqn eqn 0 5f
ceqt eqt 0 5f

.save v(ci6) v(ci5) v(ci4) v(ci3) v(ci2) v(ci1) v(ci0) v(cq6) v(cq5) v(cq4) v(cq3) v(cq2)
+ v(cq1) v(cq0) v(eip) v(ein) v(eit) v(eqp) v(eqn) v(eqt) v(vddd)

.control
set num_threads=1
* checks: sample time (ns) and expected row of the vectors
*  20: reset, clock running         43: two edges after release, still state 0
*  53: third edge, state 20         63: PH = 47 applied, before its edge, still 20
*  73: state 47                     93: state 47, test on I    113: state 47, test on Q
* 133: state 0                     147: state 20 again        149.5: RSTN low at 148 ns, no edge: 0
compose t_chk values 20 43 53 63 73 93 113 133 147 149.5
compose r_chk values 0 0 60 60 141 142 143 0 60 0
tran 0.1n 152n
linearize
* a pin is 1 above vdd/2; between 20 % and 80 % of vdd it is unknown (X drives vdd/2)
let vmax = v(vddd)[0]
let nchk = length(t_chk)
let bad_ci = 0
let bad_cq = 0
let bad_route = 0
let bad_x = 0
let nsample = 0
let i = 0
while i < nchk
  let idx = floor(t_chk[i]*10 + 0.5)
  let row = r_chk[i]
  let tnow = t_chk[i]
  foreach pin ci6 ci5 ci4 ci3 ci2 ci1 ci0
    let wave = v($pin)
    let vv = wave[idx]
    let wantv = v_$pin
    let want = wantv[row]
    let isx = (vv gt 0.2*vmax) and (vv lt 0.8*vmax)
    let miss = ((vv gt 0.5*vmax) ne want) or isx
    let nsample = nsample + 1
    let bad_x = bad_x + isx
    let bad_ci = bad_ci + miss
    if miss
      echo mismatch at $&tnow ns on $pin: $&vv V, want $&want
    end
  end
  foreach pin cq6 cq5 cq4 cq3 cq2 cq1 cq0
    let wave = v($pin)
    let vv = wave[idx]
    let wantv = v_$pin
    let want = wantv[row]
    let isx = (vv gt 0.2*vmax) and (vv lt 0.8*vmax)
    let miss = ((vv gt 0.5*vmax) ne want) or isx
    let nsample = nsample + 1
    let bad_x = bad_x + isx
    let bad_cq = bad_cq + miss
    if miss
      echo mismatch at $&tnow ns on $pin: $&vv V, want $&want
    end
  end
  foreach pin eip ein eit eqp eqn eqt
    let wave = v($pin)
    let vv = wave[idx]
    let wantv = v_$pin
    let want = wantv[row]
    let isx = (vv gt 0.2*vmax) and (vv lt 0.8*vmax)
    let miss = ((vv gt 0.5*vmax) ne want) or isx
    let nsample = nsample + 1
    let bad_x = bad_x + isx
    let bad_route = bad_route + miss
    if miss
      echo mismatch at $&tnow ns on $pin: $&vv V, want $&want
    end
  end
  let i = i + 1
end
let cosim_samples = nsample
print cosim_samples
let cosim_mismatches = bad_ci + bad_cq + bad_route
print cosim_mismatches
if bad_ci eq 0
  let cosim_ci_ok = 1
  print cosim_ci_ok
end
if bad_cq eq 0
  let cosim_cq_ok = 1
  print cosim_cq_ok
end
if bad_route eq 0
  let cosim_route_ok = 1
  print cosim_route_ok
end
if bad_x eq 0
  let cosim_no_x = 1
  print cosim_no_x
end
.endc
.end
