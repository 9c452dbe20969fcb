* eucvec_ppf: two-stage staggered RC polyphase filter, I and Q from the s2d (Q leads I by 90 deg)
.subckt eucvec_ppf INP INN IP IM QP QM VBCORE VSS
* --- XCA+XCA2, XCB+XCB2: MIM couplers, 4.1 pF: 39 ohm at 1 GHz against the ~270 ohm input a side;
*     each a cap_mim_m3_1 under a cap_mim_m3_2 of the same 38 x 26.55 um, so the met3 plate that
*     faces the substrate on A (B) is half the area of one 4.1 pF MIM (m3_2: met5 top plate first)
XCA INP A sky130_fd_pr__cap_mim_m3_1 w=38 l=26.55
XCA2 A INP sky130_fd_pr__cap_mim_m3_2 w=38 l=26.55
XCB INN B sky130_fd_pr__cap_mim_m3_1 w=38 l=26.55
XCB2 B INN sky130_fd_pr__cap_mim_m3_2 w=38 l=26.55
* --- XRBA, XRBB: A and B, so every output, at VBCORE (the core's gate level) through 11 kohm; no DC
XRBA VBCORE A VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRBB VBCORE B VSS sky130_fd_pr__res_high_po w=0.35 l=10
* --- stage 1: R1 = 1000 ohm (w 2.85, l 7.7), C1 = 118 fF (7.5x7.5 um), pole 1.35 GHz; inputs A A B B
*     stage 2 at 0.73 GHz, staggered over the RC spread and centred on the drawn core's gate load
*     (the PPF's share of the RMS phase error 0.33 / 0.25 / 0.19 deg at tt / ss_cold / ff_hot, all
*     five leaves extracted); output n (I+ Q+ I- Q-): R from n, C from n-1
XR10 A  S0 VSS sky130_fd_pr__res_high_po w=2.85 l=7.7
XR11 A  S1 VSS sky130_fd_pr__res_high_po w=2.85 l=7.7
XR12 B  S2 VSS sky130_fd_pr__res_high_po w=2.85 l=7.7
XR13 B  S3 VSS sky130_fd_pr__res_high_po w=2.85 l=7.7
XC10 B  S0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC11 A  S1 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC12 A  S2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC13 B  S3 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
* --- stage 2: R2 = 2000 ohm (w 2.85, l 16.67), C2 = 109 fF (7.2x7.2 um)
XR20 S0 IP VSS sky130_fd_pr__res_high_po w=2.85 l=16.67
XR21 S1 QP VSS sky130_fd_pr__res_high_po w=2.85 l=16.67
XR22 S2 IM VSS sky130_fd_pr__res_high_po w=2.85 l=16.67
XR23 S3 QM VSS sky130_fd_pr__res_high_po w=2.85 l=16.67
XC20 S3 IP sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XC21 S0 QP sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XC22 S1 IM sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XC23 S2 QM sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
.ends eucvec_ppf
