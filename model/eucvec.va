// eucvec: behavioural model of the 1 GHz, 6-bit vector-modulator phase shifter (the analog top).
// Same ports as spice/eucvec.spice; the decoder's outputs (codes and routes) are read as levels.
// Parameters are set at each corner by the model bench (model/bench.py) from block runs on the
// transistors; the defaults are the typical corner's. Continuous time only (OpenVAF).
//
//   tails      I_xy = (IREF / iref0) x sum of the set bits' DAC weights, on pair xy if its route
//              is on; each pair's tail moves through a first-order pole tau (the settling)
//   quadrature pI, pQ = two first-order all-passes of V(RFIN), 90 deg apart at f0, flat amplitude
//   PPF        uI = vI x pI, uQ = vQ x pI (complex gains at f0); the gates' load grows with the
//              tails, so 1 / vI = aI0 + aI1 xI + aI2 xQ and likewise for vQ (x = axis tail / 1 mA)
//   pairs      i = gIP(I_IP) uI - gIN(I_IN) uI + gQP(I_QP) uQ - gQN(I_QN) uQ, each pair's gm law
//              g(I) = sum gr_n x^n + j sum gi_n x^n (x = I / 1 mA), measured at the core's ports
//   output     core node: i = (G + j w C) v, G and C growing with the tails; buffer gain ab with a
//              pole at fb, behind ro to the pins (differential), common mode vocm
// Complex gains at f0 act on the pair (pI, pQ): c x pI = Re(c) pI + Im(c) pQ (pQ = j pI at f0).
`include "constants.vams"
`include "disciplines.vams"

