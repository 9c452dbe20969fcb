* eucvec_bias: IREF (100 uA) into the VBN diode; PMOS mirror copies of 25 uA build VCAS and VBIN,
* and 100 uA builds VBCORE from passive replicas (diodes, a follower, resistors; no loop, no amplifier).
* Supply current about 0.37 mA with IREF (budget 0.4 mA).
.subckt eucvec_bias IREF VBN VCAS VBIN VBCORE VDD VSS

* ---- VBN: the contract's diode, nfet_01v8 W = 1.5625 x 8 = 12.5 um, L = 0.5 at 100 uA = 8 uA/um
* (gm/ID nfet_01v8 L0.5 vsb0: gm/ID 10 at 8.7 uA/um, Vgs 0.80 V; measured 0.806 V at tt).
XMB0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=8 mult=8 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
* RC filter to the VBN net (gates only, no DC drop): about 9 kohm and 1 pF, pole near 18 MHz
XRBN IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=8
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---- PMOS reference: 100 uA sink on VBN (W = 1.5625 x 8 = 12.5 um, as XMB0: at 25 uA a 3.1 um sink
* gave the copies about 5 % sigma of mismatch, and every IR level shift below moves with it) into a
* pfet_01v8 diode, W = 5 x 32 = 160 um, L = 0.5 at 0.63 uA/um (gm/ID pfet_01v8 L0.5: gm/ID 12.4 at
* 1.2 uA/um, Vdsat 0.136 V; lower still here), low density so the VBCORE copy works with 0.13 V of Vsd
* at ss_cold (1.62 V): there it gives 81 uA of the reference's 96 uA (channel-length modulation and its
* edge; VBCORE about 30 mV low, taken up by XRCM).
XMN1 pb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=8 mult=8 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
XMP1 pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- VCAS: 25 uA (pfet copy, 8 fingers) into a diode replica of the DAC cascode at its density
* (nfet_01v8 W=4 L=0.15 at 6.25 uA/um, as XMC's W=2 at 12.5 uA) on a poly resistor of about 15 kohm
* (w=0.69 l=31.6, wide for matching): the DAC unit's Vds = VCAS - Vgs(cascode) = about 25 uA x R
* = 0.36 V; measured 0.33 V at tt, 0.31 ss_cold, 0.31 ff_hot (the DAC cascode sits at lower Vds, DIBL),
* against a unit Vdsat of 0.16, 0.13 and 0.18 V.
XMP2 VCAS pb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1 VCAS VCAS ncs VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRCS ncs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=31.6
XCCS VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- VBIN: 25 uA into a diode replica of the s2d pair device (nfet_01v8 L=0.15, W = 3.125 um at
* 8 uA/um; gm/ID nfet_01v8 L0.15 vsb0.3: gm/ID 15 at 8.1 uA/um, Vgs 0.80 V) on a poly resistor of
* about 14.5 kohm (w=0.69 l=29.7, wide for matching): VBIN = Vgs(pair at its density, Vsb 0.35 V)
* + 0.35 V, so the s2d tail sits near 0.35 V (replica node nvt: 0.35 V tt, 0.34 ss_cold and ff_hot).
XMP3 VBIN pb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMV1 VBIN VBIN nvt VSS sky130_fd_pr__nfet_01v8 w=3.125 l=0.15 ad=0.9063 as=0.9063 pd=6.83 ps=6.83
XRVT nvt VSS VSS sky130_fd_pr__res_high_po w=0.69 l=29.7

* ---- VBCORE: replica of a core pair side over the DAC stack at its least Vds.
* follower XMF (DAC cascode type, W = 4 x 2 = 8 um, L = 0.15, 25 uA) from VCAS reproduces the DAC
* unit's drain (node nus: 0.42 V at tt, above the unit's 0.33 V since its drain is at VDD, DIBL);
* its sink XMS0 on VBN carries 125 uA (W = 125/8 = 15.6 um): 25 uA for the follower and the
* 100 uA of the LVT branch, which enters nus from above.
XMF VDD VCAS nus VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS0 nus VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=10 mult=10 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
* cascode's least Vds: Vdsat (0.07 V) + 0.1 V, about 0.17 V at 100 uA, plus about 20 mV for the LVT
* copy's shortfall at ss_cold, less the follower's offset above: res_high_po of about 1.8 kohm
* (w=1.41 l=6.6), set by blk_vm's dac_margin_mv (113 mV at ss_cold, 131 ff_hot, 162 tt)
XRCM ncm nus VSS sky130_fd_pr__res_high_po w=1.41 l=6.6
* switch replicas at the real devices' densities, gates at VDD: steering (W=1 per 12.5 uA -> W=8 at
* 100 uA) and route (W=80 per 1.6 mA -> W=5 at 100 uA)
XMRS nsw VDD ncm VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRR ntl VDD nsw VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* LVT replica of one core pair side at full scale: two of the pair's fingers at the pair's full-axis
* density (0.8 mA over 26 um -> 100 uA over 3.25 um). VBCORE = tail + Vgs(LVT): 1.45 V at tt,
* 1.51 ss_cold, 1.38 ff_hot; the core's full-axis tail then sits at 0.63, 0.58, 0.67 V (blk_vm).
* Mismatch (8 samples at tt): VBCORE sigma 28 mV, mostly the mirror copies' current times the
* resistors; it moves the DAC unit's drain and the tail together, so at ss_cold (8 samples) the DAC
* margin stayed within 94-116 mV.
XMP4 VBCORE pb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58
XML1 VBCORE VBCORE ntl VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=2 mult=2 ad=0.4713 as=0.4713 pd=3.83 ps=3.83
.ends eucvec_bias
