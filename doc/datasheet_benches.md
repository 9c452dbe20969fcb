## How the benches measure

Each bench is a plain ngspice deck: a title line, the circuit, and a short .control block that
runs the analysis and writes a table or prints named figures. The decks carry only short labels;
how each one measures, and why, is here, in the order of this datasheet. The whole-circuit decks
(benches/) share the bench around the analog top (benches/eucvec_bench.inc, last in this section);
a measure of the project (meas/) reads the table that a deck writes and prints the figures that
signoff judges. The figures quoted here come from the runs named beside them; this section adds
none. The causes of each trap and the runs that found them are in Design failures, by section.

### states

The whole circuit in one ngspice process at the corner, the 64 states in turn, each state's
operating point solved from the last. An operating point first reads the corner's supply; for
state k every control pin then takes row 3k of the decoder's vectors (benches/eucvec_vectors.inc,
written by scripts/table.py beside the table), 0 or 1 times that supply. One .ac point at 1 GHz
gives phi(k), the phase of v(OUTP,OUTN)/v(RFIN), and the gain in dB, RFIN being the pin behind
the 50 ohm source. meas.phase takes e(k) = phi(k) - k x 5.625 deg, wrapped near its circular mean,
less its mean, and prints phase_rms_deg, gain_var_rms_db (the RMS of the gain about its mean),
gain_min_db (the weakest state) and dac_margin_mv.

dac_margin_mv is the least Vds - Vdsat, over the 64 states, of the DACs' current sources on both
axes: each bit's unit and cascode. The steering and route switches work in triode and have no such
margin. The deck reads no device inside the core, since the extracted core renumbers its devices.
Vds comes from the core's labelled nets: a unit's is v(is<b>) (v(qs<b>) on Q), its drain and the
cascode's source, against VSS, the bench's ground; a cascode's is v(ic<b>) - v(is<b>). Vdsat comes
from the bench's copy of each bit (eucvec_dac_replica, below) at the same gate, source and drain
voltages. How the copies' margin compares with the device probes that it replaced, on the
schematic and with mismatch: Design failures, "Benches that looked inside the core; the table from
the ports".

### band

