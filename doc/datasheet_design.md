# eucvec design notes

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

## Design notes: bias

eucvec_bias takes the bench's 100 uA IREF and makes four levels with no loop and no amplifier:
VBN for every NMOS tail and sink, VCAS for the DAC cascodes, VBIN for the s2d's common-gate
device, and VBCORE for the core's gates (through the PPF's bias resistors). Each level is a
replica: a mirror copy of the reference flows into a device at the density of the device that the
level biases, standing on a poly resistor or a device that reproduces what lies below it. The
block draws about 0.37 mA from the supply, IREF included (budget 0.4 mA).

| branch | devices | current | what sets the level |
|---|---|---|---|
| VBN | XMB0, nfet_01v8 8 x 1.5625/0.5 (12.5 um), diode | 100 uA (IREF), 8 uA/um | gm/ID table nfet_01v8 L 0.5, Vsb 0: gm/ID 10 at 8.7 uA/um, Vgs 0.80 V |
| VBN filter | XRBN res_high_po 0.35/8 (about 9 kohm), XCBN MIM 22 x 22 um (about 1 pF) | none | pole near 18 MHz; it feeds gates only, so it drops no DC |
| PMOS reference | XMN1 (as XMB0) into XMP1, pfet_01v8 32 x 5/0.5 (160 um), diode | 100 uA, 0.63 uA/um | gm/ID table pfet_01v8 L 0.5: gm/ID 12.4 at 1.2 uA/um, Vdsat 0.136 V (lower still at 0.63 uA/um) |
| VCAS | XMP2 (8 fingers) into XMC1, nfet_01v8 4/0.15, diode, on XRCS res_high_po 0.69/31.6 (about 15 kohm) | 25 uA, 6.25 uA/um | XMC1 runs at the DAC cascode's density (its 2 um at 12.5 uA), so the DAC unit's Vds = VCAS - Vgs(cascode) = 25 uA x R, about 0.36 V |
| VBIN | XMP3 (8 fingers) into XMV1, nfet_01v8 3.125/0.15, diode, on XRVT res_high_po 0.69/29.7 (about 14.5 kohm) | 25 uA, 8 uA/um | gm/ID table nfet_01v8 L 0.15, Vsb 0.3: gm/ID 15 at 8.1 uA/um, Vgs 0.80 V; VBIN = Vgs (at Vsb 0.35 V) + 0.35 V |
| VBCORE | XMF follower 2 x 4/0.15 from VCAS on sink XMS0 (10 x 1.5625/0.5); XRCM res_high_po 1.41/6.6 (about 1.8 kohm); switch copies XMRS 8/0.15 and XMRR 5/0.15, gates at VDD; XMP4 (32 fingers) into XML1, nfet_01v8_lvt 2 x 1.625/0.15, diode | 100 uA in the LVT branch, 25 uA in the follower | VBCORE = the DAC unit's drain + the cascode's least Vds + the switch drops + Vgs(LVT) |

Sizing reasons:

- **Every VBN sink in the circuit is drawn in XMB0's finger** (1.5625 um, L 0.5): the kit's
  narrow-width threshold shift makes equal W/L at unequal finger widths unequal mirrors (Design
  failures, "The whole circuit against the plan's first-cut budgets").
- **The PMOS reference runs 100 uA through an 8-finger sink.** A single 3.1 um sink at 25 uA gave
  the copies about 5 % sigma, and every level shift across a resistor moves with its copy's
  current (Design failures, "Vector-sum core and DACs", bias levels and mismatch).
- **XMP1 runs at a low density, 0.63 uA/um,** so that the VBCORE copy XMP4, which has only 0.13 V of
  Vsd at ss_cold (VDD 1.62 V), still works there. Even so it gives 81 uA of the reference's 96 uA at
  ss_cold (channel-length modulation and the edge of saturation), so VBCORE sits about 30 mV low;
  XRCM takes that up. This is still listed as open in Design failures.
- **VCAS.** The resistor XRCS is 0.69 um wide for matching. The DAC unit's Vds came out below the
  0.36 V estimate because the DAC's own cascode sits at a lower Vds than the replica (DIBL).
- **VBIN** is a replica of the s2d device that the plan had, at 8 uA/um, so the s2d's source node
  sits near 0.35 V. The balun's common-gate device runs at 6.8 uA/um, so its source sits at 0.36 V
  at tt. Design failures lists moving the replica to the balun's device as open.
