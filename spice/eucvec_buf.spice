* eucvec_buf: NMOS source-follower output buffer, the core into the next stage
.subckt eucvec_buf INP INN OUTP OUTN VBN VDD VSS
* XMFP, XMFN: LVT, 60 um at 20 uA/um, gm about 14 mS against the 200 fF load's 1.3 mS at 1 GHz;
* LVT keeps the output above the sink's Vdsat at ss_cold; bulk on VSS
XMFP VDD INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFN VDD INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
* XMSP, XMSN: 1.2 mA a side at the VBN contract's 8 uA/um, in 96 of the bias diode's 1.5625 um fingers
XMSP OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=96 mult=96 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
XMSN OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=96 mult=96 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
* XMDF, XMDS: the dummy gates at the ends of the follower row (gate on VSS, both sides on VDD) and of
* each of the eight sink rows (gate on VBN, both sides on VSS), as drawn
XMDF VDD VSS VDD VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDS VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=16 mult=16 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
.ends eucvec_buf
