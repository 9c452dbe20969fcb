* eucvec: 1 GHz 6-bit vector-modulator phase shifter, the analog top of the five leaves
.subckt eucvec RFIN OUTP OUTN IREF ITEST VDD VDDC VSS
+ CI6 CI5 CI4 CI3 CI2 CI1 CI0 CQ6 CQ5 CQ4 CQ3 CQ2 CQ1 CQ0 EIP EIN EIT EQP EQN EQT
Xbias IREF vbn vcas vbin vbcore VDD VSS eucvec_bias
Xs2d RFIN vbin s2p s2n vbn VDD VSS eucvec_s2d
Xppf s2p s2n ip im qp qm vbcore VSS eucvec_ppf
Xvm ip im qp qm cop con VDDC VDD VSS vbn vcas
+ CI6 CI5 CI4 CI3 CI2 CI1 CI0 CQ6 CQ5 CQ4 CQ3 CQ2 CQ1 CQ0 EIP EIN EIT EQP EQN EQT ITEST eucvec_vm
Xbuf cop con OUTP OUTN vbn VDD VSS eucvec_buf
* estimated wire loads between the blocks (about 100-150 um of met2/met3 each)
Cw_s2p s2p VSS 15f
Cw_s2n s2n VSS 15f
Cw_ip ip VSS 15f
Cw_im im VSS 15f
Cw_qp qp VSS 15f
Cw_qm qm VSS 15f
Cw_cop cop VSS 15f
Cw_con con VSS 15f
.ends eucvec
