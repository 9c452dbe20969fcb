* eucvec_dac_replica: the bench's copy of one DAC bit's current source (unit and cascode), so that a
* deck can know their Vdsat without reading device parameters inside the core (whose devices the
* extracted netlist renumbers). Bench model only, not IP.
* Ports: S, the bit's unit drain = cascode source (is<b>, qs<b> in eucvec_vm); C, its cascode drain
* (ic<b>, qc<b>); VBN, VCAS, the gates' bias nets; VSS, the core's ground. units: the bit's 2^b.
* The E sources copy those nets onto the copy's terminals and draw nothing from them, so the copy sits
* at the core's Vgs, Vds and Vsb: its Vdsat is the core's bit's. Devices as in eucvec_vm, with the
* bit's m and mult, so that a mismatch run gives the copy a bit's spread (its own draw, not the core's).
* Read: @m.<instance>.xmu.msky130_fd_pr__nfet_01v8[vdsat] (unit), ...xmc... (cascode).
.subckt eucvec_dac_replica S C VBN VCAS VSS units=1
Es rs 0 S 0 1
Ec rc 0 C 0 1
Eg rg 0 VBN 0 1
Ek rk 0 VCAS 0 1
Ev rv 0 VSS 0 1
* unit: nfet_01v8 W=1.68 L=0.5 on VBN (eucvec_vm XMU); cascode: nfet_01v8 W=2 L=0.15 on VCAS (XMC)
XMU rs rg rv rv sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m={units} mult={units} ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMC rc rk rs rv sky130_fd_pr__nfet_01v8 w=2 l=0.15 m={units} mult={units} ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends eucvec_dac_replica
