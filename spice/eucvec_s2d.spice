* eucvec_s2d: noise-cancelling common-gate / common-source balun, the RF input stage
.subckt eucvec_s2d RFIN VBIN OUTP OUTN VBN VDD VSS
* XRDC: holds RFIN at 0 V DC; 20 kohm is 400 times the 50 ohm match
XRDC RFIN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
* XCC: 90x90 um MIM, 16 pF: 10 ohm at 1 GHz in series with the 50 ohm input at S
XCC RFIN S sky130_fd_pr__cap_mim_m3_1 w=90 l=90
* XRB1, XCD: MCG's gate at AC ground (3.2 pF, 50 ohm at 1 GHz) from VBIN; 3 kohm keeps the
* power-up pole near 65 ns, and MCG's gate noise cancels as its channel noise does. XCD's top
* plate is VSS: its bottom plate's substrate capacitance lands on GC, already AC ground
XRB1 VBIN GC VSS sky130_fd_pr__res_high_po w=0.35 l=2
XCD VSS GC sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* XMCG: the 50 ohm match, 1/(gm+gmb) = 20 mS at 6.8 uA/um (1.13 mA, 166 um); OUTP in phase with RFIN
XMCG OUTP GC S VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 m=32 mult=32 ad=1.51 as=1.51 pd=10.98 ps=10.98
* XRS: MCG's current, 318 ohm at tt from S (0.36 V); a resistor, not a VBN sink, since noise
* entering at S is not cancelled and 4kT/R is a third of the sink's. w 5.73 (a fixed width) at
* the resistance of the first cut's w 6 l 4.6
XRS S VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.335
* XCG, XRB2: MCS's gate coupled from S (3.2 pF against its ~0.3 pF), biased from NB through 6 kohm;
* XCG's bottom plate (substrate capacitance, ~50 fF) on S, where it costs less NF than on G
XCG G S sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRB2 NB G VSS sky130_fd_pr__res_high_po w=0.35 l=5
* XMCS: gm 28 mS = 1.4/Rs at 7.3 uA/um (1.82 mA, 250 um); copies S to OUTN inverted, which
* cancels MCG's channel noise in OUTP-OUTN when gm(MCS) RL(N) = RL(P)/Rs
XMCS OUTN G VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 m=48 mult=48 ad=1.51 as=1.51 pd=10.98 ps=10.98
* XMB1, XMP1, XMP2, XMB2: 46 uA off VBN (the bias diode's finger) into a diode at MCS's density, 1/40
XMB1 PB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=4 mult=4 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
XMP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.25 l=0.15 ad=1.81 as=1.81 pd=13.08 ps=13.08
* XRL1A-B, XRL2A-C: RL(N) 450 and RL(P) 674 ohm at tt, two and three units of one strip in series,
* so the ratio is 1.5 at every corner, near the gm(MCS) Rs = 1.4 that cancellation asks; RL(P)
* leaves MCG 0.52 V of Vds at ss_cold
XRL1A VDD RN VSS sky130_fd_pr__res_high_po w=5.73 l=2.685
XRL1B RN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=2.685
XRL2A VDD RP1 VSS sky130_fd_pr__res_high_po w=5.73 l=2.685
XRL2B RP1 RP2 VSS sky130_fd_pr__res_high_po w=5.73 l=2.685
XRL2C RP2 OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.685
.ends eucvec_s2d
