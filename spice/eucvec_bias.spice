* eucvec_bias: IREF into the VBN diode; passive replicas set VCAS, VBIN and VBCORE
.subckt eucvec_bias IREF VBN VCAS VBIN VBCORE VDD VSS

* XMB0: the VBN diode, 8 fingers of 1.5625/0.5 at 8 uA/um; every VBN sink is drawn in this finger
XMB0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=8 mult=8 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
* XRBN, XCBN: about 9 kohm and 1 pF into the VBN gates (no DC drop), a pole near 18 MHz
XRBN IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=8
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* XMN1, XMP1: 50 uA (4 sink fingers) into a PMOS diode at 0.63 uA/um; every PMOS copy below is
* drawn in its finger, 3.125 uA a finger
XMN1 pb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=4 mult=4 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
XMP1 pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VCAS, no resistor: ncs = VBN - Vgs(XMK), a wide LVT follower in weak inversion (6 uA in 360 um,
* L 0.5 as the unit), 0.35-0.44 V; the DAC unit's Vds is ncs less the cascode copy's offset below,
* its Vdsat + 0.14 to 0.17 V at every corner: both follow the L 0.5 threshold, and Vgs(XMK) falls
* with heat as the unit's Vdsat rises (no poly resistor, so the passives' corner does not move it)
XMK VDD VBN ncs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=36 mult=36 ad=2.9 as=2.9 pd=20.58 ps=20.58
* XMS1: 25 uA at ncs, XMP2's 18.75 uA through XMC1 and the rest (about 6 uA) through XMK
XMS1 ncs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=2 mult=2 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
* XMP2, XMC1: 18.75 uA into four of the DAC cascode's fingers (2/0.15) at a third of its density
* (four for matching): VCAS = ncs + Vgs(cascode copy)
XMP2 VCAS pb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=3 mult=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC1 VCAS VCAS ncs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCCS VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* XMP3, XMV1, XRVT: 37.5 uA into one finger of the s2d's common-gate device (5.2/0.15), near its
* 6.8 uA/um, on about 10.3 kohm: VBIN = Vgs + 0.37 V, so the s2d's source node sits at 0.36 V
XMP3 VBIN pb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMV1 VBIN VBIN nvt VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.51 as=1.51 pd=10.98 ps=10.98
XRVT nvt VSS VSS sky130_fd_pr__res_high_po w=0.69 l=20.9

* XMF, XMS0: a follower from VCAS in eight cascode fingers copies the DAC unit's drain (nus); the
* sink's 150 uA is the LVT branch's current and the rest (13-60 uA) the follower's
XMF VDD VCAS nus VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS0 nus VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=12 mult=12 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
* XRCM: about 1.8 kohm, the cascode's least Vds (its Vdsat + 0.1 V and more) above the follower
XRCM ncm nus VSS sky130_fd_pr__res_high_po w=1.41 l=6.6
* XMRS, XMRR: the steering and route switches in their own fingers at their densities (1/0.15 a
* 12.5 uA unit; 5/0.15 a 0.8 mA route finger), gates at VDD
XMRS nsw VDD ncm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRR ntl VDD nsw VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* XMP4, XML1: two fingers of the core pair's LVT device at its full-axis density: VBCORE = tail +
* Vgs(LVT). XMP4 has 1.375 times the fingers of its 100 uA share: at 1.62 V VBCORE sits about
* 0.06 V below VDD and XMP4, in triode, gives 85-95 uA; at 1.98 V 135 uA, and the tails ride higher
XMP4 VBCORE pb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=22 mult=22 ad=2.9 as=2.9 pd=20.58 ps=20.58
XML1 VBCORE VBCORE ntl VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=2 mult=2 ad=0.4713 as=0.4713 pd=3.83 ps=3.83
* XMD*: the dummy fingers at the ends of each row and island, as drawn: gates on the row's bar,
* both sides on one net
XMDA VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=2 mult=2 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
XMDC ncs VCAS ncs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDF nus VCAS nus VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDL ntl VBCORE ntl VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=2 mult=2 ad=0.4713 as=0.4713 pd=3.83 ps=3.83
XMDP VDD pb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDQ VCAS pb VCAS VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends eucvec_bias
