* eucvec_dac_replica: a bench copy of one DAC bit's unit and cascode, not IP
.subckt eucvec_dac_replica S C VBN VCAS VSS units=1
* the core's nets copied onto the copy's terminals, drawing nothing
Es rs 0 S 0 1
Ec rc 0 C 0 1
Eg rg 0 VBN 0 1
Ek rk 0 VCAS 0 1
Ev rv 0 VSS 0 1
* unit: eucvec_vm's XMU, on VBN
XMU rs rg rv rv sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m={units} mult={units} ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* cascode: eucvec_vm's XMC, on VCAS
XMC rc rk rs rv sky130_fd_pr__nfet_01v8 w=2 l=0.15 m={units} mult={units} ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends eucvec_dac_replica