module eucvec(RFIN, OUTP, OUTN, IREF, ITEST, VDD, VDDC, VSS,
              CI6, CI5, CI4, CI3, CI2, CI1, CI0, CQ6, CQ5, CQ4, CQ3, CQ2, CQ1, CQ0,
              EIP, EIN, EIT, EQP, EQN, EQT);
  inout RFIN, OUTP, OUTN, IREF, ITEST, VDD, VDDC, VSS;
  input CI6, CI5, CI4, CI3, CI2, CI1, CI0, CQ6, CQ5, CQ4, CQ3, CQ2, CQ1, CQ0;
  input EIP, EIN, EIT, EQP, EQN, EQT;
  electrical RFIN, OUTP, OUTN, IREF, ITEST, VDD, VDDC, VSS;
  electrical CI6, CI5, CI4, CI3, CI2, CI1, CI0, CQ6, CQ5, CQ4, CQ3, CQ2, CQ1, CQ0;
  electrical EIP, EIN, EIT, EQP, EQN, EQT;
  electrical ap1, ap2, tip, tin, tqp, tqn, c, b;   // internal: all-passes, pair tails, core node, buffer

  parameter real f0 = 1e9;          // design frequency
  parameter real rin = 50;          // RFIN input resistance (the common-gate match)
  parameter real vref = 0.7;        // IREF input: the bias diode's level ...
  parameter real rref = 1e3;        // ... and its resistance: IREF = (V(IREF) - vref) / rref
  parameter real iref0 = 100e-6;    // the reference current the DAC weights were measured at
  parameter real vlog = 0.15;       // logic input: soft threshold width at VDD / 2 (0.05 V stalled
                                    // ngspice at 1.98 V: "timestep too small" in a word transition)
  // DAC bit weights (A), from ITEST in test mode
  parameter real wi0 = 12.75e-6, wi1 = 25.49e-6, wi2 = 50.98e-6, wi3 = 101.96e-6;
  parameter real wi4 = 203.91e-6, wi5 = 407.79e-6, wi6 = 815.46e-6;
  parameter real wq0 = 12.75e-6, wq1 = 25.49e-6, wq2 = 50.98e-6, wq3 = 101.96e-6;
  parameter real wq4 = 203.91e-6, wq5 = 407.79e-6, wq6 = 815.46e-6;
  // each pair's gm law (S), real and imaginary parts, x = tail / 1 mA
  parameter real gipr1 = 0, gipr2 = 0, gipr3 = 0, gipr4 = 0, gipi1 = 0, gipi2 = 0;
  parameter real ginr1 = 0, ginr2 = 0, ginr3 = 0, ginr4 = 0, gini1 = 0, gini2 = 0;
  parameter real gqpr1 = 0, gqpr2 = 0, gqpr3 = 0, gqpr4 = 0, gqpi1 = 0, gqpi2 = 0;
  parameter real gqnr1 = 0, gqnr2 = 0, gqnr3 = 0, gqnr4 = 0, gqni1 = 0, gqni2 = 0;
  // PPF: 1 / v = a0 + a1 xI + a2 xQ (complex, V/V at f0 per volt at RFIN)
  parameter real ai0r = -0.2, ai0i = 0, ai1r = 0, ai1i = 0, ai2r = 0, ai2i = 0;
  parameter real aq0r = 0, aq0i = 0.2, aq1r = 0, aq1i = 0, aq2r = 0, aq2i = 0;
  // core node admittance: G = g0 + g1 (xI + xQ) + g2 (xI^2 + xQ^2), C likewise
  parameter real g0 = 1e-3, g1 = 0, g2 = 0, c0 = 70e-15, c1 = 0, c2 = 0;
  // buffer and pins
  parameter real ab = 0.85, fb = 8e9, ro = 110, vocm = 0.7;
  // supplies: VDD's current less the DAC dumps
  parameter real ivdd = 6e-3;
  // settling of the tails
  parameter real tau = 0.5e-9;

  real s, bit, ii, iq, ifs_i, ifs_q, xi, xq, w;
  real d, vir, vii, vqr, vqi, gr, gi, cr, ci, gc, cc;
  real tapa, tapb, tlp;

  // the pairs' gm law: c1 x + c2 x^2 + c3 x^3 + c4 x^4
  analog function real law;
    input x, c1, c2, c3, c4;
    real x, c1, c2, c3, c4;
    begin
      law = x * (c1 + x * (c2 + x * (c3 + x * c4)));
    end
  endfunction

  // a logic level read as 0..1 about VDD / 2
  `define LVL(p) (0.5 * (1 + tanh((V(p, VSS) - 0.5 * V(VDD, VSS)) / vlog)))

  analog begin
    w = 2 * `M_PI * f0;

    // ---- reference and DAC codes ----
    I(IREF, VSS) <+ (V(IREF, VSS) - vref) / rref;
    s = max(V(IREF, VSS) - vref, 0) / (rref * iref0);
    ii = s * (wi6 * `LVL(CI6) + wi5 * `LVL(CI5) + wi4 * `LVL(CI4) + wi3 * `LVL(CI3)
            + wi2 * `LVL(CI2) + wi1 * `LVL(CI1) + wi0 * `LVL(CI0));
    iq = s * (wq6 * `LVL(CQ6) + wq5 * `LVL(CQ5) + wq4 * `LVL(CQ4) + wq3 * `LVL(CQ3)
            + wq2 * `LVL(CQ2) + wq1 * `LVL(CQ1) + wq0 * `LVL(CQ0));
    ifs_i = s * (wi0 + wi1 + wi2 + wi3 + wi4 + wi5 + wi6);
    ifs_q = s * (wq0 + wq1 + wq2 + wq3 + wq4 + wq5 + wq6);

    // ---- pair tails through the settling pole (node voltage = current in A) ----
    I(tip) <+ V(tip) - ii * `LVL(EIP);  I(tip) <+ tau * ddt(V(tip));
    I(tin) <+ V(tin) - ii * `LVL(EIN);  I(tin) <+ tau * ddt(V(tin));
    I(tqp) <+ V(tqp) - iq * `LVL(EQP);  I(tqp) <+ tau * ddt(V(tqp));
    I(tqn) <+ V(tqn) - iq * `LVL(EQN);  I(tqn) <+ tau * ddt(V(tqn));

    // the routed tails come from VDDC, the test-routed ones from ITEST, the dumps from VDD
    I(VDDC, VSS) <+ V(tip) + V(tin) + V(tqp) + V(tqn);
    I(ITEST, VSS) <+ (ii * `LVL(EIT) + iq * `LVL(EQT)) * tanh(V(ITEST, VSS) / 0.1);
    I(VDD, VSS) <+ ivdd + (ifs_i - ii) + (ifs_q - iq);

    // ---- quadrature: all-passes at f0 / tan(67.5 deg) and f0 x tan(67.5 deg) ----
    I(RFIN, VSS) <+ V(RFIN, VSS) / rin;
    tapa = 2.41421356 / w;
    tapb = 1 / (2.41421356 * w);
    I(ap1) <+ V(ap1) + tapa * ddt(V(ap1)) - (V(RFIN, VSS) - tapa * ddt(V(RFIN, VSS)));
    I(ap2) <+ V(ap2) + tapb * ddt(V(ap2)) - (V(RFIN, VSS) - tapb * ddt(V(RFIN, VSS)));
    // pI = V(ap1) (-135 deg at f0), pQ = V(ap2) (-45 deg): pQ = j pI at f0

    // ---- PPF outputs under the gates' load, as complex gains on pI ----
    xi = (V(tip) + V(tin)) / 1e-3;
    xq = (V(tqp) + V(tqn)) / 1e-3;
    // vI = 1 / (ai0 + ai1 xI + ai2 xQ), then turned by +135 deg so that it acts on pI
    d = pow(ai0r + ai1r * xi + ai2r * xq, 2) + pow(ai0i + ai1i * xi + ai2i * xq, 2);
    vir = (ai0r + ai1r * xi + ai2r * xq) / d;
    vii = -(ai0i + ai1i * xi + ai2i * xq) / d;
    d = pow(aq0r + aq1r * xi + aq2r * xq, 2) + pow(aq0i + aq1i * xi + aq2i * xq, 2);
    vqr = (aq0r + aq1r * xi + aq2r * xq) / d;
    vqi = -(aq0i + aq1i * xi + aq2i * xq) / d;

    // ---- pairs: gm law of each pair's tail; axis gm = g(+ pair) - g(- pair) ----
    // current of the I axis as a complex gain on pI: (gr + j gi) (vir + j vii)
    gr = law(V(tip) / 1e-3, gipr1, gipr2, gipr3, gipr4) - law(V(tin) / 1e-3, ginr1, ginr2, ginr3, ginr4);
    gi = law(V(tip) / 1e-3, gipi1, gipi2, 0, 0) - law(V(tin) / 1e-3, gini1, gini2, 0, 0);
    cr = gr * vir - gi * vii;
    ci = gr * vii + gi * vir;
    // and the Q axis's
    gr = law(V(tqp) / 1e-3, gqpr1, gqpr2, gqpr3, gqpr4) - law(V(tqn) / 1e-3, gqnr1, gqnr2, gqnr3, gqnr4);
    gi = law(V(tqp) / 1e-3, gqpi1, gqpi2, 0, 0) - law(V(tqn) / 1e-3, gqni1, gqni2, 0, 0);
    cr = cr + gr * vqr - gi * vqi;
    ci = ci + gr * vqi + gi * vqr;
    // turn by +135 deg (pI lags the RF input by 135 deg at f0)
    tlp = cr;
    cr = -0.70710678 * tlp - 0.70710678 * ci;
    ci = 0.70710678 * tlp - 0.70710678 * ci;

    // ---- core node: the pairs' current into G + j w C ----
    gc = g0 + g1 * (xi + xq) + g2 * (xi * xi + xq * xq);
    cc = c0 + c1 * (xi + xq) + c2 * (xi * xi + xq * xq);
    I(c) <+ gc * V(c) + ddt(cc * V(c)) - (cr * V(ap1) + ci * V(ap2));

    // ---- buffer: gain ab with a pole at fb, then ro to the pins ----
    I(b) <+ V(b) + ddt(V(b)) / (2 * `M_PI * fb) - ab * V(c);
    I(OUTP, VSS) <+ (V(OUTP, VSS) - vocm - 0.5 * V(b)) / (0.5 * ro);
    I(OUTN, VSS) <+ (V(OUTN, VSS) - vocm + 0.5 * V(b)) / (0.5 * ro);
  end
endmodule
