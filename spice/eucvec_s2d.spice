* eucvec_s2d -- single-to-differential input stage, 1 GHz, SKY130
* RFIN (50 ohm, DC 0 V) -> 50 ohm poly termination; MIM coupling into the gate of M1; M2's gate
* is the AC ground (VBIN through an equal resistor, MIM decoupling). Resistively loaded nfet pair
* on a 2.5 mA sink (bias contract). Differential gain gm*RL: gm 18 mS a side (2.3 mA at tt),
* RL 480 ohm -> about +18 dB unloaded; the PPF's input (about 270 ohm a side) in parallel with
* RL brings it to about +10 dB in place (blk_s2d). OUTP rises with RFIN. Output DC is not used
* downstream (AC-coupled into eucvec_ppf, review R1).
.subckt eucvec_s2d RFIN VBIN OUTP OUTN VBN VDD VSS
* --- input termination: 50 ohm to VSS (res_generic_po, 48.2 ohm/sq at tt: 4 um wide, 1.05 sq;
*     it sets F = 2 at the pin, the pin seeing 25 ohm)
XRT RFIN VSS sky130_fd_pr__res_generic_po w=4 l=4.2
* --- coupling: 40x40 um MIM = 3.2 pF, 50 ohm at 1 GHz, >> the gate's Miller-loaded ~0.3 pF
XCC RFIN GP sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* --- gate bias: both gates fed from VBIN through equal 20 kohm res_high_po (w 0.35, l 20);
*     pole with 3.2 pF at 2.5 MHz, noise shunted by the 25 ohm source+termination at 1 GHz
XRB1 VBIN GP VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRB2 VBIN GN VSS sky130_fd_pr__res_high_po w=0.35 l=20
* --- M2 gate AC ground: 40x40 um MIM = 3.2 pF to VSS (50 ohm at 1 GHz)
XCD GN VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* --- pair: 1.25 mA a side at 7.8 uA/um, W = 32 x 5 = 160 um, L 0.15 (min L: ft 28 GHz)
*     (gm/ID nfet_01v8 L0.15 vsb0.3: gm/ID 15.2 at 8.1 uA/um, Vgs 0.80 V) -> gm 18 mS a side.
*     The pair's noise, 2*gamma/gm at the gate (gamma ~1.4 here), dominates the s2d's NF;
*     wider (lower density) was tried: 240 and 400 um gave less gain, no better NF
XM1 OUTN GP TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 OUTP GN TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58
* --- tail: bias-contract sink, 8 uA/um at L 0.5 on VBN: 2.5 mA -> W = 50 x 6.25 = 312.5 um
*     (gm/ID nfet_01v8 L0.5 vsb0: 8.7 uA/um at Vgs 0.80 V, vdsat 0.16 V); at its Vds of
*     0.36 V it carries 2.31 mA at tt (7.4 uA/um; the contract's diode runs at Vds 0.8 V)
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 m=50 mult=50 ad=1.81 as=1.81 pd=13.08 ps=13.08
* --- loads: 480 ohm res_high_po, 5.73 um wide (0.22 mA/um), l 7.4 um: 1.16 mA drops 0.57 V
*     (317 ohm/sq body x 1.33 sq + 59 ohm heads)
XRL1 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=7.4
XRL2 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=7.4
* estimated wire load, output routing to the PPF couplers
Cw_outp OUTP VSS 15f
Cw_outn OUTN VSS 15f
.ends eucvec_s2d
