* eucvec_bias: IREF into the VBN diode; passive replicas set VCAS, VBIN and VBCORE
.subckt eucvec_bias IREF VBN VCAS VBIN VBCORE VDD VSS

* XMB0: the VBN diode, 8 fingers of 1.5625/0.5 at 8 uA/um; every VBN sink is drawn in this finger
XMB0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=8 mult=8 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
* XRBN, XCBN: about 9 kohm and 1 pF into the VBN gates (no DC drop), a pole near 18 MHz
XRBN IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=8
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* XMN1, XMP1: 100 uA (8 sink fingers keep the copies matched) into a PMOS diode at 0.63 uA/um, so
* that the VBCORE copy still works with 0.13 V of Vsd at ss_cold
XMN1 pb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=8 mult=8 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
XMP1 pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58

* XMP2, XMC1, XRCS: 25 uA into a replica of the DAC cascode at its density on about 15 kohm (wide for
* matching): the DAC unit's Vds = VCAS - Vgs(cascode) = 25 uA x R, about 0.36 V
XMP2 VCAS pb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1 VCAS VCAS ncs VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRCS ncs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=31.6
XCCS VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* XMP3, XMV1, XRVT: 25 uA into a replica of the s2d device at 8 uA/um on about 14.5 kohm:
* VBIN = Vgs + 0.35 V, so the s2d's source node sits near 0.35 V
XMP3 VBIN pb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMV1 VBIN VBIN nvt VSS sky130_fd_pr__nfet_01v8 w=3.125 l=0.15 ad=0.9063 as=0.9063 pd=6.83 ps=6.83
XRVT nvt VSS VSS sky130_fd_pr__res_high_po w=0.69 l=29.7

* XMF, XMS0: a follower from VCAS copies the DAC unit's drain (nus); the sink's 125 uA is the
* follower's 25 uA and the LVT branch's 100 uA
XMF VDD VCAS nus VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS0 nus VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=10 mult=10 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
* XRCM: about 1.8 kohm, the cascode's least Vds (Vdsat + 0.1 V) and 20 mV for the LVT copy's
* shortfall at ss_cold, less the follower's offset
XRCM ncm nus VSS sky130_fd_pr__res_high_po w=1.41 l=6.6
* XMRS, XMRR: the steering and route switches at their own densities, gates at VDD
XMRS nsw VDD ncm VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRR ntl VDD nsw VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* XMP4, XML1: 100 uA into two fingers of the core pair's LVT device at its full-axis density:
* VBCORE = tail + Vgs(LVT), so the core's tails sit where the DAC stack needs them
XMP4 VBCORE pb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58
XML1 VBCORE VBCORE ntl VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=2 mult=2 ad=0.4713 as=0.4713 pd=3.83 ps=3.83
.ends eucvec_bias