The states bench without the DAC margin: the same 64 states, each with its .ac across 0.9 to
1.1 GHz in 21 points (10 MHz apart), every state and frequency written out. meas.band takes the
64-state figures at each frequency as meas.phase takes them at 1 GHz (the RMS phase error about
that frequency's own mean offset, and the RMS gain variation) and prints the worst over the band:
phase_rms_max_deg, gain_var_rms_max_db, gain_min_db (the weakest state at any frequency), and
group_delay_ns, -d(phase)/d(omega) from each state's phase fitted by a straight line across the
band, averaged over the states. Why each state's own slope and not a mean phase: Design failures,
"Datasheet curves and operating range". No row reads this bench; the curves do.

### hd3

State 8 (45 deg, row 24 of the vectors). An .ac point at 1 GHz in the same deck gives the output
per volt of the source's EMF, and the transient source's amplitude is set to the EMF that gives
100 mV peak (200 mVppd) of v(OUTP,OUTN). Then 20 ns of transient at 5 ps, the output put on a
uniform 5 ps grid. meas.hd3 takes the complex amplitudes at f and 3f over the last 10 whole RF
cycles (10 to 20 ns) and prints hd3_dbc, and out_vppd_mv, the swing that the run reached. What the
output's slow drift across that window puts at the harmonics: Design failures, "Datasheet curves
and operating range".

### noise and noise_stages

noise: states 0 and 8 (0 and 45 deg). ngspice's .noise at 1 GHz, v(OUTP,OUTN) against the source
vs, refers the output noise to vs's EMF, the noise of the 50 ohm source resistor rs included at the
run's temperature. The deck writes the input-referred density squared, vn2, a state; meas.nf turns
it into F = 1 + (vn2 - 4 k T Rs) / (4 k T0 Rs) with T the corner's temperature, T0 = 290 K and
Rs = 50 ohm, and prints nf_db, the worse state's NF. Both noise decks take ngspice's sparse solver
(option sparse), since KLU breaks .noise in them. ngspice has no periodic noise analysis: each NF
is small-signal noise about a static state's operating point, an estimate.

noise_stages: the same circuit and states. A .noise point with a summary every point adds each
noise generator's output noise density (V/rtHz) to the plot as onoise_<device>; the deck writes
each state's plot as an ASCII raw file, noise_stages_<k>.raw. meas.noise_stages squares and sums
them by the block that holds each device, fails unless they add up to the total's square (to 1e-4),
and prints each stage's share and each state's NF. How ngspice names the generators, and the braces
that the write line needs: Design failures, "Datasheet curves and operating range". No row reads
this bench; the noise curve does.

### itest

DC only, one ngspice process a corner and mismatch sample (each row's fixed seeds). For each of the
17 table codes T[j] on each axis, 34 cases, the vectors name a pair of rows (it_norm, it_test, with
it_axis, it_j and it_code): a state that puts that code on that axis in normal mode, and the same
state in test mode for that axis. The deck solves the operating point in each and writes I(VDDC)
in both and I(ITEST) in test mode, the tester holding ITEST at 0.6 V (vitest in the shared bench).
meas.itest takes the in-circuit tail as I(VDDC) normal less I(VDDC) test and the reading as the
current into ITEST in test mode. For a nonzero code the error is |reading / tail - 1| x 100; for
code 0, |reading| and |tail| as % of one LSB (the axis's full-scale reading / 127). It prints
itest_err_pct, the largest.

### sweep and cross

The whole circuit with the decoder's RTL acting in ngspice's d_cosim (Icarus), through
eucvec_dec_cosim (below). The clock (100 MHz), RSTN and the word pins come from sources with 100 ps
edges in benches/words_sweep.inc and benches/words_cross.inc, written by scripts/words.py: word i
is applied at 27 + 20 i ns, between clock edges, and loaded by the clock edge 3 ns later. The
decoder's outputs reach the core's control pins, its DAC inverters, through bridges with 100 ps
edges and 1 kohm each. The RF input is a 1 GHz sine of 20 mV EMF behind the 50 ohm source. The
transient runs at 20 ps to the end of the last word (1327 ns for the sweep's 65 words, 207 ns for
cross's 9) and writes v(OUTP,OUTN), v(RFIN) and the supply power of the analog pins,
-V(VDD) I(VDD) - V(VDDC) I(VDDC), on a uniform 20 ps grid.

meas.demod takes each word's phase and amplitude from I/Q demodulation of whole RF cycles in the
last 8 ns of its word, against RFIN. A step is good when its phase moved by the ideal step within
5.625 deg and the new word's amplitude lies within 3 dB of the mean; steps_ok counts them, and
settle_ns is the longest time from the loading clock edge to the end of the last one-cycle window
whose phase lies more than 1 deg from the word's final phase. The sweep (words 0, 1, ..., 63, 0)
runs at tt alone and also prints power_mw, the largest mean supply power over one word; the
co-simulated decoder draws no current, so it counts the analog pins only. cross (words 0, 15, 16,
31, 32, 47, 48, 63, 0) runs at every corner. The model bench runs the cross deck as well (below),
and model/records.py runs it with its own words for the record of every word transition.

### powerup

State 8 (45 deg, row 24 of the vectors). An operating point first reads the corner's supply; every
source then becomes a ramp from 0 V at t = 0, reaching its value in 10 ns: VDD and VDDC the supply,
IREF 100 uA (set in this deck, not from the shared bench's iref_ua), and each control pin its level
in state 8. The 1 GHz source runs at 20 mV EMF from t = 0. The transient runs to 1.5 us at 25 ps
and writes the output and RFIN. meas.powerup takes the phase and gain of v(OUTP,OUTN)/v(RFIN) over
each RF cycle and prints settle_ns, from the start of the ramp to the end of the last cycle more
than 1 deg or 0.1 dB from the final, which is the last 100 ns and must agree with the 100 ns before
it. The runs that set the s2d's and the PPF's bias resistors by this bench: Design failures,
"Power-up settling".

### The model bench

model/bench.py builds its decks from model/decks/params.sp, model/decks/states.sp and
benches/cross.sp. In each it swaps the one line that includes the analog top for the corner's
leaves (the core extracted) or for the model's card, and inlines every project file that the deck
includes, with $ROOT made the project's root in each (Design failures, "The Verilog-A model and
its bench").

params.sp runs on the transistors, one process at the corner, and writes every figure into
params.txt, which model/fit.py reads:
- DAC weights: test mode on each axis in turn, the other axis routed at code 0; the current into
  ITEST (held at 0.6 V by the tester) at code 0 and at each code 2^b.
- The 17 table states k = 0..16 (rows 3k), both axes as the decoder sets them. At each state's
  operating point: the outputs' common mode, the VDD pin's current (the bench's VDD source less
  IREF's source and its 1 Mohm), and IREF's level and current (its source's 100 uA, at every corner
  that the model bench runs, and the 1 Mohm beside it). With the holds open and the RF on: the
  PPF's outputs and the whole output per volt at RFIN. With the RF off: the output transimpedance,
  a differential AC current into the core's outputs read at the pins and at the core's outputs;
  then the pins' own impedance with the bench's load, an AC current into OUTP and OUTN.
- gm at the core's ports (design review D3): the core's outputs held at their operating point by
  DC sources behind 1 mohm, an AC current pushed into the I gates, then into the Q gates; the held
  output current against the two gate voltages gives gI and gQ (two equations, two unknowns). The
  outputs' levels reach the AC runs as ngspice variables (Design failures, "The Verilog-A model
  and its bench", "Values carried across analyses").

states.sp is the states bench's 64 states at 1 GHz without the DAC margin. The model bench runs it
twice at a corner, on the transistors and with the model's card in place of the top, and
model/records.py runs it on the model across the band.

### The block benches

The block benches are first cuts of each leaf. No row of the whole circuit's configuration reads
them; the core's (signoff/eucvec_vm.toml) holds blk_vm's iq_gain_err_db and itest_err_pct to the
project's rows core_iq_gain, core_iq_gain_mismatch and core_itest. Each block is fed and loaded by
models of its neighbours in the whole circuit. In blk_s2d, blk_ppf and blk_buf, VBN comes from a
copy of the bias block's diode, nfet_01v8 8 x 1.5625/0.5, fed 100 uA (8 uA/um) with 1 Mohm in
parallel, drawn in the bias block's fingers (Design failures, "The whole circuit against the plan's
first-cut budgets").

- **blk_bias**: eucvec_bias alone, IREF 100 uA from VDD with 1 Mohm in parallel, as the top's
  bench supplies it. VBIN and VBCORE drive only gates, through large resistors in the s2d and the
  PPF, so they carry no load here. It prints vbn, vcas, vbin, vbcore, ibias_ma (the bias's supply
  current, IREF included, since it comes from VDD), and three internal replica nodes:
  unit_vds_rep, tail_rep and s2d_tail_rep.
- **blk_s2d**: the s2d into eucvec_ppf, whose outputs carry the core-gate load of blk_ppf. RFIN
  comes from a 50 ohm source of 2 V EMF, about 1 V at the matched pin. VBIN stands for the bias
  block's s2d branch: a diode-connected nfet_01v8 5/0.15 at the pair's 8 uA/um (40 uA) standing on
  0.35 V, so VBIN = Vgs + 0.35 V (that the replica is the plan's pair device: Design failures,
  "Vector-sum core and DACs"); VBCORE is 1.3 V; the s2d's supply has its own source. At 1 GHz it
  prints s2d_gain_db (to OUTP-OUTN) and s2i_gain_db (to the PPF's I outputs), s11_db and zin_re,
  the quadrature with the s2d's own unequal output impedances driving the PPF, and s2d_cm_db, the
  common-mode part of the s2d's output against its differential part. The NF is referred to the
  50 ohm source, F = 1 + (vn^2 - 4 k T 50) / (4 k 290 K 50), with the source's own 4 k T 50 read
  back from rs's contribution, so that T is the run's temperature: nf_db at the I outputs (s2d and
  PPF) and nf_s2d_db at OUTP-OUTN. HD3 is taken at OUTP-OUTN at 320 mVppd, the working swing (the
  source's EMF from the AC gain), over 20 cycles after 10 ns of settling, by a DFT on a uniform
  2 ps grid. The traps of ngspice's .noise met here: Design failures, "Input chain, first cut".
- **blk_ppf**: the PPF driven differentially, 1 V EMF between INP and INN, through the s2d's
  output resistances (the common-gate / common-source balun): INP 480 ohm (the 640 ohm load in
  parallel with MCG's source-degenerated ro, 1.9 kohm), INN 280 ohm (the 427 ohm load in parallel
  with MCS's ro, 0.82 kohm). Each output is loaded by the core's gates as in eucvec_vm: per axis one
  conducting pair of nfet_01v8_lvt 25/0.15 (gates on + and -, common source on a 1.6 mA sink from
  VBN, 0.8 mA a device, drains at 1.3 V) and one idle pair (sources at VDD, cut off), plus 15 fF of
  estimated wiring per output. VBCORE, 1.3 V, stands for the bias block's core gate level. It
  prints ppf_gain_db and ppf_q_gain_db (I and Q over the input), iq_phase_deg (the phase of
  (QP - QM)/(IP - IM)), iq_phase_err_deg, iq_amp_err_db, and zin_diff_re, the differential input
  resistance at INP-INN, of which the s2d sees about half a side.
- **blk_buf**: the buffer alone. Its inputs come from sources of about the core's output impedance,
  500 ohm a side, at the core's DC level, VDD - 0.45 V; its outputs drive the next-stage load,
  200 fF a side and 5 kohm differential. It prints buf_idd_ma, vout_dc and buf_gain_db, the gain
  at 1 GHz from its input pins to its output pins.
- **blk_vm**: eucvec_bias, eucvec_vm and eucvec_buf. The gates are driven from differential
  sources at VBCORE's DC level, as the PPF's bias resistors give it, through 250 ohm a side
  (500 ohm differential); an E source copies VBCORE and draws nothing from it. VDDC has its own
  source, so that the core's current can be read; the tester holds ITEST at 0.6 V; the control
  pins are sources set in .control; the buffer, with the top's bench load, is the next stage. It
  reads no device inside the core: the DAC margin comes from the labelled nets against the bench's
  copies of the DAC bits (as in the states bench), and the pairs' gm from the core's ports. In turn:
  1. Full axis I (CI = 127 on EIP, CQ = 0 on EQP): the levels vbc, tail_v, dac_i_v and outdc; the
     least Vds - Vdsat of every I bit's unit and cascode; the MSB's stack (unit_vds, unit_vdsat,
     cas_vds, cas_vdsat) with the drops of the steering and route switches, which work in triode
     (steer_mv, route_mv); vm_gain_db at 1 GHz; then test mode on I (EIT alone on for I, Q as
     before): itest_ma_i, and itest_err_pct_i against the tail, I(VDDC) in normal mode less I(VDDC)
     in test mode.
  2. Full axis Q, likewise: vm_gain_q_db, iq_gain_err_db (Q's gain against I's) and
     itest_err_pct_q; itest_err_pct is the larger of the two axes'.
  3. The I axis's law against code, Q at code 0 and the I inputs alone driven, at codes 127, 112,
     96, 90, 80, 65, 64, 48, 32, 16, 8 and 0. gain_c<code> and phase_c<code> (the latter against
     step 1's phase) are OUTP-OUTN over IP-IM at 1 GHz with this pair alone on the loads and the
     holds open, so the gain also carries the pair's own output conductance (in a real state the
     other axis adds its own); icore_ma_c<code> is the core's current. gm_ms_c<code> is the I
     axis's transconductance at the core's ports, as scripts/table.py measures it: each core output
     held at its own level by a DC source behind 1 mohm, Re(i(vhp) - i(vhn)) / v(ip,im) at 1 MHz,
     each i the AC current that a hold takes from its output (one side's gm for a matched pair).
     The table is built from gm, not gain (Design failures, "Vector-sum core and DACs" and "Benches
     that looked inside the core; the table from the ports"). The deck stops if the closed holds
     draw more than 0.1 uA, that is, if they moved the operating point.
  4. A 45 deg-like state, CI = CQ = 65 with I and Q driven in quadrature: 65 is T[8], the code
     whose gm at the ports is nearest cos 45 deg of full scale at tt (gm_ms_c65 in step 3; Design
     failures, "Benches that looked inside the core; the table from the ports"). It prints
     dac_margin_mv, the least over this state (both axes) and step 1, then gain45_db and
     phase45_deg.

  The figures carried from one analysis to the next are ngspice variables (set), since each
  analysis makes a new plot (Design failures, "Benches that looked inside the core; the table from
  the ports", "A value lost between analyses, silently").

### The shared includes

- **eucvec_bench.inc**, the bench around eucvec for the whole-circuit decks and the model bench's:
  the analog top Xdut with its ports, VDD from the corner's {vdd}, and VDDC, the same rail on its
  own pin so that the core's current can be read, at {vdd + vddc_skew}. vddc_skew is 0 at every CI
  corner; a corner's params may set it to the specification's 50 mV either way (the crossings' VDDC
  skews). IREF is iref_ua (100 uA) from the supply with 1 Mohm in parallel, and the tester holds
  ITEST at vitest (0.6 V); iref_ua and vitest are 100 and 0.6 at every CI corner, and a corner's
  params may set them (the operating-range runs). The powerup bench ramps IREF to 100 uA on its
  own. The RF source is vs, its EMF at node rfsrc, which each deck defines with its own AC or
  transient value, behind rs, 50 ohm, to RFIN. The next stage is 200 fF each side to ground and
  5 kohm differential. The decks use the nodes rfin, outp, outn, vdd, vddc, itest and the control
  pins ci6..ci0, cq6..cq0, eip, ein, eit, eqp, eqn and eqt.
- **eucvec_pins.inc**: the control pins of the DC and AC decks, one source a pin, which each deck
  sets per state with alter from the vectors of benches/eucvec_vectors.inc (0 or 1, times the
  supply). Those vectors hold, for state k, row 3k in normal mode, 3k + 1 in test mode on I and
  3k + 2 in test mode on Q. A vector named from a loop variable needs braces, v_{$pin}[r] (Design
  failures, "Decoder and its co-simulation", "A checker that could not fail").
- **eucvec_dac_replica.inc**: the bench's copy of one DAC bit's current source, unit and cascode,
  so that a deck can know their Vdsat without reading device parameters inside the core, whose
  devices the extracted netlist renumbers. It is a bench model only, not IP. Ports: S, the bit's
  unit drain and cascode source (is<b>, qs<b> in eucvec_vm); C, its cascode drain (ic<b>, qc<b>);
  VBN and VCAS, the gates' bias nets; VSS, the core's ground; the parameter units is the bit's 2^b.
  E sources copy those nets onto the copy's own terminals and draw nothing from them, so the copy
  sits at the core's Vgs, Vds and Vsb and its Vdsat is the core's bit's. Its devices are those of
  eucvec_vm (the unit nfet_01v8 1.68/0.5 on VBN, XMU; the cascode nfet_01v8 2/0.15 on VCAS, XMC)
  with the bit's m and mult, so that a mismatch run gives the copy a bit's spread, its own draw and
  not the core's. A deck reads @m.<instance>.xmu.msky130_fd_pr__nfet_01v8[vdsat] (unit) and the
  same with xmc (cascode); in a loop the instance takes braces, @m.xrepi{$b} (Design failures,
  "Benches that looked inside the core; the table from the ports", "@m names built in a loop").
- **eucvec_dec_cosim.inc**: the decoder's RTL (rtl/eucvec_dec.sv) acting in a transient bench
  through ngspice's d_cosim (Icarus Verilog); a bench model only, not IP.
  - Build first, from the project's root, with make dec: `iverilog -g2012 -I rtl -o build/dec.vvp
    tb/eucvec_dec_cosim.sv rtl/eucvec_dec.sv`. A missing build/dec.vvp can hang ngspice.
  - The bench wrapper tb/eucvec_dec_cosim.sv is needed: d_cosim leaves its record of each output's
    last sent value uninitialised, so a first change to a value equal to that garbage is never
    sent, and the pin stays wrong until the bit next changes. The wrapper drives every output 1 at
    0.5 ns and 0 at 1 ns, which sets the record; the pins then read vdd/2 (X) until the first rising
    CLK edge loads state 0. The runs (without the prime, 6, then 9, of 41 heap-shuffled runs of a
    smoke deck of the decoder alone held CQ2 at 0 for 50-70 ns; with it, 0 of 41, twice): Design
    failures, "Decoder and its co-simulation".
  - Inputs: adc_bridges, one threshold at vdd/2 above VSSD and a 10 ps delay on each; equal delays
    keep the order of the CLK and word edges as the sources give it.
  - Logic: d_cosim, ports in the module's order, inputs first, bus bits MSB first; an output delay
    of 300 ps, about a sky130_fd_sc_hd flip-flop's clock-to-output at tt.
  - Outputs: dac_bridges, 0 or {vdd} above VSSD with 100 ps edges, each through 1 kohm, the bench's
    model of the decoder's output drive; an X output drives vdd/2. The co-simulated logic draws no
    current: VDDD is there for the top's port list only.
  - Power-up: ivlng starts every input at 0, so an RSTN held low from time 0 gives no falling edge,
    and the outputs stay unknown until the first rising CLK edge with RSTN low loads state 0: run
    the clock through reset, or pull RSTN low after 1.5 ns. The first word then loads on the third
    rising CLK edge after RSTN rises (The decoder, in this datasheet).
  - It has been run with one instance a deck only.
