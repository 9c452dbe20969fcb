* eucvec_s2d -- single-to-differential input stage, 1 GHz, SKY130 (noise-cancelling CG-CS balun)
* RFIN (50 ohm, DC 0 V) -> MIM coupler -> node S, the source of the common-gate device MCG,
* whose 1/(gm+gmb) is the 50 ohm match: no termination resistor, so the pin's signal is not
* shared with a noisy 50 ohm (the first cut's resistive termination + pair: nf 16.1 dB).
* MCG's drain is OUTP (in phase with RFIN). The common-source device MCS senses node S through
* a MIM and drives OUTN (inverted). MCG's channel noise moves S and OUTP in the same sense; MCS
* copies S to OUTN inverted, so it cancels in OUTP-OUTN when gm(MCS)*RL(N) = RL(P)/Rs, which is
* also the condition for equal signal at the two outputs (Bruccoleri/Blaakmeer balun LNA).
* MCS runs at 1.4x MCG's gm (its own noise, referred to the pin, falls as 1/gm) with RL(N) =
* RL(P)/1.5. Noise shares at the I output (tt): PPF resistors 61 % (stage 2 46 %), the source
* 16 %, MCS 15 %, MCG 2.5 % (cancelled), S resistor 2.6 %, loads 2.9 %.
* Gain: vd ~ gm*RL*vs (vs the source EMF), twice the terminated pair's gm*RL*vs/2.
* MCG's gate sits at VBIN (AC ground), so S = VBIN - Vgs = 0.36 V (VBIN unchanged from the
* bias block's Vgs(8 uA/um, Vsb 0.35) + 0.35 V). MCS's gate is biased by a mirror off VBN
* (46 uA) into a diode replica of MCS at the same density. Supply current 3.05 mA at tt
* (2.58 ss_cold, 3.78 ff_hot). Output DC is not used downstream (AC-coupled into eucvec_ppf).
.subckt eucvec_s2d RFIN VBIN OUTP OUTN VBN VDD VSS
* --- RFIN's DC level: 20 kohm res_high_po to VSS holds the pin at 0 V when its source is AC
*     coupled or absent (400 times the 50 ohm match: no measurable noise or loss)
XRDC RFIN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
* --- input coupler: 90x90 um MIM = 16 pF, 10 ohm at 1 GHz in series with the 50 ohm CG input
XCC RFIN S sky130_fd_pr__cap_mim_m3_1 w=90 l=90
* --- MCG gate AC ground: VBIN through 3 kohm res_high_po (w 0.35 l 2: 2.95 kohm at tt), 40x40 um
*     MIM = 3.2 pF to VSS (50 ohm at 1 GHz, against MCG's ~120 fF gate). VBIN's replica has about
*     17 kohm of output impedance, so this pole is (17k + R) x 3.3 pF: with 20 kohm it was 130 ns,
*     the slowest bias net at power-up (settling 0.90 us at tt, 1.15 us ss_cold, powerup bench);
*     3 kohm gives about 65 ns. A gate-voltage noise of MCG cancels as its channel noise does, so
*     the smaller resistor costs no NF (9.564 dB at tt either way, noise bench)
XRB1 VBIN GC VSS sky130_fd_pr__res_high_po w=0.35 l=2
XCD GC VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* --- MCG: W = 32 x 5.2 = 166 um, L 0.15, 1.13 mA at tt (6.8 uA/um)
*     (gm/ID nfet_01v8 L0.15 vsb0.3: gm/ID 16.3 at 5.9 uA/um, Vgs 0.78 V) -> gm 17.9 mS +
*     gmb 2.3 mS = 20 mS = 1/Rs; input real part 42.6-44.7 ohm over the corners, S11 -11.2..-12.1 dB
XMCG OUTP GC S VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 m=32 mult=32 ad=1.51 as=1.51 pd=10.98 ps=10.98
* --- MCG's current: 300 ohm res_high_po to VSS (w 6, l 4.6: 317 ohm/sq x 0.77 sq + heads) at
*     0.36 V. A resistor, not the VBN sink: its noise current 4kT/R is a third of the L0.5
*     sink's 4kT*gamma*gm (13 mS), and that noise enters at S where it is not cancelled
*     (sink: nf 9.25 dB at tt; resistor: 8.93 dB). Its current follows the poly corner
*     (S is pinned near 0.35 V by VBIN): 0.96-1.40 mA over ss_cold..ff_hot.
XRS S VSS VSS sky130_fd_pr__res_high_po w=6 l=4.6
* --- MCS gate: 40x40 um MIM = 3.2 pF from S (>> MCS's ~0.3 pF Miller-loaded gate), bias from NB
*     through 6 kohm (w 0.35 l 5: 5.9 kohm at tt): with the gate's ~4.5 pF the pole is about 30 ns.
*     With 20 kohm (about 95 ns) S's rise at power-up kicked G through XCG, and MCS's current
*     drifted with it (OUTN 10 mV off at 1 us at tt, powerup bench); 6 kohm's noise current, into S
*     through XCG, costs 0.02 dB of NF and 0.08 dB of HD3 at tt (noise and hd3 benches)
XCG S G sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRB2 NB G VSS sky130_fd_pr__res_high_po w=0.35 l=5
* --- MCS: source at VSS, W = 48 x 5.2 = 250 um, L 0.15, 1.82 mA at tt (7.3 uA/um)
*     (gm/ID nfet_01v8 L0.15 vsb0: gm/ID 15.7 at 6.4 uA/um, Vgs 0.74 V; Vds 0.6 there) -> gm 28 mS = 1.4/Rs
XMCS OUTN G VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 m=48 mult=48 ad=1.51 as=1.51 pd=10.98 ps=10.98
* --- MCS bias: 46 uA sink on VBN (nfet_01v8 4 x 1.5625/0.5, the bias diode's finger: a 6.25 um
*     finger ran 13 % high against it, the kit's narrow-width shift; bias contract), pfet 1:1 mirror (L 0.5,
*     W 4: low current, any size), into a diode nfet_01v8 6.25/0.15 at MCS's density;
*     MCS / diode = 250 / 6.25 = 40 (the diode at Vds 0.72 V, MCS at 0.98 V: +1 % from gds)
XMB1 PB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=4 mult=4 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
XMP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.25 l=0.15 ad=1.81 as=1.81 pd=13.08 ps=13.08
* --- loads, res_high_po 5.73 um wide (317 ohm/sq body + 59 ohm heads), in the ratio 1.5:
*     RL(P) 640 ohm (l 10.5): 1.13 mA drops 0.75 V, OUTP at 1.05 V (0.88 V at ss_cold, MCG's
*     Vds 0.53 V there); RL(N) 427 ohm (l 6.65): 1.82 mA drops 0.82 V, OUTN at 0.98 V.
*     480/480 ohm gave 0.2 dB more nf; 960/640 would starve MCG's Vds at ss_cold.
XRL1 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=6.65
XRL2 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=10.5
* estimated wire load, output routing to the PPF couplers
Cw_outp OUTP VSS 15f
Cw_outn OUTN VSS 15f
.ends eucvec_s2d
