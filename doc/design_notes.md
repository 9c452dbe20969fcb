# eucvec design notes

Beside the datasheet (doc/datasheet.md), which holds what a receiver designer reads: how each bench
measures, why each leaf is sized and drawn as it is, and the long records of runs made outside CI.
The design failures, each with its cause, fix and run, are in doc/failures.md; the review findings
with the tests and runs that answer them in doc/design_review.rst.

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


## Design notes

Why each analog leaf is sized as it is, block by block in the order of the signal: the bias that
sets every level, then the input stage (s2d), the polyphase filter (PPF), the vector-sum core and
the output buffer, and last the analog top that joins them. Each netlist keeps one short reason
beside each device group; the operating points, derivations and figures are here.

**Where the figures come from.** Every circuit figure in these notes was simulated on the
**schematic** netlists, at the corner given, before the core was drawn: the runs that made them
came before the drawn core entered sign-off, so no extracted netlist was in them. The bench that
made a figure is named beside it; where the record names no bench, the table says "bench not
recorded". None of these figures was run again for these notes. Figures marked "gm/ID table" are
read from the project's gm/ID tables (kit model sweeps of one device, named by device, L and the
source-bulk voltage Vsb), not from a circuit run; "arithmetic" marks a value computed from the
drawn sizes. The figures of record, with the core extracted, are the datasheet's results.
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot
(ff, 1.98 V, 85 C, low). Failed attempts, with their causes and fixes, are in the design failures
note ("Design failures"), by section.

### Design notes: bias

eucvec_bias takes the bench's 100 uA IREF and makes four levels with no loop and no amplifier:
VBN for every NMOS tail and sink, VCAS for the DAC cascodes, VBIN for the s2d's common-gate
device, and VBCORE for the core's gates (through the PPF's bias resistors). Each level is a
replica: a mirror copy of the reference flows into a device at the density of the device that the
level biases, standing on a device (or, for VBIN, a poly resistor) that reproduces what lies below
it. The block draws 0.346 to 0.364 mA from the supply, IREF included (budget 0.4 mA; the bias
alone, extracted, `signoff run signoff/eucvec_bias.toml`).

| branch | devices | current | what sets the level |
|---|---|---|---|
| VBN | XMB0, nfet_01v8 8 x 1.5625/0.5, diode | 100 uA (IREF), 8 uA/um | gm/ID table nfet_01v8 L 0.5: Vgs 0.80 V |
| VBN filter | XRBN res_high_po 0.35/8 (about 9 kohm), XCBN MIM 22 x 22 um (about 1 pF) | none | pole near 18 MHz; gates only, no DC drop |
| PMOS reference | XMN1 (4 sink fingers) into XMP1, pfet_01v8 8 x 10/0.5, diode | 50 uA, 3.125 uA a finger | every PMOS copy drawn in XMP1's finger |
| VCAS | XMK, nfet_01v8_lvt 36 x 10/0.5, follower of VBN in weak inversion, on sink XMS1 (25 uA); XMP2 (3 fingers, 18.75 uA) into XMC1, four of the DAC cascode's 2/0.15 fingers | about 6 uA in XMK | ncs = VBN - Vgs(XMK), 0.35-0.44 V: the DAC unit's Vds, its Vdsat + 0.14 to 0.17 V at every corner; VCAS = ncs + Vgs(cascode copy) |
| VBIN | XMP3 (6 fingers, 37.5 uA) into XMV1, one finger of the s2d's common-gate device (5.2/0.15), on XRVT res_high_po 0.69/20.9 (about 10.3 kohm) | 37.5 uA | VBIN = Vgs + 0.37 V, so the s2d's source node sits at 0.36 V |
| VBCORE | XMF, eight cascode fingers, follower from VCAS on sink XMS0 (12 fingers, 150 uA); XRCM res_high_po 1.41/6.6 (about 1.8 kohm); switch copies XMRS 8 x 1/0.15 and XMRR 5/0.15, gates at VDD; XMP4 (22 fingers) into XML1, two fingers of the core pair's LVT device | 85-135 uA in the LVT branch | VBCORE = the DAC unit's drain + the cascode's least Vds + the switch drops + Vgs(LVT) |

Sizing reasons:

- **Every VBN sink in the circuit is drawn in XMB0's finger** (1.5625 um, L 0.5): the kit's
  narrow-width threshold shift makes equal W/L at unequal finger widths unequal mirrors (Design
  failures, "The whole circuit against the plan's first-cut budgets").
- **VCAS has no resistor (design review C3).** The plan's first VCAS stood on 25 uA times a poly
  resistor, so with low resistors cold, or hot where the cascode's Vdsat rises, the DAC stack's
  margin fell to 62-77 mV at the crossings. XMK, a wide LVT follower at the unit's length in weak
  inversion, puts the unit's Vds a Vgs below VBN: both follow the L 0.5 threshold, and XMK's Vgs
  falls with heat as the unit's Vdsat rises. XMC1 runs at a third of the cascode's density in four
  fingers (matching), which lowers the unit's Vds slightly where it is hot.
- **XMP4 has 1.375 times the fingers of its 100 uA share.** At 1.62 V VBCORE sits about 0.06 V below
  VDD and XMP4 is in triode (85-95 uA); at 1.98 V it gives 135 uA and the tails ride higher. More
  fingers lifted the cascode's margin at ss 1.62 V 85 C (93 to 117 mV at 48 fingers) but let the
  tails ride to 0.94-1.10 V at ff_hot, which costs the ITEST reading (the tester holds 0.6 V).
- **VBIN** is a replica of the s2d's common-gate device in its own finger at about its density, so
  the s2d's source node sits at 0.36 V.
- **VBCORE** is a replica of one core pair side standing on the DAC stack at its least Vds. The
  follower XMF copies the DAC unit's drain at node nus; XRCM adds the cascode's least Vds (Vdsat +
  0.1 V); the switch copies run at the real switches' densities; the LVT diode is two of the
  pair's 1.625 um fingers at the pair's full-axis density, so VBCORE = tail + Vgs(LVT).

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| least Vds - Vdsat in the DAC stacks over the 64 states, nominal / worst of 8 samples (mV) | 156.8 / 124.6 | 136.2 / 106.6 | 177.3 / 143.4 | states bench, the five leaves but the PPF extracted (commit 00b7f4d) |
| the same before C3 (mV) | 162.3 / 126.7 | 112.5 / 94.2 | 131.6 / 92.0 | states bench, core extracted (commit 926016e) |
| the replica's unit margin / cascode margin (mV) | 137-174 / 201-297 over the corners | | | blk_bias, bias extracted (`signoff run signoff/eucvec_bias.toml`) |

The DAC margin at the crossings, before and after, is in Runs outside CI below.

### Design notes: s2d

eucvec_s2d is a noise-cancelling common-gate / common-source balun with poly loads. RFIN (50 ohm
source, 0 V DC) reaches node S through a 16 pF MIM. S is the source of the common-gate device MCG,
whose 1/(gm + gmb) is the 50 ohm match. There is no termination resistor, so the pin's signal is
not shared with a noisy 50 ohm; the plan's terminated pair gave 16.1 dB of NF for the s2d and PPF
alone (Design failures, "Input chain, attempt 2"). MCG's drain is OUTP, in phase with RFIN. The
common-source device MCS senses S through a MIM and drives OUTN, inverted.

MCG's channel noise moves S and OUTP in the same sense. MCS copies S to OUTN inverted, so that
noise cancels in OUTP - OUTN when gm(MCS) RL(N) = RL(P)/Rs, which is also the condition for equal
signal at the two outputs. The technique is that of "Wide-band CMOS low-noise amplifier exploiting
thermal noise canceling" (IEEE Journal of Solid-State Circuits, 2004) and "Wideband balun-LNA with
simultaneous output balancing, noise-canceling and distortion-canceling" (IEEE Journal of
Solid-State Circuits, 2008). MCS runs at 1.4 times MCG's gm, because its own noise, referred to the
pin, falls as 1/gm. The loads are in the ratio RL(P)/RL(N) = 1.5. With these gm the condition asks
for 1.4 (427 ohm against 457 ohm for RL(N)); the record has no run at exactly 1.4. The
differential gain is vd = gm RL vs (vs the source EMF), twice the terminated pair's gm RL vs/2.
The output DC is used nowhere downstream: the s2d is AC-coupled into the PPF.

Operating point at tt (schematic, bench not recorded unless given):

| node or device | value |
|---|---|
| S, MCG's source | VBIN - Vgs = 0.36 V (VBIN from the bias block: Vgs at 8 uA/um and Vsb 0.35 V, + 0.35 V) |
| MCG | 1.13 mA, 6.8 uA/um; gm 17.9 mS + gmb 2.3 mS = 20 mS = 1/Rs; its current follows the poly corner, 0.96-1.40 mA from ss_cold to ff_hot, because VBIN pins S near 0.35 V |
| MCS | 1.82 mA, 7.3 uA/um, gm 28 mS = 1.4/Rs; Vds 0.98 V |
| OUTP | 1.05 V: 1.13 mA drops 0.75 V across RL(P) 640 ohm. At ss_cold 0.88 V, which leaves MCG 0.53 V of Vds |
| OUTN | 0.98 V: 1.82 mA drops 0.82 V across RL(N) 427 ohm |
| supply current | 3.05 mA at tt, 2.58 mA at ss_cold, 3.78 mA at ff_hot (blk_s2d, Design failures attempt F) |

