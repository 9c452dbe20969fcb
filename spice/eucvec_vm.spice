* eucvec_vm: vector-sum core, four LVT pairs with their tails from two 7-bit current DACs
.subckt eucvec_vm IP IM QP QM OUTP OUTN VDDC VDD VSS VBN VCAS
+ CI6 CI5 CI4 CI3 CI2 CI1 CI0 CQ6 CQ5 CQ4 CQ3 CQ2 CQ1 CQ0 EIP EIN EIT EQP EQN EQT ITEST

* XRLP, XRLN: about 0.5 kohm, a 0.4 V drop at 0.8 mA: the pairs' HD3 falls as (Vo/Vdrop)^2, and the
* outputs stay in the buffer's input range
XRLP VDDC OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=3.15
XRLN VDDC OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=3.15

* pairs: 16 x 1.625/0.15 LVT a side, 30.8 uA/um at 0.8 mA (full axis), Vgs near 0.8 V for headroom;
* I+: IP pulls OUTN, so OUTP-OUTN = +gm RL (IP-IM); I-: drains crossed; Q the same
XMIP1 OUTN IP ti_p VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=16 mult=16 ad=0.4712 as=0.4712 pd=3.83 ps=3.83
XMIP2 OUTP IM ti_p VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=16 mult=16 ad=0.4712 as=0.4712 pd=3.83 ps=3.83
XMIN1 OUTP IP ti_n VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=16 mult=16 ad=0.4712 as=0.4712 pd=3.83 ps=3.83
XMIN2 OUTN IM ti_n VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=16 mult=16 ad=0.4712 as=0.4712 pd=3.83 ps=3.83
XMQP1 OUTN QP tq_p VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=16 mult=16 ad=0.4712 as=0.4712 pd=3.83 ps=3.83
XMQP2 OUTP QM tq_p VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=16 mult=16 ad=0.4712 as=0.4712 pd=3.83 ps=3.83
XMQN1 OUTP QP tq_n VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=16 mult=16 ad=0.4712 as=0.4712 pd=3.83 ps=3.83
XMQN2 OUTN QM tq_n VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=16 mult=16 ad=0.4712 as=0.4712 pd=3.83 ps=3.83
* XMD*: the dummy gates at both ends of each pair's two islands, as drawn: off, on the tail
XMDip ti_p VSS ti_p VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=4 mult=4 ad=0.4712 as=0.4712 pd=3.83 ps=3.83
XMDin ti_n VSS ti_n VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=4 mult=4 ad=0.4712 as=0.4712 pd=3.83 ps=3.83
XMDqp tq_p VSS tq_p VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=4 mult=4 ad=0.4712 as=0.4712 pd=3.83 ps=3.83
XMDqn tq_n VSS tq_n VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15 m=4 mult=4 ad=0.4712 as=0.4712 pd=3.83 ps=3.83

* route switches XMR*: 80 um, gate at VDD, about 20 ohm (31 mV at 1.6 mA); holds XMH* keep an idle
* tail at VDDC so its pair stays cut off; each enable through two inverters (E -> e<x>b -> e<x>on)

