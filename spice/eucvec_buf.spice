* eucvec_buf: source-follower output buffer, core outputs to the next stage.
* Ports: INP INN (core outputs, DC about VDDC - 0.45 V) OUTP OUTN (to the next stage, modelled by
* the benches as 200 fF each side to VSS and 5 kohm differential) VBN (sink bias) VDD VSS.
* Budget: 1.2 mA a side, about -2 dB into the next-stage load, HD3 about -55 dBc.
.subckt eucvec_buf INP INN OUTP OUTN VBN VDD VSS
* Followers: LVT so that the output stays above the sink's Vdsat at ss_cold (input near 1.12 V,
* Vgs about 0.85 V cold). 1.2 mA over W = 60 um is 20 uA/um: (gm/ID nfet_01v8_lvt L0.15 vsb0.4:
* gm/ID about 12 at 20 uA/um), gm about 14 mS against 1.3 mS of the 200 fF load at 1 GHz.
* Bulk on VSS (no isolated well): body effect costs about 1 dB, accounted in the budget.
XMFP VDD INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFN VDD INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Sinks: the VBN contract (nfet_01v8 L=0.5, 8 uA/um): 1.2 mA / 8 uA/um = 150 um, in fingers of the
* bias diode's own width (1.5625 um, 96 of them): 15 um fingers ran at 9.75 uA/um against the diode's
* narrow ones (the kit's narrow-width threshold shift), 2.9 mA for the buffer at tt.
XMSP OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=96 mult=96 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
XMSN OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=96 mult=96 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
* estimated wire load: output straps to the pins
Cw_outp OUTP VSS 20f
Cw_outn OUTN VSS 20f
.ends eucvec_buf