| device | size | reason |
|---|---|---|
| XRDC | res_high_po 0.35/20, 20 kohm to VSS | holds RFIN at 0 V DC when its source is AC coupled or absent; at 400 times the 50 ohm match it adds "no measurable noise or loss" (the record's words, bench not recorded) |
| XCC | MIM 90 x 90 um, 16 pF | 10 ohm at 1 GHz in series with the 50 ohm input at S |
| XRB1, XCD | res_high_po 0.35/2 (2.95 kohm at tt); MIM 40 x 40 um, 3.2 pF | MCG's gate at AC ground: 3.2 pF is 50 ohm at 1 GHz, against MCG's ~120 fF gate. VBIN's replica has about 17 kohm of output impedance, so the gate's bias pole is (17 kohm + R) x 3.3 pF: about 130 ns with 20 kohm, about 65 ns with 3 kohm. MCG's gate-voltage noise cancels as its channel noise does, so the smaller resistor costs no NF |
| XMCG | nfet_01v8 32 x 5.2/0.15 (166 um) | gm/ID table nfet_01v8 L 0.15, Vsb 0.3: gm/ID 16.3 at 5.9 uA/um, Vgs 0.78 V; at 6.8 uA/um, gm + gmb = 20 mS, the match |
| XRS | res_high_po 6/4.6, about 300 ohm (317 ohm/sq x 0.77 sq, plus heads), at 0.36 V | MCG's current. A resistor rather than a VBN sink: its noise current 4kT/R is a third of the L 0.5 sink's 4kT gamma gm (13 mS). Noise that enters at S is not cancelled |
| XCG, XRB2 | MIM 40 x 40 um (3.2 pF) from S; res_high_po 0.35/5 (5.9 kohm at tt) from NB | the coupler is much larger than MCS's ~0.3 pF Miller-loaded gate; with the gate node's ~4.5 pF, the bias pole is about 30 ns |
| XMCS | nfet_01v8 48 x 5.2/0.15 (250 um) | gm/ID table nfet_01v8 L 0.15, Vsb 0: gm/ID 15.7 at 6.4 uA/um, Vgs 0.74 V (at Vds 0.6 V); gm 28 mS = 1.4/Rs |
| XMB1, XMP1, XMP2, XMB2 | sink 4 x 1.5625/0.5 on VBN (46 uA); pfet_01v8 4/0.5 1:1 mirror; diode nfet_01v8 6.25/0.15 | MCS's gate bias from a diode at MCS's density: MCS/diode = 250/6.25 = 40. The diode sits at Vds 0.72 V and MCS at 0.98 V, +1 % from gds. The sink uses the bias diode's finger; the mirror has low current, so any size serves |
| XRL1, XRL2 | res_high_po 5.73 um wide (317 ohm/sq body, 59 ohm heads): RL(N) 427 ohm (l 6.65), RL(P) 640 ohm (l 10.5) | the ratio 1.5 for the cancellation and equal outputs. 480/480 ohm gave 0.2 dB more NF (bench not recorded); 960/640 ohm would starve MCG's Vds at ss_cold (estimated, not run) |
| Cw_outp, Cw_outn | 15 fF | estimated wire load of the routing to the PPF's couplers |

| figure (schematic) | value | run |
|---|---|---|
| input real part, over tt, ss_cold and ff_hot | 42.6-44.7 ohm | bench not recorded |
| S11, over the three corners | -11.2 to -12.1 dB | bench not recorded; Design failures gives -11.7 / -12.1 / -11.2 dB (tt / ss_cold / ff_hot) from blk_s2d |
| noise shares at the I output, tt | PPF resistors 61 % (stage 2 alone 46 %), source 16 %, MCS 15 %, MCG 2.5 % (cancelled), S resistor 2.6 %, loads 2.9 % | bench not recorded |
| NF with MCG's current from a VBN sink, against XRS | 9.25 dB against 8.93 dB at tt | blk_s2d: the s2d and PPF at the I outputs, without the core (Design failures, attempts A and B) |
| NF with MCG's gate resistor at 20 kohm and at 3 kohm | 9.564 dB at tt either way | noise |
| power-up settling with MCG's gate resistor at 20 kohm | 0.90 us at tt, 1.15 us at ss_cold | powerup |
| OUTN at 1 us after power-up with MCS's gate resistor at 20 kohm (about 95 ns) | 10 mV off at tt: S's rise kicked G through XCG and MCS's current drifted with it | powerup |
| cost of MCS's 6 kohm gate resistor (its noise current reaches S through XCG) | 0.02 dB of NF, 0.08 dB of HD3 at tt | noise and hd3 |

### Design notes: PPF

eucvec_ppf is a two-stage RC polyphase filter of res_high_po and cap_mim_m3_1. The s2d's INP and
INN reach nodes A and B through MIM couplers. A and B each drive two stage-1 inputs: I+ tied to Q+
on A, I- tied to Q- on B. Both nodes are biased from VBCORE, the core's gate level, through
11 kohm. In each stage, output n takes its resistor from input n and its capacitor from input n-1
(n = 0 for I+, 1 for Q+, 2 for I-, 3 for Q-). The filter passes the sequence in which each phase
leads the one before by 90 deg, so **Q leads I by 90 deg**: the phase of (QP - QM)/(IP - IM) is
+90 deg. Because both phases of stage 1 are driven together, the error is all phase: the I and Q
amplitudes stay equal.

**Staggered poles, 1.35 GHz (stage 1) and 0.73 GHz (stage 2).** Each stage nulls the image (the
unwanted sequence) at its own pole, and the pair holds it over the kit's RC spread: at ss_cold R
and C are high and RC is about +25 %; at ff_hot they are low, about -20 %. The poles were first
placed at 1.18 / 0.83 GHz by measurement in blk_ppf, with the planned 0.80 / 1.25 GHz giving 1.41
deg at tt but 0.17 / 0.36 deg at ss_cold / ff_hot (Design failures, "Input chain, first cut"). The
quadrature margin is small: a resize that came out 2 % high moved ss_cold from 0.95 to 1.24 deg
(Design failures, "Input chain, attempt 2"). Once the PPF was drawn and the bias's VBCORE moved
(C3), the stages were centred again on the drawn core's gate load with all five leaves extracted:
C1 8.02 to 7.5 um and C2 6.74 to 7.2 um, a sweep of 13 pairs with `signoff sim
signoff/eucvec_ppf.toml ppf --corner tt,ss_cold,ff_hot`, for the least share of the RMS phase
error at the three corners from the Q/I ratio at the core's gates (0.33 / 0.25 / 0.19 deg, was
0.32 / 0.90 / 0.82; Design failures, "The other four leaves drawn"). The wider stagger puts the
ripple's peak at nominal passives: blk_ppf's own load gives 2.6 deg of quadrature error at the
crossings with typical passives and 0.02 to 0.18 deg where the passives move with the
temperature (make crossings on e285938). That centring judged the PPF's ratio alone, not the
whole circuit's phase error (design review F1). Any change to the PPF is therefore rechecked at
every corner.