- **VBCORE** is a replica of one core pair side standing on the DAC stack at its least Vds. The
  follower XMF (the DAC cascode's type, W 8 um, 25 uA) from VCAS copies the DAC unit's drain at
  node nus. That copy sits above the unit's own drain (0.42 V against 0.33 V at tt) because the
  follower's drain is at VDD (DIBL). The sink XMS0 carries 125 uA: the follower's 25 uA and the
  LVT branch's 100 uA, which enters nus from above. At VBN's 8 uA/um that needs W = 125/8 =
  15.6 um, or 10 fingers. XRCM adds the cascode's least Vds: Vdsat (0.07 V) + 0.1 V, about 0.17 V
  at 100 uA. It also adds about 20 mV for the LVT copy's shortfall at ss_cold, less the
  follower's offset above. The switch copies run at the real switches' densities: steering,
  W 1 per 12.5 uA, gives W 8 at 100 uA; route, W 80 per 1.6 mA, gives W 5. The LVT diode is two
  of the pair's 1.625 um fingers at the pair's full-axis density (0.8 mA over 26 um, so 100 uA
  over 3.25 um), so VBCORE = tail + Vgs(LVT).

| figure (schematic) | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| VBN | 0.806 V | | | bench not recorded |
| DAC unit's Vds, set by VCAS | 0.33 V | 0.31 V | 0.31 V | bench not recorded |
| DAC unit's Vdsat, against it | 0.16 V | 0.13 V | 0.18 V | bench not recorded |
| s2d replica's source node (nvt) | 0.35 V | 0.34 V | 0.34 V | bench not recorded |
| follower node nus (the unit's drain copy) | 0.42 V | | | bench not recorded |
| VBCORE | 1.45 V | 1.51 V | 1.38 V | bench not recorded |
| core's full-axis tail | 0.63 V | 0.58 V | 0.67 V | blk_vm |
| least Vds - Vdsat in the DAC stacks (dac_margin_mv), to which XRCM was set | 162 mV | 113 mV | 131 mV | blk_vm as the netlist gave it; Design failures gives the same three from the states bench |
| XMP4's copy of the 96 uA reference | | 81 uA | | bench not recorded |
| supply current, IREF included | about 0.37 mA | | | bench not recorded |
| VBCORE sigma, 8 mismatch samples | 28 mV | | | bench not recorded |
| DAC margin, 8 mismatch samples | | 94-116 mV | | bench not recorded |

With mismatch, VBCORE's spread comes mostly from the mirror copies' currents times the resistors.
It moves the DAC unit's drain copy and the tail together, which is why the DAC margin at ss_cold
stayed within 94-116 mV over the 8 samples.

## Design notes: s2d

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

## Design notes: PPF

eucvec_ppf is a two-stage RC polyphase filter of res_high_po and cap_mim_m3_1. The s2d's INP and
INN reach nodes A and B through MIM couplers. A and B each drive two stage-1 inputs: I+ tied to Q+
on A, I- tied to Q- on B. Both nodes are biased from VBCORE, the core's gate level, through
11 kohm. In each stage, output n takes its resistor from input n and its capacitor from input n-1
(n = 0 for I+, 1 for Q+, 2 for I-, 3 for Q-). The filter passes the sequence in which each phase
leads the one before by 90 deg, so **Q leads I by 90 deg**: the phase of (QP - QM)/(IP - IM) is
+90 deg. Because both phases of stage 1 are driven together, the error is all phase: the I and Q
amplitudes stay equal.

**Staggered poles, 1.18 GHz (stage 1) and 0.83 GHz (stage 2).** Each stage nulls the image (the
unwanted sequence) at its own pole, and the pair holds it over the kit's RC spread: at ss_cold R
and C are high and RC is about +25 %; at ff_hot they are low, about -20 %. The poles were placed
by measurement in blk_ppf. The planned 0.80 / 1.25 GHz gave 1.41 deg at tt but 0.17 / 0.36 deg at
ss_cold / ff_hot, so the poles were drawn in to balance the three corners at 0.83-0.91 deg (Design
failures, "Input chain, first cut"). The quadrature margin is small: a resize that came out 2 %
high moved ss_cold from 0.95 to 1.24 deg (Design failures, "Input chain, attempt 2"). Any change to
the PPF is therefore rechecked at every corner.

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
| XCA, XCB | MIM 45 x 45 um | 4.08 pF | 39 ohm at 1 GHz in series with the ~270 ohm input a side. 30 x 30 um cost 0.35 dB of s2d-to-I gain (Design failures, "Input chain, first cut") |
| XRBA, XRBB | res_high_po 0.35/10 | 10.9 kohm at tt | bias from VBCORE. No DC current flows in the PPF, so every output sits at VBCORE. With the coupler and the stage the pole is about 50 ns (3.3 MHz); 11 kohm is 40 times the ~270 ohm input a side |
| XR10-XR13 | res_high_po 2.85/7.7 | R1 = 1000 ohm | stage 1 with C1: 1/(2 pi R1 C1) = 1.18 GHz (arithmetic) |
| XC10-XC13 | MIM 8.02 x 8.02 um | C1 = 135 fF | |
| XR20-XR23 | res_high_po 2.85/16.67 | R2 = 2000 ohm | stage 2 with C2: 0.83 GHz (arithmetic) |
| XC20-XC23 | MIM 6.74 x 6.74 um | C2 = 96 fF | |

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
| s2d-to-I gain lost with 30 x 30 um couplers | 0.35 dB | blk_s2d (Design failures) |
| core pairs unbalanced after power-up, bias resistors 20 kohm / 11 kohm | until 0.81 / 0.64 us at ss_cold | powerup |
| cost of the 11 kohm bias resistors | 0.04 dB of NF, 0.07 dB of HD3 at tt | noise and hd3 (Design failures, "Power-up settling") |
| I/Q balance with the 11 kohm resistors | unchanged: they load A and B alike | states, at all three corners |

## Design notes: core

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

## Design notes: buffer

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

## Design notes: the analog top

eucvec (the analog top) joins the five leaves. The decoder's outputs are its inputs here: the DAC
codes CI6..CI0 and CQ6..CQ0 (MSB first) and the routes EIP, EIN, EIT, EQP, EQN and EQT. The benches
drive these pins with the decoder's per-state vectors, or join the decoder in d_cosim. RFIN is the
common-gate device's 50 ohm input; the top has no termination resistor. The tester holds ITEST at
0.6 V. VDDC is the same rail as VDD and feeds only the core's loads, so that the in-circuit tail
current can be read. Each net between the blocks (s2d to PPF, PPF to core, core to buffer)
carries an estimated 15 fF of wire load, about 100-150 um of met2/met3. The core's own wire-load
estimates left its netlist when it was drawn, since its extraction supplies them.