XNEip1 eipb EIP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPEip1 eipb EIP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEip2 eipon eipb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPEip2 eipon eipb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRip ti_p eipon dac_i VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMHip ti_p eipon VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEin1 einb EIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPEin1 einb EIN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEin2 einon einb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPEin2 einon einb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRin ti_n einon dac_i VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMHin ti_n einon VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEit1 eitb EIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPEit1 eitb EIT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEit2 eiton eitb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPEit2 eiton eitb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRit ITEST eiton dac_i VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNEqp1 eqpb EQP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPEqp1 eqpb EQP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEqp2 eqpon eqpb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPEqp2 eqpon eqpb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRqp tq_p eqpon dac_q VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMHqp tq_p eqpon VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEqn1 eqnb EQN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPEqn1 eqnb EQN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEqn2 eqnon eqnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPEqn2 eqnon eqnb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRqn tq_n eqnon dac_q VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMHqn tq_n eqnon VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEqt1 eqtb EQT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPEqt1 eqtb EQT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEqt2 eqton eqtb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPEqt2 eqton eqtb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRqt ITEST eqton dac_q VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DACs: bit b is one kit instance of 2^b units (m=2^b mult=2^b); benches read is<b>, ic<b>, qs<b>, qc<b>
* XMU: 1.68/0.5 on VBN, 7.5 uA/um at its 0.3 V of Vds: a 12.7 uA LSB, 1.62 mA full scale
* XMC: cascode 2/0.15 on VCAS, Vdsat 0.073 V; its gm ro of about 17 lifts the unit's ro for ITEST
* XMS to the DAC output, XMD to VDD: 1/0.15 a unit, in triode (22 mV); XNB/XPB doubled for bits 4-6
* DAC_I
XMUi6 is6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m=64 mult=64 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCi6 ic6 VCAS is6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSi6 dac_i ion6 ic6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDi6 VDD ioff6 ic6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAi6 ioff6 CI6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAi6 ioff6 CI6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBi6 ion6 ioff6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBi6 ion6 ioff6 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUi5 is5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCi5 ic5 VCAS is5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSi5 dac_i ion5 ic5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDi5 VDD ioff5 ic5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAi5 ioff5 CI5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAi5 ioff5 CI5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBi5 ion5 ioff5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBi5 ion5 ioff5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUi4 is4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m=16 mult=16 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCi4 ic4 VCAS is4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSi4 dac_i ion4 ic4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDi4 VDD ioff4 ic4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAi4 ioff4 CI4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAi4 ioff4 CI4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBi4 ion4 ioff4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBi4 ion4 ioff4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUi3 is3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m=8 mult=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCi3 ic3 VCAS is3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSi3 dac_i ion3 ic3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDi3 VDD ioff3 ic3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAi3 ioff3 CI3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAi3 ioff3 CI3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBi3 ion3 ioff3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBi3 ion3 ioff3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUi2 is2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m=4 mult=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCi2 ic2 VCAS is2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSi2 dac_i ion2 ic2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDi2 VDD ioff2 ic2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAi2 ioff2 CI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAi2 ioff2 CI2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBi2 ion2 ioff2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBi2 ion2 ioff2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUi1 is1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m=2 mult=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCi1 ic1 VCAS is1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSi1 dac_i ion1 ic1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDi1 VDD ioff1 ic1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAi1 ioff1 CI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAi1 ioff1 CI1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBi1 ion1 ioff1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBi1 ion1 ioff1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUi0 is0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCi0 ic0 VCAS is0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSi0 dac_i ion0 ic0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDi0 VDD ioff0 ic0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAi0 ioff0 CI0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAi0 ioff0 CI0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBi0 ion0 ioff0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBi0 ion0 ioff0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* DAC_Q
XMUq6 qs6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m=64 mult=64 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCq6 qc6 VCAS qs6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSq6 dac_q qon6 qc6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDq6 VDD qoff6 qc6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAq6 qoff6 CQ6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAq6 qoff6 CQ6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBq6 qon6 qoff6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBq6 qon6 qoff6 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUq5 qs5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCq5 qc5 VCAS qs5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSq5 dac_q qon5 qc5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDq5 VDD qoff5 qc5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAq5 qoff5 CQ5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAq5 qoff5 CQ5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBq5 qon5 qoff5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBq5 qon5 qoff5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUq4 qs4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m=16 mult=16 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCq4 qc4 VCAS qs4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSq4 dac_q qon4 qc4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDq4 VDD qoff4 qc4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAq4 qoff4 CQ4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAq4 qoff4 CQ4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBq4 qon4 qoff4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBq4 qon4 qoff4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUq3 qs3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m=8 mult=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCq3 qc3 VCAS qs3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSq3 dac_q qon3 qc3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDq3 VDD qoff3 qc3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAq3 qoff3 CQ3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAq3 qoff3 CQ3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBq3 qon3 qoff3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBq3 qon3 qoff3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUq2 qs2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m=4 mult=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCq2 qc2 VCAS qs2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSq2 dac_q qon2 qc2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDq2 VDD qoff2 qc2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAq2 qoff2 CQ2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAq2 qoff2 CQ2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBq2 qon2 qoff2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBq2 qon2 qoff2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUq1 qs1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m=2 mult=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCq1 qc1 VCAS qs1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSq1 dac_q qon1 qc1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDq1 VDD qoff1 qc1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAq1 qoff1 CQ1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAq1 qoff1 CQ1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBq1 qon1 qoff1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBq1 qon1 qoff1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUq0 qs0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCq0 qc0 VCAS qs0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSq0 dac_q qon0 qc0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDq0 VDD qoff0 qc0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAq0 qoff0 CQ0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAq0 qoff0 CQ0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBq0 qon0 qoff0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBq0 qon0 qoff0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XMUdum: the unit array's dummy ring (68 sites) and two spare sites, as drawn: gate on VBN, rest on VSS
XMUdum VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 m=70 mult=70 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends eucvec_vm