**Impedance: R1 1 kohm, R2 2 kohm.** Node A feeds two R1 and two C1, so the input is about R1/4 a
side. It is in parallel with the s2d's output resistance, which blk_ppf models as 480 ohm on INP
and 280 ohm on INN (each load in parallel with its device's output resistance). A higher R raises
the s2d's gain, but loses more to the core-gate load (~50 fF per output) and adds resistor noise.
R1 and R2 come from a sweep of R1 over 0.5-3 kohm and R2/R1 over 0.5-2 in blk_s2d, with the first
cut's terminated pair: that point gave the least NF at the I output and the most gain. On the
balun, a further sweep, from 1k/135f/2k/96f to 500/270f/700/274f (R1/C1/R2/C2), left the NF flat
within 0.2 dB and lowered the gain by up to 2.4 dB, so the point stayed (Design failures, "Input
chain, attempt 2").

Component values, from the kit model's res_high_po (~317 ohm/sq body, ~346 ohm.um of heads) and
MIM (~2 fF/um2, + 0.19 fF/um of perimeter):

| device | size | value | reason |
|---|---|---|---|
| XCA+XCA2, XCB+XCB2 | cap_mim_m3_1 under cap_mim_m3_2, each 38 x 26.55 um | 4.1 pF | 39 ohm at 1 GHz in series with the ~270 ohm input a side. 30 x 30 um cost 0.35 dB of s2d-to-I gain (Design failures, "Input chain, first cut"); the stack halves the met3 plate that faces the substrate on A and B (47 to 35 fF on A) |
| XRBA, XRBB | res_high_po 0.35/10 | 10.9 kohm at tt | bias from VBCORE. No DC current flows in the PPF, so every output sits at VBCORE. With the coupler and the stage the pole is about 50 ns (3.3 MHz); 11 kohm is 40 times the ~270 ohm input a side |
| XR10-XR13 | res_high_po 2.85/7.7 | R1 = 1000 ohm | stage 1 with C1: 1/(2 pi R1 C1) = 1.35 GHz (arithmetic) |
| XC10-XC13 | MIM 7.5 x 7.5 um | C1 = 118 fF | |
| XR20-XR23 | res_high_po 2.85/16.67 | R2 = 2000 ohm | stage 2 with C2: 0.73 GHz (arithmetic) |
| XC20-XC23 | MIM 7.2 x 7.2 um | C2 = 109 fF | |

The resistors are 2.85 um wide for matching. The netlist gave 0.4 % for R2 and 0.6 % for R1 from a
body coefficient of 0.036/sqrt(WL). That expression with the drawn sizes gives 0.52 % for R2 and
0.77 % for R1 (arithmetic), so the pair of figures is open until a mismatch run of the PPF alone
gives them.

Each output drives two LVT core gates: 26 um a side in the core, modelled as 25/0.15 in blk_ppf and
blk_s2d.

**The 11 kohm bias against power-up.** At power-up the s2d's outputs move by up to 0.5 V while its
bias settles, and the couplers carry that to A and B. With 20 kohm (a pole of about 100 ns, 130 ns
at ss_cold) the core gates sat off their bias and the pairs stayed unbalanced until 0.81 us at
ss_cold, even with the s2d's bias already fixed; with 11 kohm, until 0.64 us (powerup). The whole
power-up story is in Design failures, "Power-up settling".

| figure (schematic) | value | run |
|---|---|---|
| I/Q phase error with the poles at 0.80 / 1.25 GHz | 1.41 deg at tt, 0.17 at ss_cold, 0.36 at ff_hot | blk_ppf |
| I/Q phase error with the poles at 0.83 / 1.18 GHz | 0.83-0.91 deg over the three corners | blk_ppf |
| the PPF's share of the RMS phase error with the poles at 0.73 / 1.35 GHz, drawn, at the drawn core's gates (five leaves extracted) | 0.33 / 0.25 / 0.19 deg (tt / ss_cold / ff_hot) | ppf (signoff/eucvec_ppf.toml), CI job on cf0c1a8 |
| s2d-to-I gain lost with 30 x 30 um couplers | 0.35 dB | blk_s2d (Design failures) |
| core pairs unbalanced after power-up, bias resistors 20 kohm / 11 kohm | until 0.81 / 0.64 us at ss_cold | powerup |
| cost of the 11 kohm bias resistors | 0.04 dB of NF, 0.07 dB of HD3 at tt | noise and hd3 (Design failures, "Power-up settling") |
| I/Q balance with the 11 kohm resistors | unchanged: they load A and B alike | states, at all three corners |

### Design notes: core

eucvec_vm is the vector-sum core, the drawn block. Four LVT differential pairs (I+, I-, Q+, Q-)
share poly loads to VDDC. Two cascoded, binary-weighted 7-bit NMOS current-steering DACs feed the
pairs' tails through one-hot route switches, to the + pair, the - pair or ITEST. An idle tail is
held at VDDC so that its pair stays cut off (eucvec design review, R6); in test mode only ET is on
for the selected axis (R3).

A pair's gain is gm RL, and gain/(gm/ID) = I_side RL, the loads' DC drop (0.8 mA a side at full
axis). Every conducting pair's output conductance (gm/gds about 13) loads the shared outputs, the
same for both axes. The decoder's table therefore follows the pairs' gm, not one pair's voltage
gain, which carries its own gds. In a scratch run of the core alone, a table built from gain gave
1.7 deg RMS quadrant phase error at tt, and one built from gm gave 0.5 deg (Design failures, "The
table from one pair's voltage gain"). The table is now taken from gm at the core's ports (Design
failures, "The table from the device's gm parameter").

The benches read the core's labelled nets, which keep their names in the layout: dac_i and dac_q
(the DACs' outputs), ti_p, ti_n, tq_p and tq_n (the tails), is<b> and qs<b> (unit drain = cascode
source of bit b), and ic<b> and qc<b> (cascode drain = switch source).

| group | devices | size | operating point and reason |
|---|---|---|---|
| loads | XRLP, XRLN | res_high_po 2.85/3.15, about 0.5 kohm at tt (0.55 at ss_cold) | 0.8 mA drops 0.4 V (0.45 V at ss_cold: outputs near 1.17 V, in the buffer's input range, with the pairs' Vds above 0.5 V). At a fixed output the pairs' HD3 falls as the drop grows; see below |
| pairs | XMIP1 ... XMQN2 | nfet_01v8_lvt 16 x 1.625/0.15 = 26 um a side | 0.8 mA a side at full axis is 30.8 uA/um (gm/ID table nfet_01v8_lvt L 0.15, Vsb 0.6: gm/ID 10.4 at 29 uA/um, Vgs 0.82 V), which keeps Vgs near 0.8 V for headroom (R4). The bias block's LVT replica uses the same finger at this density. I+: IP pulls OUTN, so OUTP - OUTN = +gm RL (IP - IM); I-: drains crossed; Q the same |
| dummy gates | XMDip, XMDin, XMDqp, XMDqn | 4 x 1.625/0.15 LVT a tail | the drawn end gates of each pair's two islands: gate on VSS, both sides on the tail. LVS keeps them, so the schematic carries them and they load the tails as drawn (Design failures, "The drawn core") |
| route switches | XMRip ... XMRqt | nfet_01v8 8 x 10/0.15 = 80 um, gate at VDD | source near 0.55 V: about 20 ohm, 31 mV at 1.6 mA (53 mV at ss_cold), a small part of the stack |
| holds | XMHip ... XMHqn | pfet_01v8 1/0.15 | pull an idle tail to VDDC (R6) |
| route enables | XNE*, XPE* | 0.5/1, then 2/4 | each enable through two inverters: E to e<x>b to e<x>on |
| DAC unit | XMU, on VBN | nfet_01v8 1.68/0.5, bit b one kit instance of 2^b units sharing their nodes (m=2^b mult=2^b; R7, R8) | VBN's contract of 8 uA/um holds at Vds = Vgs. At the unit's Vds of 0.3 V it gives 7.5 uA/um (channel-length modulation), so W = 1.68 um: a 12.7 uA LSB and 1.62 mA full scale at tt. gm/ID table nfet_01v8 L 0.5, Vsb 0: gm/ID 10 at 8.7 uA/um, Vdsat 0.16 V. VCAS holds the Vds at 0.31-0.33 V over the corners |
| DAC cascode | XMC, on VCAS | nfet_01v8 2/0.15 a unit | 6.3 uA/um (gm/ID table nfet_01v8 L 0.15, Vsb 0.3: gm/ID 16 at 6 uA/um, Vdsat 0.073 V), so it needs only about 0.18 V. Its gm ro of about 17 lifts the unit's ro, so the ITEST reading tracks the in-circuit tail |
| steering | XMS (to the DAC output), XMD (dump to VDD) | nfet_01v8 1/0.15 a unit, gate at VDD | 22 mV at 12.6 uA (37 mV at ss_cold). The switches work in triode: their drops, not a Vds - Vdsat margin, enter the stack |
| bit inverters | XNA/XPA, then XNB/XPB | 0.5/1, then 1/2 (2/4 for bits 4-6) | the code bit gives <x>off<b> (the complement, which drives the dump switch), then <x>on<b> (which drives XMS). The second inverter is doubled for bits 4-6, whose switch gates are larger |
| array dummies | XMUdum | nfet_01v8 70 x 1.68/0.5 | the unit array's dummy ring (68 sites) and its two spare sites: gate on VBN, drain and source on VSS, as drawn |

**The loads' drop against HD3.** At a fixed output swing, the pairs' HD3 grows as the square of the
input that they need, and that input rises as the load drop falls. The netlist estimated HD3 as
about (Vo/Vdrop)^2/64, without defining Vo. The law's scaling agrees with the two runs: from 0.32 V
to 0.40 V of drop it predicts 3.9 dB less HD3 (arithmetic), and the runs gave 4.5 dB. The core's
gain is then +9.8 dB against the plan's +5 dB; the higher gain is kept, since it helps HD3 and the
NF (Design failures, "Vector-sum core and DACs").

| figure (schematic) | value | run |
|---|---|---|
| HD3 with a 0.32 V load drop, 45 deg state, 247 mVppd | -46.8 dBc at tt | the core alone (Design failures) |
| HD3 with the 0.4 V drop | -51.3 dBc at tt, -48.1 dBc at ff_hot | the core alone at tt (Design failures); ff_hot bench not recorded |
| DAC full scale with a 1.58 um unit | 1.50 mA at tt | blk_vm |
| DAC full scale with the 1.68 um unit | 1.62 mA at tt | blk_vm (Design failures) |
| ITEST reading against the in-circuit tail | within 0.2 % | blk_vm, itest_err_pct |
| route switch drop at 1.6 mA | 31 mV at tt, 53 mV at ss_cold | bench not recorded |
| steering switch drop at 12.6 uA | 22 mV at tt, 37 mV at ss_cold | bench not recorded |
| RMS quadrant phase error, table from one pair's gain / from gm | 1.7 / 0.5 deg at tt | a scratch run of the core alone with ideal quadrature drive (Design failures) |

### Design notes: buffer

eucvec_buf is a pair of NMOS source followers with NMOS sinks. Its inputs INP and INN are the core's
outputs, at about VDDC - 0.45 V DC. OUTP and OUTN drive the next stage, which the benches model as
200 fF from each side to VSS and 5 kohm differential. VBN biases the sinks. The budgets are 1.2 mA
a side, about -2 dB into the next-stage load, and HD3 about -55 dBc; these are the plan's
budgets, not figures from a run.

| devices | size | reason |
|---|---|---|
| XMFP, XMFN | nfet_01v8_lvt 6 x 10/0.15 = 60 um | LVT, so that the output stays above the sink's Vdsat at ss_cold. There the input is near 1.12 V (the buffer's own estimate; the core's note gives 1.17 V) and Vgs is about 0.85 V cold. 1.2 mA over 60 um is 20 uA/um (gm/ID table nfet_01v8_lvt L 0.15, Vsb 0.4: gm/ID about 12 at 20 uA/um), so gm is about 14 mS, against the 1.3 mS of the 200 fF load at 1 GHz. The bulk is on VSS (no isolated well): the body effect costs about 1 dB, which the budget accounts for |
| XMSP, XMSN | nfet_01v8 96 x 1.5625/0.5 = 150 um | the VBN contract, 8 uA/um at L 0.5: 1.2 mA / 8 uA/um = 150 um, in fingers of the bias diode's width. Sinks with 15 um fingers ran at 9.75 uA/um, 2.9 mA for the buffer at tt (Design failures, "The whole circuit against the plan's first-cut budgets") |
| Cw_outp, Cw_outn | 20 fF | estimated wire load of the output straps to the pins |

The buffer's block-bench figures (blk_buf: supply current, output DC, gain) at the specification's
crossings are tabulated in Design failures, "Crossings".

### Design notes: the analog top

eucvec (the analog top) joins the five leaves. The decoder's outputs are its inputs here: the DAC
codes CI6..CI0 and CQ6..CQ0 (MSB first) and the routes EIP, EIN, EIT, EQP, EQN and EQT. The benches
drive these pins with the decoder's per-state vectors, or join the decoder in d_cosim. RFIN is the
common-gate device's 50 ohm input; the top has no termination resistor. The tester holds ITEST at
0.6 V. VDDC is the same rail as VDD and feeds only the core's loads, so that the in-circuit tail
current can be read. Each net between the blocks (s2d to PPF, PPF to core, core to buffer)
carries an estimated 15 fF of wire load, about 100-150 um of met2/met3, until the top is drawn.
Each leaf's own wire-load estimates left its netlist when it was drawn, since its extraction
supplies them.



## Layout notes

Each leaf is drawn by its own gdstk script (layout/eucvec_LEAF.py) with the shared primitives of
layout/prims.py (snapped rectangles, contacts and vias with their centres on the grid, a MOS finger
row, taps, a res_high_po strip at any of the kit's widths, a cap_mim_m3_1, via arrays); there is no
router and no generator of whole blocks. Each script lists the straps and cut groups that carry DC
current, with the schematic instances whose current each carries (Cell.strap, Cell.cuts), and
meas/density.py holds them to the kit's DC limits at 90 C (the row current_density). Each leaf has
its own configuration of kind analog (signoff/eucvec_LEAF.toml: DRC in KLayout and Magic, LVS,
extraction and its own rows), and every row of signoff/eucvec.toml runs on all five extracted.

### eucvec_vm, the core

From the supply down: the two load resistors between dummy strips; the four LVT pairs in one row,
each split into two islands that mirror each other about the centre line, the halves of each
island in common centroid (A B B A B A A B) between dummy gates; the input lines, with VSS between
and outside the I and Q lines (D2); the tail lines, route switches and holds; the inverters; the
cascodes and steering switches in two mirrored halves; one unit array of both DACs (254 units on a
16 x 16 grid inside a dummy ring, rows alternating I Q Q I, each bit's sites turned about the
centre). 86.6 x 108.7 um.

The current-density check found the core drawn to the rules' least widths (design review E4,
doc/failures.md). Now: each switch row's dac and VDD lines 0.28 um (32 units, 0.41 mA at ff_hot;
row 4's VDD line 0.17 um between its vias' pads); six via2 cuts where each route's strap leaves
its tail line and where the dac link lands on the routes, four where each strap lands on its tail
line; three on each output strap; the DACs' 3.3 mA of VSS leave the array through a 0.93 um m1 bar
over its upper tap row into a 1.15 um m1 edge strip on each side, up to VSS pins on the strips. 326
straps and cut groups are listed; the least ratio of limit to current is 1.16 to 1.17 (a switch
row's dac or VDD via2: one cut for 32 units, 0.41 mA against 0.48). A strap between parallel paths
is listed with the current of the whole path it could carry (an island's source strip carries all
32 of its units; each side's VSS bar and edge strip the units of its islands and the centre one).

### eucvec_s2d, the balun

143.7 x 110.6 um. XCC (90 x 90 um) at the left, with XCG (G above S) and XCD (VSS above GC) stacked
on its right; XCC's and XCG's bottom plates are one met3 sheet, the node S. Over them one strip:
XRDC at the left edge beside RFIN on XCC's met4 strap; the mirror; XRS, whose S head drops onto
the plate; XRB2, its G head on MCS's gate bar; MCS above XCG, G brought up on met4 from XCG's strap;
MCG at the right, its sources on a met3 tongue of the plate, GC up the right edge from XCD's plate,
XRB1 beside it. MCG (32 fingers) and MCS (48) are fingers of one 5.2/0.15 shape, each row with a
dummy gate at each end tied to its own source. The loads are five units of one 5.73/2.685 strip in
series (two for RL(N), three for RL(P): the cancellation's ratio 1.5 exactly), ordered dummy N P P P
N dummy, so N's centroid falls on P's. XRS is drawn at the fixed width 5.73 um (l 4.335, the same
318 ohm as the old w 6 l 4.6). XCC's bottom plate is on S: on RFIN or on S it moves NF by
0.002 dB and S11 by 0.03 dB (blk_s2d, tt, 0.257 pF added in the schematic); Magic extracts about
0.14 pF from it. Extraction adds OUTP-S 31 fF (the finger row's drain-to-source strips), 57 fF on
OUTN and 40 fF on OUTP in all; the two outputs' time constants nearly match (450 ohm x 57 fF, 674
ohm x 40 fF), so the balance improved. 351 straps listed; least ratio 1.41 (the N1-N2 load link,
m2 1.2 um with 18 via1).

### eucvec_ppf, the polyphase filter

87.9 x 100.4 um. From the bottom up: the two input couplers side by side, each a cap_mim_m3_1 under
a cap_mim_m3_2 of 38 x 26.55 um (the same 4.1 pF with half the met3 plate facing the substrate:
A to VSS 47 to 35 fF); the input bus (met2, VSS A VSS B VSS) from the gap between the couplers;
the bias resistors XRBA and XRBB (0.35 x 10 um) beside the columns, from VBCORE; then four phase
columns, one a phase, each holding from the bottom up its R1 strip, its C1 and its R2 strip, with
the stage-2 capacitor that its S node drives (C2 of the next phase) above the output bus. Each
stage-1 output S_n stays inside its column (R1's top head, C1's plate, R2's bottom head and
C2_(n+1)'s top plate through short via stacks); the rotation rides on the output bus, where every
line spans every column and every stub crosses all the lines with a via on its own line only, so
each phase has the same wires and crossings and no wrap-round wire is longer. The output bus
(met2, bottom to top VSS QM QP VSS IM IP VSS, 1.2 um pitch) leaves at the right edge in the core's
order. Every active strip has a dummy strip on each side (three strips a column, one
orientation), and a VSS met3 shield runs up each column boundary: with the phases side by side and
no shield the outputs' coupling imbalance read 0.525 fF, with the shields 0.00005 fF. The eight
small MIMs take their top-plate contact on one row of four via3 cuts along capm's lower edge under
a narrow met4 strap, the same on all eight (design review E3: 0.33 % on C2 in the lone-MIM test).
No DC current flows in the PPF, so it lists no straps for the density check. Its extraction
holds 353 fF of wiring capacitance in all; against the schematic, the Q/I phase at the core's gates
moves by 0.11 / 0.06 / 0.15 deg and the amplitude by 0.013 / 0.011 / 0.011 dB (CI job on
cf0c1a8), and the PPF's drawing costs 0.56 to 0.65 dB of the whole circuit's NF and 0.9 dB of its
gain (make leafcost on a037d16).

### eucvec_buf, the output buffer

24.8 x 33.7 um. The sinks XMSP and XMSN on eight rows of 26 gates of 1.56 x 0.5 um (the kit's
1.5625 um finger is off the 5 nm grid: drawn 0.16 % narrower, inside LVS's 1 %), each gate column
one poly line between VBN bars below and above, each row ending in a dummy gate; VSS tap rows above
and below with side taps. Each drain column is one net through all rows, in the order A B B A A B B
A A B B A, so both sinks share a centroid in every row. The two LVT followers share one diffusion of
14 gates of 10 x 0.15 um with VSS-gated dummies at the ends, units A B B A A B (centroids 0.32 um
apart: three units a side have no symmetric order), every source strip with VDD strips on both
sides; their gate stubs run past both input lines. 116 straps listed; least ratio 1.32 (the m1 VSS
bars, 1.2 um, each sized for both sinks' whole current, since the top's VSS connection is not drawn
yet). Extracted: OUTP 43.75 fF, OUTN 43.27 fF, INP and INN 5.95 fF each.

### eucvec_bias

54.0 x 40.9 um. From the bottom: the VBN mirror, XMB0's eight fingers interdigitated with the sinks
XMS0, XMN1 and XMS1 in pairs, symmetric about the centre (S0 B S0 N B S0 S1 S0 B N S0 B S0), dummies
at both ends, taps above and below; the replica islands, each in the finger of the device it copies
(XMC1 and XMF in the DAC cascode's 2/0.15, XMV1 in the s2d's 5.2/0.15, XMRS and XMRR in the
switches' fingers, XML1 in the core pair's LVT 1.625/0.15), with end dummies; the LVT follower XMK;
the PMOS row (10/0.5) in its nwell with an n-tap above, XMP1 interdigitated with XMP2, XMP3 and
XMP4, XMP2 and XMP3 near the centre, XMP4 spread along the row. At the left the three poly
resistors at the kit's widths, then a channel of 12 m3 columns, one a net, which every row's m2
lines reach. The MIMs XCBN and XCCS lie over the rows, their met3 plates on VSS 1.4 um from other
m3, their top plates on m4 to the VBN and VCAS columns. 474 straps listed; least ratio 1.81 (the two
via2 cuts where the upper VSS tap lands, each tap listed with its whole row's current).

## Runs outside CI, as recorded

Tables of runs that the design failures and the review table cite, kept here whole. Each says
which commit and command made it and which netlists it simulated.

### The crossings with the five leaves extracted (commit e285938, make crossings)

`make crossings CROSS_JOBS=3` on commit e285938, with the Makefile's header text edited and not yet
committed (588 s); the analog netlists of the CI job on cf0c1a8, five leaves extracted. The
figures as scripts/crossings.py tabulated them; signoff judged the rows (every locked row met at
all 12; dac_margin_mismatch missed at ss_hot_lv, 81.07 mV in its sample 3; the stretch HD3 missed
at ff_cold_hv and at ff_hot's two VDDC skews). Crossings: ss_hot_lv (ss 1.62 V 85 C), ff_cold_hv
(ff 1.98 V -40 C), sf_tt and fs_tt (1.8 V 27 C), tt_rchigh_hot_lv (tt, passives high, 85 C,
1.62 V), tt_rclow_cold_hv (tt, passives low, -40 C, 1.98 V), ss_cold_rclow and ff_hot_rchigh (the
CI extremes with the passives the other way), and ss_cold and ff_hot with VDDC 50 mV above (hi)
and below (lo) VDD.

#### blk_bias

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|
| vbn | 0.81264 | 0.80789 | 0.77046 | 0.84184 | 0.78866 | 0.8303 | 0.85271 | 0.7654 |
| vcas | 1.1645 | 1.0952 | 1.0806 | 1.1778 | 1.1294 | 1.1329 | 1.1555 | 1.1115 |
| vbin | 1.1742 | 1.1297 | 1.1195 | 1.198 | 1.195 | 1.1223 | 1.1258 | 1.1994 |
| vbcore | 1.5595 | 1.4829 | 1.5319 | 1.6647 | 1.5545 | 1.5147 | 1.53 | 1.6615 |
| ibias_ma | 0.35302 | 0.35628 | 0.35635 | 0.35491 | 0.35394 | 0.35545 | 0.34633 | 0.36322 |
| unit_margin_mv | 139.8 | 166.49 | 156.97 | 153.82 | 146.72 | 157.91 | 135.71 | 178.51 |
| cas_margin_mv | 135.53 | 301.52 | 271.03 | 255.74 | 180.98 | 260.17 | 180.45 | 355.64 |
| unit_vds_rep | 0.41984 | 0.35823 | 0.38954 | 0.3919 | 0.42125 | 0.35595 | 0.3446 | 0.43548 |
| cas_drain_rep | 0.56702 | 0.6478 | 0.66463 | 0.64703 | 0.60919 | 0.60545 | 0.51198 | 0.80232 |
| tail_rep | 0.7019 | 0.68772 | 0.74517 | 0.75955 | 0.75716 | 0.64736 | 0.61837 | 0.8968 |
| s2d_src_rep | 0.37141 | 0.37749 | 0.37421 | 0.37519 | 0.42966 | 0.31583 | 0.28142 | 0.47595 |

#### blk_s2d

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|
| idd_ma | 2.7353 | 3.859 | 3.112 | 3.0273 | 2.5837 | 3.7902 | 3.0327 | 3.2068 |
| vout_dc | 0.86849 | 1.2077 | 1.0371 | 1.0427 | 0.85785 | 1.2245 | 0.89191 | 1.1802 |
| voutn_dc | 0.90478 | 0.83569 | 0.95161 | 0.98644 | 0.82492 | 1.088 | 0.9935 | 0.8852 |
| vs_dc | 0.35552 | 0.36361 | 0.36 | 0.35737 | 0.36088 | 0.35501 | 0.3421 | 0.3787 |
| s2d_gain_db | 16.515 | 18.967 | 17.41 | 17.186 | 16.005 | 18.588 | 17.838 | 16.656 |
| s2i_gain_db | 10.614 | 13.098 | 11.526 | 11.306 | 10.112 | 12.792 | 12.066 | 10.716 |
| s11_db | -11.371 | -10.18 | -11.027 | -10.853 | -10.763 | -10.098 | -10.478 | -10.605 |
| zin_re | 46.693 | 36.754 | 43.949 | 43.37 | 51.076 | 36.011 | 36.975 | 49.662 |
| iq_phase_err_deg | 2.6099 | 2.6492 | 2.6483 | 2.6484 | 0.11092 | 0.044328 | 0.020024 | 0.17889 |
| iq_amp_err_db | 0.00075689 | 0.00091718 | 0.00083109 | 0.00082469 | 6.5211e-06 | 0.0014999 | 0.0015029 | 5.1922e-05 |
| s2d_cm_db | -28.607 | -26.682 | -34.616 | -37.513 | -43.101 | -31.794 | -25.464 | -26.38 |
| nf_db | 9.6896 | 6.5059 | 8.2849 | 8.4501 | 9.493 | 7.0369 | 7.6323 | 8.8783 |
| nf_s2d_db | 5.4716 | 2.9474 | 4.3101 | 4.3436 | 5.1988 | 3.4646 | 3.8824 | 4.5736 |
| vout_ppd_mv | 319.68 | 318.94 | 319.4 | 319.4 | 319.31 | 319.51 | 319.64 | 319.02 |
| hd3_dbc | -66.565 | -65.921 | -67.696 | -66.573 | -64.028 | -70.946 | -66.001 | -65.308 |

#### blk_ppf

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|
| ppf_gain_db | -5.9011 | -5.869 | -5.8842 | -5.8803 | -5.8933 | -5.7958 | -5.7721 | -5.9398 |
| ppf_q_gain_db | -5.9003 | -5.8681 | -5.8833 | -5.8794 | -5.8932 | -5.7943 | -5.7706 | -5.9396 |
| iq_phase_deg | 92.609 | 92.648 | 92.648 | 92.648 | 89.888 | 90.043 | 89.978 | 89.821 |
| iq_phase_err_deg | 2.6087 | 2.6485 | 2.6475 | 2.6475 | 0.1116 | 0.043331 | 0.021707 | 0.1793 |
| iq_amp_err_db | 0.00084809 | 0.00094568 | 0.00090217 | 0.00090196 | 0.00013586 | 0.001529 | 0.0015331 | 0.00012193 |
| zin_diff_re | 546.47 | 534.68 | 540.04 | 540.09 | 557.89 | 524.56 | 523.83 | 559.15 |

#### blk_buf

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|
| buf_idd_ma | 2.2921 | 2.4372 | 2.3946 | 2.3469 | 2.3215 | 2.4086 | 2.2636 | 2.4545 |
| vout_dc | 0.41591 | 0.8565 | 0.67259 | 0.57811 | 0.47299 | 0.77438 | 0.38041 | 0.88593 |
| buf_gain_db | -1.5913 | -1.505 | -1.4249 | -1.4874 | -1.5957 | -1.3277 | -1.512 | -1.645 |

#### blk_vm

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|
| vbc | 1.5595 | 1.4829 | 1.5319 | 1.6647 | 1.5545 | 1.5147 | 1.53 | 1.6615 |
| tail_v | 0.66604 | 0.71617 | 0.75611 | 0.75774 | 0.71805 | 0.67547 | 0.61067 | 0.90848 |
| dac_i_v | 0.58416 | 0.69634 | 0.71348 | 0.70029 | 0.63067 | 0.65529 | 0.55045 | 0.858 |
| outdc | 1.2031 | 1.587 | 1.3946 | 1.3941 | 1.1458 | 1.6433 | 1.2867 | 1.4991 |
| unit_vds | 0.32814 | 0.29143 | 0.31688 | 0.3129 | 0.33129 | 0.28543 | 0.26369 | 0.36329 |
| unit_vdsat | 0.19076 | 0.12244 | 0.15851 | 0.15828 | 0.18654 | 0.12524 | 0.128 | 0.18287 |
| cas_vds | 0.20508 | 0.39179 | 0.37003 | 0.34657 | 0.25031 | 0.3552 | 0.24798 | 0.46758 |
| cas_vdsat | 0.10216 | 0.05649 | 0.077536 | 0.078852 | 0.095878 | 0.061254 | 0.067827 | 0.084554 |
| steer_mv | 50.944 | 13.112 | 26.566 | 40.82 | 49.066 | 14.651 | 38.778 | 27.131 |
| route_mv | 81.874 | 19.834 | 42.63 | 57.455 | 87.384 | 20.179 | 60.213 | 50.477 |
| vm_gain_db | 8.6607 | 10.08 | 9.5392 | 9.5014 | 9.0316 | 9.5183 | 9.252 | 9.429 |
| itest_ma_i | 1.6237 | 1.5907 | 1.6108 | 1.6132 | 1.6204 | 1.5966 | 1.5887 | 1.6301 |
| itest_err_pct_i | 0.097743 | 0.24452 | 0.26187 | 0.24177 | 0.16582 | 0.1477 | 0.01338 | 0.52464 |
| vm_gain_q_db | 8.6607 | 10.08 | 9.5392 | 9.5014 | 9.0316 | 9.5183 | 9.252 | 9.429 |
| iq_gain_err_db | 3.0725e-06 | 1.1881e-05 | 2.2182e-06 | 3.0268e-06 | 6.4164e-06 | 7.1622e-07 | 2.6939e-06 | 3.4314e-06 |
| itest_err_pct_q | 0.097743 | 0.24452 | 0.26187 | 0.24177 | 0.16582 | 0.1477 | 0.01338 | 0.52464 |
| itest_err_pct | 0.097743 | 0.24452 | 0.26187 | 0.24177 | 0.16582 | 0.1477 | 0.01338 | 0.52465 |
| gain_c127 | 2.7104 | 3.1915 | 2.9989 | 2.9859 | 2.8287 | 2.9917 | 2.9014 | 2.9611 |
| phase_c127 | -2.9077e-05 | -3.8182e-06 | -8.0925e-06 | -4.4978e-05 | 4.8009e-05 | -4.2453e-05 | 1.4391e-05 | 2.14e-05 |
| icore_ma_c127 | 1.6253 | 1.5946 | 1.6151 | 1.6171 | 1.6231 | 1.599 | 1.589 | 1.6387 |
| gm_ms_c127 | 6.9127 | 9.5546 | 8.0151 | 8.0725 | 7.0916 | 9.1997 | 8.6189 | 7.6316 |
| gain_c112 | 2.6342 | 3.0745 | 2.893 | 2.883 | 2.8037 | 2.87 | 2.7934 | 2.8671 |
| phase_c112 | -0.044611 | -0.24228 | -0.16404 | -0.16193 | -0.43672 | -0.15407 | -0.13586 | -0.42101 |
| icore_ma_c112 | 1.4337 | 1.4066 | 1.4247 | 1.4265 | 1.4318 | 1.4105 | 1.4016 | 1.4455 |
| gm_ms_c112 | 6.5847 | 9.0418 | 7.6044 | 7.6643 | 6.7637 | 8.7208 | 8.2055 | 7.2128 |
| gain_c96 | 2.511 | 2.9182 | 2.7426 | 2.7351 | 2.682 | 2.7103 | 2.6469 | 2.7264 |
| phase_c96 | -0.0091852 | -0.55547 | -0.40808 | -0.41854 | -1.9062 | -0.3532 | -0.30708 | -0.81143 |
| icore_ma_c96 | 1.2293 | 1.2061 | 1.2215 | 1.223 | 1.2276 | 1.2093 | 1.2017 | 1.2394 |
| gm_ms_c96 | 6.1484 | 8.398 | 7.0772 | 7.137 | 6.3142 | 8.1174 | 7.6758 | 6.6744 |
| gain_c90 | 2.4527 | 2.8493 | 2.6748 | 2.6681 | 2.6276 | 2.6408 | 2.582 | 2.6614 |
| phase_c90 | 0.023274 | -0.69131 | -0.515 | -0.53215 | -2.0067 | -0.43953 | -0.38007 | -0.96737 |
| icore_ma_c90 | 1.1526 | 1.1308 | 1.1453 | 1.1467 | 1.151 | 1.1339 | 1.1267 | 1.1621 |
| gm_ms_c90 | 5.9588 | 8.1263 | 6.8521 | 6.911 | 6.1167 | 7.8621 | 7.4491 | 6.4454 |
| gain_c80 | 2.3383 | 2.7198 | 2.546 | 2.5404 | 2.5159 | 2.511 | 2.4595 | 2.5361 |
| phase_c80 | 0.05208 | -0.94531 | -0.71413 | -0.74442 | -2.1719 | -0.60085 | -0.51505 | -1.2591 |
| icore_ma_c80 | 1.0247 | 1.0054 | 1.0182 | 1.0194 | 1.0233 | 1.0081 | 1.0017 | 1.0332 |
| gm_ms_c80 | 5.6073 | 7.6313 | 6.4389 | 6.4953 | 5.7492 | 7.3953 | 7.0315 | 6.0273 |
| gain_c65 | 2.1195 | 2.483 | 2.3088 | 2.3043 | 2.2954 | 2.2767 | 2.2354 | 2.302 |
| phase_c65 | -0.081132 | -1.4077 | -1.073 | -1.1276 | -2.4065 | -0.8942 | -0.75738 | -1.7922 |
| icore_ma_c65 | 0.8328 | 0.81712 | 0.82756 | 0.82847 | 0.8316 | 0.81931 | 0.81404 | 0.83972 |
| gm_ms_c65 | 4.9851 | 6.7731 | 5.7162 | 5.7662 | 5.0976 | 6.5821 | 6.2945 | 5.3039 |
| gain_c64 | 2.1027 | 2.465 | 2.2908 | 2.2863 | 2.2782 | 2.2591 | 2.2185 | 2.2841 |
| phase_c64 | -0.097824 | -1.4428 | -1.1001 | -1.1565 | -2.4207 | -0.91644 | -0.77564 | -1.8327 |
| icore_ma_c64 | 0.82 | 0.80457 | 0.81485 | 0.81574 | 0.81882 | 0.80672 | 0.80153 | 0.82682 |
| gm_ms_c64 | 4.939 | 6.7102 | 5.6631 | 5.7125 | 5.0495 | 6.5223 | 6.2399 | 5.2511 |
| gain_c48 | 1.789 | 2.1308 | 1.9578 | 1.9536 | 1.9539 | 1.9348 | 1.9043 | 1.9516 |
| phase_c48 | -0.46596 | -2.0996 | -1.6033 | -1.6926 | -2.6683 | -1.333 | -1.117 | -2.593 |
| icore_ma_c48 | 0.61517 | 0.60365 | 0.61134 | 0.61196 | 0.61427 | 0.60525 | 0.60129 | 0.62033 |
| gm_ms_c48 | 4.1115 | 5.5892 | 4.7121 | 4.7507 | 4.1865 | 5.452 | 5.2536 | 4.3173 |
| gain_c32 | 1.3727 | 1.6776 | 1.515 | 1.5103 | 1.5096 | 1.5051 | 1.4845 | 1.5069 |
| phase_c32 | -1.03 | -3.0165 | -2.3017 | -2.4322 | -3.2851 | -1.9183 | -1.5993 | -3.6461 |
| icore_ma_c32 | 0.41023 | 0.4026 | 0.40771 | 0.40807 | 0.40962 | 0.40366 | 0.40094 | 0.41371 |
| gm_ms_c32 | 3.0767 | 4.1984 | 3.5292 | 3.5536 | 3.1157 | 4.1137 | 3.9989 | 3.183 |
| gain_c16 | 0.80786 | 1.0288 | 0.90409 | 0.89931 | 0.8931 | 0.90921 | 0.89921 | 0.89316 |
| phase_c16 | -1.9983 | -4.4731 | -3.4396 | -3.6229 | -4.5561 | -2.886 | -2.4242 | -5.2791 |
| icore_ma_c16 | 0.20517 | 0.20141 | 0.20395 | 0.20408 | 0.20486 | 0.20194 | 0.20051 | 0.20696 |
| gm_ms_c16 | 1.7556 | 2.419 | 2.0199 | 2.0286 | 1.7637 | 2.3869 | 2.3477 | 1.7802 |
| gain_c8 | 0.44407 | 0.58356 | 0.50213 | 0.49856 | 0.49149 | 0.51235 | 0.50801 | 0.49093 |
| phase_c8 | -3.0794 | -5.8242 | -4.6086 | -4.8218 | -5.8388 | -3.8894 | -3.338 | -6.9058 |
| icore_ma_c8 | 0.1026 | 0.10075 | 0.10201 | 0.10206 | 0.10244 | 0.10101 | 0.10027 | 0.10351 |
| gm_ms_c8 | 0.94664 | 1.3178 | 1.0925 | 1.0951 | 0.94472 | 1.3105 | 1.2996 | 0.94489 |
| gain_c0 | 0.000902 | 0.0016306 | 0.0014186 | 0.0012674 | 0.00035486 | 0.0014383 | 0.0014757 | 0.00013763 |
| phase_c0 | -92.214 | -95.574 | -93.831 | -94.11 | -95.453 | -93.144 | -92.45 | 83.313 |
| icore_ma_c0 | 1.4902e-06 | 1.0433e-06 | 1.0721e-06 | 1.0675e-06 | 1.5158e-06 | 1.0207e-06 | 8.9333e-07 | 1.7894e-06 |
| gm_ms_c0 | 4.321e-06 | 4.6773e-06 | 4.1774e-06 | 3.0235e-06 | 2.4663e-06 | 4.6342e-06 | 4.3845e-06 | 6.5599e-09 |
| dac_margin_mv | 102.92 | 168.99 | 158.37 | 154.62 | 144.75 | 160.19 | 135.69 | 180.42 |
| gain45_db | 8.3908 | 9.1756 | 8.9511 | 8.9234 | 8.4953 | 8.9524 | 8.9606 | 8.5158 |
| phase45_deg | 47.298 | 46.649 | 46.454 | 46.554 | 47.037 | 46.151 | 46.028 | 46.967 |

#### states

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh | ss_cold_vddc_hi | ss_cold_vddc_lo | ff_hot_vddc_hi | ff_hot_vddc_lo |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| phase_rms_deg | 1.0059 | 1.102 | 1.0456 | 1.0531 | 0.65854 | 0.63172 | 1.0738 | 0.90138 | 1.2296 | 1.3264 | 0.93852 | 0.89903 |
| phase_err_max_deg | 2.4342 | 2.6438 | 2.4748 | 2.5194 | 1.8507 | 1.3073 | 1.6035 | 1.5823 | 2.293 | 2.379 | 1.6407 | 1.5769 |
| gain_var_rms_db | 0.18771 | 0.3159 | 0.23776 | 0.23491 | 0.14135 | 0.17372 | 0.086613 | 0.28599 | 0.11648 | 0.10451 | 0.29715 | 0.28747 |
| gain_min_db | 15.471 | 18.666 | 17.042 | 16.724 | 15.669 | 18.44 | 17.257 | 15.959 | 19.31 | 19.167 | 14.584 | 14.521 |
| dac_margin_mv | 102.92 | 168.99 | 158.37 | 154.62 | 144.75 | 160.19 | 135.69 | 180.42 | 136.23 | 136.07 | 177.53 | 177.06 |
| phase_rms_deg, 8 mismatch samples | 0.98142..1.0961 | 1.0811..1.194 | 1.0275..1.1259 | 1.0365..1.13 | 0.65782..0.74369 | 0.47643..0.82172 | 0.83629..1.2932 | 0.84247..1.0347 | 1.0075..1.4509 | 1.0925..1.5578 | 0.85912..1.1019 | 0.8221..1.0624 |
| phase_err_max_deg, 8 mismatch samples | 2.405..2.5179 | 2.6256..2.7527 | 2.4351..2.5735 | 2.485..2.614 | 1.7066..1.9162 | 1.0618..1.5539 | 1.4329..2.0507 | 1.5286..1.6889 | 2.0407..2.4961 | 2.1203..2.6189 | 1.6097..1.9126 | 1.5612..1.8517 |
| gain_var_rms_db, 8 mismatch samples | 0.18582..0.1967 | 0.30701..0.32599 | 0.22847..0.25051 | 0.22552..0.24812 | 0.128..0.15582 | 0.15948..0.18602 | 0.074101..0.099613 | 0.26548..0.30535 | 0.1064..0.12893 | 0.096998..0.1175 | 0.28441..0.30827 | 0.27378..0.30007 |
| gain_min_db, 8 mismatch samples | 15.155..15.816 | 18.6..18.747 | 16.787..17.277 | 16.47..16.968 | 15.487..15.823 | 18.178..18.661 | 16.889..17.657 | 15.886..16.056 | 18.969..19.648 | 18.828..19.509 | 14.416..14.733 | 14.355..14.669 |
| dac_margin_mv, 8 mismatch samples | 81.067..109.31 | 147.89..178.44 | 138.25..166.91 | 135.09..163.05 | 126.62..143.31 | 139.53..169.25 | 116.83..141.67 | 158.67..191.93 | 117.65..142.08 | 117.5..141.92 | 155.86..189.06 | 155.38..188.6 |

#### hd3

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh | ss_cold_vddc_hi | ss_cold_vddc_lo | ff_hot_vddc_hi | ff_hot_vddc_lo |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd3_dbc | -55.496 | -49.37 | -52.752 | -52.76 | -60.935 | -50.165 | -50.53 | -56.608 | -55.723 | -56.383 | -49.799 | -49.867 |
| out_vppd_mv | 197.97 | 198.09 | 198.2 | 198.13 | 197.68 | 197.96 | 197.84 | 198.36 | 198.54 | 198.43 | 197.54 | 197.51 |

#### noise

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh | ss_cold_vddc_hi | ss_cold_vddc_lo | ff_hot_vddc_hi | ff_hot_vddc_lo |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nf_state0_db | 12.407 | 8.1848 | 10.48 | 10.636 | 12.183 | 8.7327 | 9.562 | 11.479 | 8.8288 | 8.8582 | 11.937 | 11.96 |
| nf_state8_db | 13.113 | 8.6595 | 11.092 | 11.239 | 12.819 | 8.952 | 9.7666 | 12.153 | 9.2069 | 9.2395 | 12.57 | 12.592 |
| nf_db | 13.113 | 8.6595 | 11.092 | 11.239 | 12.819 | 8.952 | 9.7666 | 12.153 | 9.2069 | 9.2395 | 12.57 | 12.592 |

#### cross

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh | ss_cold_vddc_hi | ss_cold_vddc_lo | ff_hot_vddc_hi | ff_hot_vddc_lo |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| steps_ok | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 10 |
| settle_ns | 3.5 | 4.4 | 3.6 | 4 | 3.2 | 4.5 | 3.6 | 3.7 | 3.7 | 3.6 | 4 | 3.9 |

### Monte Carlo with the five leaves extracted (commit e285938, make montecarlo)

`make montecarlo MC_JOBS=2` on commit e285938 (888 s): 100 fixed-seed samples of the states bench
at tt and ss_cold, five leaves extracted.

| corner | RMS phase error: mean, sigma, worst | RMS gain variation: mean, sigma, worst |
|---|---|---|
| tt | 1.066, 0.0271, 1.138 deg (sample 13) | 0.2373, 0.0072, 0.2543 dB (sample 86) |
| ss_cold | 1.285, 0.1165, 1.501 deg (sample 3) | 0.1119, 0.0071, 0.1315 dB (sample 86) |

### Each leaf's cost (commit a037d16, make leafcost)

`make leafcost LEAFCOST_JOBS=5` on commit a037d16 (the datasheet's pictures uncommitted; 97 s):
the states, hd3 and noise benches at tt, ss_cold and ff_hot, nominal, with the core alone
extracted and with the core and one other leaf extracted (the rest from their schematics, which
hold no wire loads once a leaf is drawn). The review table gives each leaf's differences.

#### the core alone extracted

states bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_rms_deg | 1.0382 | 1.2664 | 0.90951 |
| phase_err_max_deg | 2.4824 | 2.3182 | 1.5708 |
| gain_var_rms_db | 0.23975 | 0.11482 | 0.2934 |
| gain_min_db | 18.03 | 20.37 | 15.674 |
| dac_margin_mv | 156.89 | 136.23 | 177.4 |

hd3 bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| hd3_dbc | -52.705 | -55.73 | -49.743 |
| out_vppd_mv | 198.24 | 198.55 | 197.66 |

noise bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| nf_state0_db | 9.9197 | 8.3066 | 11.243 |
| nf_state8_db | 10.418 | 8.5871 | 11.775 |
| nf_db | 10.418 | 8.5871 | 11.775 |


#### the core and eucvec_s2d extracted

states bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_rms_deg | 1.0385 | 1.2665 | 0.90954 |
| phase_err_max_deg | 2.4821 | 2.3193 | 1.5728 |
| gain_var_rms_db | 0.23968 | 0.11474 | 0.2934 |
| gain_min_db | 17.803 | 20.171 | 15.43 |
| dac_margin_mv | 156.89 | 136.23 | 177.4 |

hd3 bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| hd3_dbc | -52.688 | -55.765 | -49.67 |
| out_vppd_mv | 198.23 | 198.53 | 197.64 |

noise bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| nf_state0_db | 10.037 | 8.3817 | 11.391 |
| nf_state8_db | 10.54 | 8.6644 | 11.928 |
| nf_db | 10.54 | 8.6644 | 11.928 |


#### the core and eucvec_ppf extracted

states bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_rms_deg | 1.0399 | 1.2601 | 0.91845 |
| phase_err_max_deg | 2.4617 | 2.3012 | 1.6073 |
| gain_var_rms_db | 0.239 | 0.11342 | 0.29466 |
| gain_min_db | 17.16 | 19.488 | 14.828 |
| dac_margin_mv | 156.89 | 136.23 | 177.4 |

hd3 bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| hd3_dbc | -52.673 | -55.726 | -49.731 |
| out_vppd_mv | 198.21 | 198.53 | 197.59 |

noise bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| nf_state0_db | 10.437 | 8.7688 | 11.799 |
| nf_state8_db | 11.039 | 9.1465 | 12.427 |
| nf_db | 11.039 | 9.1465 | 12.427 |


#### the core and eucvec_buf extracted

states bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_rms_deg | 1.0451 | 1.2724 | 0.91592 |
| phase_err_max_deg | 2.5186 | 2.3414 | 1.5821 |
| gain_var_rms_db | 0.23829 | 0.11289 | 0.29205 |
| gain_min_db | 17.986 | 20.318 | 15.639 |
| dac_margin_mv | 156.89 | 136.23 | 177.4 |

hd3 bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| hd3_dbc | -52.826 | -55.846 | -49.875 |
| out_vppd_mv | 198.21 | 198.52 | 197.63 |

noise bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| nf_state0_db | 9.9221 | 8.3084 | 11.246 |
| nf_state8_db | 10.421 | 8.5887 | 11.778 |
| nf_db | 10.421 | 8.5887 | 11.778 |


#### the core and eucvec_bias extracted

states bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_rms_deg | 1.0393 | 1.2751 | 0.90393 |
| phase_err_max_deg | 2.4841 | 2.3263 | 1.5625 |
| gain_var_rms_db | 0.23921 | 0.11427 | 0.29275 |
| gain_min_db | 18.038 | 20.378 | 15.681 |
| dac_margin_mv | 156.8 | 136.15 | 177.3 |

hd3 bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| hd3_dbc | -52.733 | -55.767 | -49.766 |
| out_vppd_mv | 198.25 | 198.55 | 197.67 |

noise bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| nf_state0_db | 9.9165 | 8.3039 | 11.24 |
| nf_state8_db | 10.414 | 8.5837 | 11.772 |
| nf_db | 10.414 | 8.5837 | 11.772 |

### The crossings on the schematic (commit 2b59840, make crossings)

The figures of that run, as `make crossings` printed them (the tables of scripts/crossings.py and
signoff's row tables):

#### blk_bias

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|
| vbn | 0.81243 | 0.80775 | 0.77029 | 0.84165 | 0.78846 | 0.83015 | 0.85254 | 0.76521 |
| vcas | 1.1629 | 1.1341 | 1.111 | 1.1934 | 1.1857 | 1.1208 | 1.1187 | 1.1927 |
| vbin | 1.1544 | 1.1405 | 1.1034 | 1.1899 | 1.1777 | 1.119 | 1.1161 | 1.1901 |
| vbcore | 1.5005 | 1.3863 | 1.386 | 1.5134 | 1.5188 | 1.3712 | 1.3643 | 1.5452 |
| ibias_ma | 0.36647 | 0.37192 | 0.3702 | 0.36949 | 0.36846 | 0.36977 | 0.35707 | 0.37999 |
| unit_vds_rep | 0.39927 | 0.42918 | 0.42402 | 0.42168 | 0.45301 | 0.37065 | 0.30868 | 0.54944 |
| tail_rep | 0.64853 | 0.61998 | 0.63463 | 0.64051 | 0.73376 | 0.53735 | 0.48111 | 0.81537 |
| s2d_tail_rep | 0.34744 | 0.35151 | 0.34954 | 0.35035 | 0.40184 | 0.29454 | 0.26231 | 0.44525 |

#### blk_s2d

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|
| idd_ma | 2.7358 | 3.8687 | 3.1152 | 3.0308 | 2.5824 | 3.802 | 3.0402 | 3.203 |
| vout_dc | 0.87223 | 1.2186 | 1.0445 | 1.0501 | 0.86014 | 1.2383 | 0.90545 | 1.1825 |
| voutn_dc | 0.9019 | 0.8372 | 0.95106 | 0.98576 | 0.82139 | 1.0915 | 0.99636 | 0.88147 |
| vs_dc | 0.35567 | 0.36406 | 0.36033 | 0.35769 | 0.36102 | 0.35552 | 0.34255 | 0.37885 |
| s2d_gain_db | 16.682 | 19.154 | 17.614 | 17.335 | 16.163 | 18.785 | 18.009 | 16.821 |
| s2i_gain_db | 11.748 | 14.239 | 12.69 | 12.414 | 11.223 | 13.943 | 13.191 | 11.831 |
| s11_db | -12.259 | -10.688 | -11.78 | -11.65 | -11.676 | -10.532 | -10.937 | -11.479 |
| zin_re | 47.63 | 37.263 | 44.897 | 44.312 | 52.892 | 36.343 | 37.261 | 51.507 |
| iq_phase_err_deg | 0.83345 | 0.87978 | 0.87569 | 0.87569 | 1.8542 | 1.7784 | 1.8438 | 1.9215 |
| iq_amp_err_db | 0 | 0 | 0 | 3.8573e-15 | 1.9287e-15 | 5.786e-15 | 1.9287e-15 | 2.893e-15 |
| s2d_cm_db | -28.711 | -26.707 | -33.356 | -36.979 | -42.572 | -31.465 | -25.666 | -25.845 |
| nf_db | 9.4281 | 6.2597 | 7.9978 | 8.2084 | 9.2093 | 6.7975 | 7.408 | 8.5842 |
| nf_s2d_db | 5.362 | 2.8602 | 4.2099 | 4.2448 | 5.1001 | 3.3695 | 3.7903 | 4.476 |
| vout_ppd_mv | 319.84 | 318.92 | 319.45 | 319.46 | 319.39 | 319.54 | 319.76 | 318.99 |
| hd3_dbc | -66.444 | -65.991 | -67.875 | -66.634 | -63.706 | -71.663 | -66.521 | -65.076 |

#### blk_ppf

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|
| ppf_gain_db | -4.9336 | -4.9159 | -4.9246 | -4.9202 | -4.9394 | -4.842 | -4.8176 | -4.9895 |
| ppf_q_gain_db | -4.9336 | -4.9159 | -4.9246 | -4.9202 | -4.9394 | -4.842 | -4.8176 | -4.9895 |
| iq_phase_deg | 90.833 | 90.88 | 90.876 | 90.876 | 88.146 | 88.222 | 88.156 | 88.078 |
| iq_phase_err_deg | 0.83345 | 0.87978 | 0.87569 | 0.87569 | 1.8542 | 1.7784 | 1.8438 | 1.9215 |
| iq_amp_err_db | 5.786e-15 | 3.8573e-15 | 0 | 5.786e-15 | 0 | 3.8573e-15 | 1.9287e-15 | 0 |
| zin_diff_re | 579.43 | 564.12 | 571.07 | 571.1 | 596.76 | 546.94 | 545.8 | 598.57 |

#### blk_buf

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|
| buf_idd_ma | 2.3973 | 2.5423 | 2.4996 | 2.4524 | 2.4265 | 2.514 | 2.3687 | 2.5598 |
| vout_dc | 0.41577 | 0.85641 | 0.67248 | 0.57799 | 0.47285 | 0.77428 | 0.3803 | 0.88581 |
| buf_gain_db | -1.5994 | -1.5046 | -1.424 | -1.4929 | -1.5997 | -1.3288 | -1.5163 | -1.6445 |

#### blk_vm

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|
| vbc | 1.5005 | 1.3863 | 1.386 | 1.5134 | 1.5188 | 1.3712 | 1.3643 | 1.5452 |
| tail_v | 0.61482 | 0.63188 | 0.62744 | 0.62505 | 0.6859 | 0.54998 | 0.4669 | 0.80605 |
| dac_i_v | 0.55082 | 0.61852 | 0.59842 | 0.58994 | 0.61378 | 0.53381 | 0.43542 | 0.77138 |
| outdc | 1.2043 | 1.5848 | 1.3934 | 1.3941 | 1.1411 | 1.6459 | 1.2922 | 1.4936 |
| unit_vds | 0.32379 | 0.31653 | 0.33314 | 0.31792 | 0.37414 | 0.26673 | 0.22723 | 0.42345 |
| unit_vdsat | 0.1906 | 0.12242 | 0.15844 | 0.15817 | 0.18651 | 0.12512 | 0.12784 | 0.18291 |
| cas_vds | 0.18058 | 0.28862 | 0.24372 | 0.24339 | 0.19177 | 0.25339 | 0.18351 | 0.32386 |
| cas_vdsat | 0.10313 | 0.059501 | 0.081619 | 0.082218 | 0.098689 | 0.063988 | 0.069395 | 0.089254 |
| steer_mv | 44.523 | 11.46 | 19.628 | 26.715 | 45.921 | 11.804 | 22.832 | 22.096 |
| route_mv | 64.005 | 13.358 | 29.02 | 35.11 | 72.122 | 16.162 | 31.471 | 34.675 |
| vm_gain_db | 8.9399 | 10.224 | 9.8217 | 9.7695 | 9.3725 | 9.6382 | 9.4285 | 9.7429 |
| itest_ma_i | 1.6202 | 1.6025 | 1.6193 | 1.6162 | 1.6365 | 1.5888 | 1.5674 | 1.6519 |
| itest_err_pct_i | 0.026353 | 0.064877 | 0.048796 | 0.04489 | 0.13204 | 0.11413 | 0.29526 | 0.33602 |
| vm_gain_q_db | 8.9399 | 10.224 | 9.8217 | 9.7695 | 9.3725 | 9.6382 | 9.4285 | 9.7429 |
| iq_gain_err_db | 4.7641e-07 | 2.241e-07 | 1.9406e-06 | 3.0846e-06 | 8.6601e-07 | 2.2565e-06 | 4.4842e-06 | 2.0178e-06 |
| itest_err_pct_q | 0.026353 | 0.064877 | 0.048796 | 0.04489 | 0.13204 | 0.11413 | 0.29526 | 0.33602 |
| itest_err_pct | 0.026353 | 0.064877 | 0.048796 | 0.04489 | 0.13204 | 0.11413 | 0.29526 | 0.33602 |
| gm_ms_c127 | 7.0999 | 9.8944 | 8.2755 | 8.3401 | 7.3232 | 9.4554 | 8.8521 | 7.912 |
| gain_c127 | 2.799 | 3.2447 | 3.098 | 3.0795 | 2.9419 | 3.0332 | 2.9609 | 3.07 |
| phase_c127 | 4.6925e-05 | -4.0041e-05 | -3.5702e-05 | -1.777e-05 | 3.9068e-05 | -2.0464e-05 | 1.2468e-05 | 2.525e-05 |
| icore_ma_c127 | 1.6206 | 1.6036 | 1.6201 | 1.6169 | 1.6387 | 1.587 | 1.5628 | 1.6575 |
| gm_ms_c112 | 6.7446 | 9.344 | 7.8292 | 7.8939 | 6.972 | 8.9408 | 8.4 | 7.4582 |
| gain_c112 | 2.712 | 3.1253 | 2.9794 | 2.963 | 2.9008 | 2.9069 | 2.8426 | 2.9659 |
| phase_c112 | 0.15512 | -0.18059 | -0.13177 | -0.14891 | -0.22262 | -0.11404 | -0.08825 | -0.17825 |
| icore_ma_c112 | 1.4297 | 1.4145 | 1.4291 | 1.4264 | 1.4455 | 1.4 | 1.3788 | 1.4621 |
| gm_ms_c96 | 6.2796 | 8.6573 | 7.2639 | 7.326 | 6.4945 | 8.2973 | 7.828 | 6.8832 |
| gain_c96 | 2.5787 | 2.9665 | 2.8177 | 2.8033 | 2.7719 | 2.7423 | 2.6859 | 2.8156 |
| phase_c96 | 0.33343 | -0.41973 | -0.30812 | -0.34746 | -1.5363 | -0.26603 | -0.20513 | -0.42979 |
| icore_ma_c96 | 1.2259 | 1.2128 | 1.2254 | 1.223 | 1.2394 | 1.2004 | 1.1824 | 1.2536 |
| gm_ms_c90 | 6.0793 | 8.3689 | 7.0245 | 7.0848 | 6.2861 | 8.0265 | 7.5852 | 6.6405 |
| gain_c90 | 2.5159 | 2.8968 | 2.7461 | 2.7324 | 2.7146 | 2.671 | 2.6173 | 2.7473 |
| phase_c90 | 0.34917 | -0.5249 | -0.38605 | -0.43481 | -1.5777 | -0.33307 | -0.2567 | -0.54499 |
| icore_ma_c90 | 1.1495 | 1.1372 | 1.1489 | 1.1467 | 1.1621 | 1.1256 | 1.1087 | 1.1753 |
| gm_ms_c80 | 5.7099 | 7.8451 | 6.5875 | 6.6438 | 5.8998 | 7.5336 | 7.1406 | 6.1996 |
| gain_c80 | 2.3938 | 2.7657 | 2.6112 | 2.5983 | 2.5986 | 2.5381 | 2.489 | 2.6169 |
| phase_c80 | 0.30176 | -0.72336 | -0.53351 | -0.59954 | -1.6368 | -0.45975 | -0.35447 | -0.76809 |
| icore_ma_c80 | 1.022 | 1.011 | 1.0215 | 1.0195 | 1.0331 | 1.0007 | 0.98578 | 1.0449 |
| gm_ms_c66 | 5.1082 | 7.0073 | 5.8841 | 5.9325 | 5.2687 | 6.7423 | 6.4201 | 5.4963 |
| gain_c66 | 2.1823 | 2.5442 | 2.3835 | 2.3716 | 2.3892 | 2.3169 | 2.2738 | 2.3937 |
| phase_c66 | 0.13053 | -1.0619 | -0.78593 | -0.88038 | -1.6701 | -0.6762 | -0.52305 | -1.1591 |
| icore_ma_c66 | 0.84341 | 0.83432 | 0.84296 | 0.84135 | 0.85253 | 0.82587 | 0.81361 | 0.86231 |
| gm_ms_c64 | 5.0132 | 6.8762 | 5.7737 | 5.8208 | 5.1691 | 6.6183 | 6.3064 | 5.3868 |
| gain_c64 | 2.1478 | 2.5083 | 2.3467 | 2.3348 | 2.3543 | 2.2814 | 2.239 | 2.3573 |
| phase_c64 | 0.098715 | -1.1174 | -0.82734 | -0.92636 | -1.6713 | -0.71167 | -0.5509 | -1.2239 |
| icore_ma_c64 | 0.81789 | 0.80907 | 0.81745 | 0.81589 | 0.82672 | 0.80088 | 0.78901 | 0.83621 |
| gm_ms_c48 | 4.1582 | 5.7062 | 4.7858 | 4.8204 | 4.2738 | 5.5069 | 5.2799 | 4.4163 |
| gain_c48 | 1.8254 | 2.1706 | 2.0042 | 1.9928 | 2.0198 | 1.952 | 1.9166 | 2.0165 |
| phase_c48 | -0.22071 | -1.6458 | -1.2228 | -1.3647 | -1.8218 | -1.0505 | -0.82017 | -1.8447 |
| icore_ma_c48 | 0.61363 | 0.60702 | 0.61332 | 0.61215 | 0.6202 | 0.60091 | 0.59206 | 0.62737 |
| gm_ms_c32 | 3.0986 | 4.2675 | 3.5688 | 3.5884 | 3.1705 | 4.1323 | 3.992 | 3.2463 |
| gain_c32 | 1.3998 | 1.712 | 1.5506 | 1.5397 | 1.5617 | 1.5172 | 1.4896 | 1.561 |
| phase_c32 | -0.69969 | -2.3969 | -1.7892 | -1.9894 | -2.4119 | -1.5371 | -1.218 | -2.7251 |
| icore_ma_c32 | 0.40923 | 0.40485 | 0.40905 | 0.40826 | 0.41357 | 0.4008 | 0.39493 | 0.41841 |
| gm_ms_c16 | 1.7592 | 2.4458 | 2.0324 | 2.0374 | 1.788 | 2.3819 | 2.3245 | 1.81 |
| gain_c16 | 0.82364 | 1.0532 | 0.92611 | 0.91686 | 0.92629 | 0.91586 | 0.89937 | 0.92937 |
| phase_c16 | -1.5638 | -3.6268 | -2.7568 | -3.0386 | -3.5464 | -2.3726 | -1.9378 | -4.1437 |
| icore_ma_c16 | 0.20469 | 0.20253 | 0.20464 | 0.20424 | 0.20684 | 0.20053 | 0.19761 | 0.20931 |
| gm_ms_c8 | 0.94592 | 1.3285 | 1.0966 | 1.097 | 0.9557 | 1.3032 | 1.2813 | 0.95939 |
| gain_c8 | 0.45284 | 0.59892 | 0.51503 | 0.50875 | 0.51077 | 0.51621 | 0.50748 | 0.51289 |
| phase_c8 | -2.5939 | -4.8265 | -3.8206 | -4.1541 | -4.7405 | -3.291 | -2.7891 | -5.6038 |
| icore_ma_c8 | 0.10237 | 0.10131 | 0.10236 | 0.10215 | 0.10343 | 0.10032 | 0.098851 | 0.10469 |
| gm_ms_c0 | 4.4878e-06 | 3.6282e-06 | 3.1676e-06 | 1.6781e-06 | 2.47e-06 | 3.4444e-06 | 3.223e-06 | 6.361e-10 |
| gain_c0 | 0.0011412 | 0.0015791 | 0.0014533 | 0.0012034 | 0.00057418 | 0.0013628 | 0.0013995 | 8.0032e-05 |
| phase_c0 | -91.561 | -94.406 | -92.869 | -93.302 | -94.268 | -92.435 | -91.796 | 84.925 |
| icore_ma_c0 | 1.5221e-06 | 8.5111e-07 | 8.5832e-07 | 8.6467e-07 | 1.5444e-06 | 8.1647e-07 | 7.0772e-07 | 1.7761e-06 |
| dac_margin_mv | 77.448 | 194.11 | 162.1 | 159.74 | 93.078 | 141.61 | 99.385 | 234.6 |
| gain45_db | 8.6539 | 9.3407 | 9.2302 | 9.184 | 8.8272 | 9.1 | 9.1441 | 8.8174 |
| phase45_deg | 47.035 | 46.416 | 46.15 | 46.298 | 47.006 | 45.978 | 45.863 | 46.848 |

#### states

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh | ss_cold_vddc_hi | ss_cold_vddc_lo | ff_hot_vddc_hi | ff_hot_vddc_lo |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| phase_rms_deg | 0.77247 | 0.78584 | 0.67992 | 0.67558 | 1.1327 | 1.0053 | 1.3328 | 1.0231 | 1.5222 | 1.6261 | 0.73742 | 0.71796 |
| phase_err_max_deg | 2.0507 | 1.6842 | 1.4999 | 1.5868 | 2.6349 | 2.0812 | 2.5679 | 2.2563 | 2.6352 | 2.819 | 1.5283 | 1.496 |
| gain_var_rms_db | 0.11083 | 0.27125 | 0.18371 | 0.1817 | 0.12569 | 0.1848 | 0.12675 | 0.28622 | 0.097491 | 0.078727 | 0.28368 | 0.27733 |
| gain_min_db | 18.835 | 21.963 | 20.412 | 20.03 | 19.14 | 21.451 | 20.21 | 19.174 | 22.45 | 22.352 | 17.813 | 17.761 |
| dac_margin_mv | 77.448 | 194.07 | 162.06 | 159.74 | 93.078 | 141.61 | 99.385 | 234.09 | 114.58 | 111.51 | 131.04 | 130.48 |
| phase_rms_deg, 8 mismatch samples | 0.60736..0.82387 | 0.66114..0.92135 | 0.56897..0.79638 | 0.58209..0.78651 | 1.0875..1.2191 | 0.89343..1.1227 | 1.1369..1.4739 | 0.9989..1.1201 | 1.2573..1.682 | 1.3362..1.7919 | 0.68064..0.91571 | 0.66593..0.8942 |
| phase_err_max_deg, 8 mismatch samples | 1.6175..2.1002 | 1.6028..1.7885 | 1.4102..1.5912 | 1.4959..1.667 | 2.8811..3.1708 | 1.8779..2.2728 | 2.4106..2.8574 | 2.099..2.4951 | 2.4047..2.8659 | 2.5328..3.0526 | 1.2683..1.9008 | 1.2355..1.8728 |
| gain_var_rms_db, 8 mismatch samples | 0.11022..0.12837 | 0.25956..0.28806 | 0.17236..0.20281 | 0.1699..0.20158 | 0.10966..0.14979 | 0.1716..0.20621 | 0.11684..0.14706 | 0.27071..0.31474 | 0.085424..0.12305 | 0.066974..0.11138 | 0.27099..0.30169 | 0.26429..0.29665 |
| gain_min_db, 8 mismatch samples | 18.466..18.884 | 21.871..22.048 | 20.174..20.488 | 19.779..20.094 | 18.903..19.203 | 21.216..21.569 | 19.842..20.297 | 19.031..19.223 | 22.118..22.515 | 21.997..22.396 | 17.64..17.847 | 17.588..17.794 |
| dac_margin_mv, 8 mismatch samples | 52.544..83.003 | 139.71..192.14 | 114.06..149 | 109.03..147.68 | 66.897..105.25 | 90.93..137.83 | 51.968..95.495 | 185.98..221.41 | 81.245..114.93 | 77.604..111.45 | 82.445..125.92 | 81.9..125.37 |

#### hd3

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh | ss_cold_vddc_hi | ss_cold_vddc_lo | ff_hot_vddc_hi | ff_hot_vddc_lo |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd3_dbc | -56.752 | -49.855 | -53.093 | -53.687 | -65.454 | -50.699 | -51.439 | -56.524 | -56.713 | -57.33 | -50.127 | -50.131 |
| out_vppd_mv | 198.43 | 198.38 | 198.58 | 198.54 | 198.1 | 198.25 | 198.2 | 198.8 | 198.86 | 198.77 | 198.03 | 198.01 |

#### noise

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh | ss_cold_vddc_hi | ss_cold_vddc_lo | ff_hot_vddc_hi | ff_hot_vddc_lo |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nf_state0_db | 11.136 | 7.2635 | 9.3295 | 9.5383 | 10.884 | 7.8081 | 8.6008 | 10.184 | 7.9446 | 7.9639 | 10.608 | 10.619 |
| nf_state8_db | 11.359 | 7.3128 | 9.4642 | 9.6711 | 11.05 | 7.6625 | 8.4397 | 10.359 | 7.9126 | 7.9351 | 10.765 | 10.775 |
| nf_db | 11.359 | 7.3128 | 9.4642 | 9.6711 | 11.05 | 7.8081 | 8.6008 | 10.359 | 7.9446 | 7.9639 | 10.765 | 10.775 |

#### cross

| figure | ss_hot_lv | ff_cold_hv | sf_tt | fs_tt | tt_rchigh_hot_lv | tt_rclow_cold_hv | ss_cold_rclow | ff_hot_rchigh | ss_cold_vddc_hi | ss_cold_vddc_lo | ff_hot_vddc_hi | ff_hot_vddc_lo |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| steps_ok | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| settle_ns | 2.6 | 2.2 | 2.5 | 2.5 | 2.5 | 2.4 | 2.7 | 2.3 | 2.6 | 2.6 | 2.4 | 2.4 |

#### signoff's rows at the eight crossings

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS phase error over all 64 states, .ac at 1 GHz, mean offset removed | at most 4 | 1.3328 | deg | ss_cold_rclow | 0.67558 | 1.3328 | met on the schematic |
| RMS phase error over all 64 states with mismatch, fixed seeds | at most 4 | 1.4739 | deg | ss_cold_rclow sample 7 | 0.56897 | 1.4739 | met on the schematic |
| RMS phase error, stretch | at most 2 | 1.3328 | deg | ss_cold_rclow | 0.67558 | 1.3328 | met on the schematic (stretch) |
| RMS gain variation across the 64 states | at most 0.8 | 0.28622 | dB | ff_hot_rchigh | 0.11083 | 0.28622 | met on the schematic |
| Gain of the weakest state, RFIN pin to the differential output at the next-stage load | at least -4 | 18.835 | dB | ss_hot_lv | 18.835 | 21.963 | met on the schematic |
| HD3 at 200 mVppd differential output, 45 degree state, transient | at most -40 | -49.855 | dBc | ff_cold_hv | -65.454 | -49.855 | met on the schematic |
| HD3, stretch | at most -50 | -49.855 | dBc | ff_cold_hv | -65.454 | -49.855 | missed on the schematic (stretch) |
| Spot noise figure at 1 GHz from .noise, referred to 50 ohm, worst of the 0 and 45 degree states | at most 15 | 11.359 | dB | ss_hot_lv | 7.3128 | 11.359 | met on the schematic |
| Steps of the words 0,15,16,31,32,47,48,63,0 whose output phase moves as the word within 5.625 degrees | at least 8 | 8 |  | ss_hot_lv | 8 | 8 | met on the schematic |
| Settling of the output phase to within 1 deg after the clock edge that loads a word, the words 0,15,16,31,32,47,48,63,0 | at most 10 | 2.7 | ns | ss_cold_rclow | 2.2 | 2.7 | met on the schematic |

#### signoff's rows at the VDDC skews

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS phase error over all 64 states, .ac at 1 GHz, mean offset removed | at most 4 | 1.6261 | deg | ss_cold_vddc_lo | 0.71796 | 1.6261 | met on the schematic |
| RMS phase error over all 64 states with mismatch, fixed seeds | at most 4 | 1.7919 | deg | ss_cold_vddc_lo sample 7 | 0.66593 | 1.7919 | met on the schematic |
| RMS phase error, stretch | at most 2 | 1.6261 | deg | ss_cold_vddc_lo | 0.71796 | 1.6261 | met on the schematic (stretch) |
| RMS gain variation across the 64 states | at most 0.8 | 0.28368 | dB | ff_hot_vddc_hi | 0.078727 | 0.28368 | met on the schematic |
| Gain of the weakest state, RFIN pin to the differential output at the next-stage load | at least -4 | 17.761 | dB | ff_hot_vddc_lo | 17.761 | 22.45 | met on the schematic |
| HD3 at 200 mVppd differential output, 45 degree state, transient | at most -40 | -50.127 | dBc | ff_hot_vddc_hi | -57.33 | -50.127 | met on the schematic |
| HD3, stretch | at most -50 | -50.127 | dBc | ff_hot_vddc_hi | -57.33 | -50.127 | met on the schematic (stretch) |
| Spot noise figure at 1 GHz from .noise, referred to 50 ohm, worst of the 0 and 45 degree states | at most 15 | 10.775 | dB | ff_hot_vddc_lo | 7.9446 | 10.775 | met on the schematic |
| Steps of the words 0,15,16,31,32,47,48,63,0 whose output phase moves as the word within 5.625 degrees | at least 8 | 8 |  | ss_cold_vddc_hi | 8 | 8 | met on the schematic |
| Settling of the output phase to within 1 deg after the clock edge that loads a word, the words 0,15,16,31,32,47,48,63,0 | at most 10 | 2.6 | ns | ss_cold_vddc_hi | 2.4 | 2.6 | met on the schematic |


### Mismatch at the extremes

The locked mismatch row (phase_rms_mismatch) draws its 8 fixed-seed samples at tt alone. Two of
the project's rows in signoff/eucvec.toml hold the same 8 seeds at ss_cold and ff_hot, for the RMS
phase error (phase_rms_mismatch_corners, at most 4 deg) and the RMS gain variation
(gain_var_rms_mismatch_corners, at most 0.8 dB). First run, schematic, from
`signoff sim signoff/eucvec.toml states --corner ss_cold -j 2 --out build/signoff/hmc-ss_cold`
and the same with `--corner ff_hot`:

| corner | RMS phase error, 8 samples | RMS gain variation, 8 samples | nominal (no mismatch) |
|---|---|---|---|
| ss_cold | 1.29-1.73 deg (sigma 0.14) | 0.077-0.118 dB (sigma 0.013) | 1.57 deg, 0.089 dB |
| ff_hot | 0.67-0.91 deg (sigma 0.073) | 0.268-0.299 dB (sigma 0.010) | 0.73 deg, 0.281 dB |

Run again after the power-up change below: the same figures to the digits given. Both rows are
met at both corners. No row holds the gain variation with mismatch at tt; the Monte
Carlo run below covers it outside CI.

### Monte Carlo

`make montecarlo` (outside CI) runs 100 fixed-seed mismatch samples of the states bench at tt and at
ss_cold (`signoff sim signoff/eucvec.toml states --corner C --samples 100 -j 2 --out
build/signoff/montecarlo-C`), and meas.montecarlo prints the mean, sigma (N - 1) and worst of the
RMS phase error and the RMS gain variation from signoff's spec/values.csv; it fails if a sample is
missing or garbled. Run on the schematic before and after the power-up change below (7 min 6 s
and 8 min 19 s on 2 cores); the two runs agree to the digits given:

| corner | RMS phase error: mean, sigma, worst | RMS gain variation: mean, sigma, worst |
|---|---|---|
| tt | 0.685, 0.065, 0.874 deg (sample 15) | 0.185, 0.0086, 0.205 dB (sample 16) |
| ss_cold | 1.566, 0.130, 1.902 deg (sample 15) | 0.091, 0.0098, 0.118 dB (sample 1) |

Every sample meets the specification's limits (4 deg, 0.8 dB) and the plan's budgets (3.0 deg,
0.5 dB); mean + 3 sigma of the phase error is 0.88 deg at tt and 1.96 deg at ss_cold. Mismatch adds
little to the nominal errors (0.67 deg and 0.184 dB at tt, 1.57 deg and 0.089 dB at ss_cold): the
phase error's sigma is a tenth of its nominal value, and the gain variation's is under 0.01 dB.
