* eucvec_ppf -- two-stage RC polyphase quadrature generator, 1 GHz, SKY130
* INP/INN (from eucvec_s2d) -> MIM couplers -> nodes A/B, each driving two stage-1 inputs
* (I+ tied to Q+ on A, I- tied to Q- on B), biased from VBCORE (the core gate level) through
* 11 kohm. In each stage, output n takes R from input n and C from input n-1 (n = 0 I+, 1 Q+,
* 2 I-, 3 Q-): it passes the sequence in which each phase leads the one before by 90 deg, so
* Q LEADS I by 90 deg (phase of (QP-QM)/(IP-IM) = +90 deg).
* Staggered poles, 1.18 GHz (stage 1) and 0.83 GHz (stage 2): each stage nulls the image
* (the unwanted sequence) at its own pole, and the pair holds it over the kit's RC spread
* (ss_cold: R, C high, RC about +25 %; ff_hot: low, about -20 %). Placed by measurement in
* blk_ppf: poles at 0.80/1.25 GHz gave 1.41 deg at tt but 0.17/0.36 deg at ss_cold/ff_hot, so
* they were drawn in to balance the three corners (0.83-0.91 deg). With in-phase drive the
* error is all phase: I and Q amplitudes stay equal.
* Impedance: R1 1 kohm, R2 2 kohm. The input (node A feeds two R1 and two C1) is about R1/4 a
* side, in parallel with the s2d's 480 ohm loads; higher R raises the s2d's gain but loses more
* to the ~50 fF core-gate load per output and adds resistor noise. Swept 0.5-3 kohm (R1) x
* R2/R1 0.5-2 in blk_s2d: this point gave the least NF at the I output and the most gain.
* Resistors 2.85 um wide for matching (body Pelgrom 0.036/sqrt(WL): 0.4 % for R2, 0.6 % R1).
* Outputs IP IM (I axis) and QP QM (Q axis), each loaded by two LVT core gates (25/0.15).
* res_high_po: ~317 ohm/sq body + ~346 ohm.um head (kit model); MIM ~2 fF/um^2 + 0.19 fF/um.
.subckt eucvec_ppf INP INN IP IM QP QM VBCORE VSS
* --- couplers: 45x45 um MIM = 4.08 pF (39 ohm at 1 GHz, in series with the ~270 ohm input a side;
*     30x30 um cost 0.35 dB of s2d-to-I gain)
XCA INP A sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCB INN B sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* --- bias: 11 kohm res_high_po (w 0.35 l 10: 10.9 kohm at tt) from VBCORE; no DC current flows in
*     the PPF, so every output sits at VBCORE; pole with the coupler and the stage about 50 ns
*     (3.3 MHz), 40 times the ~270 ohm input a side. At power-up the s2d's outputs move by up to
*     0.5 V while its bias settles, and the couplers carry that to A and B: with 20 kohm (about
*     100 ns, 130 ns at ss_cold) the core gates sat off their bias and the pairs unbalanced until
*     0.81 us at ss_cold with the s2d's bias already fixed (powerup bench; 0.64 us with 11 kohm).
*     11 kohm costs 0.04 dB of NF and 0.07 dB of HD3 at tt; it loads A and B alike, so the I/Q
*     balance is unchanged (states bench, all three corners)
XRBA VBCORE A VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRBB VBCORE B VSS sky130_fd_pr__res_high_po w=0.35 l=10
* --- stage 1: R1 = 1000 ohm (w 2.85, l 7.7), C1 = 135 fF (8.02x8.02 um); inputs A A B B
XR10 A  S0 VSS sky130_fd_pr__res_high_po w=2.85 l=7.7
XR11 A  S1 VSS sky130_fd_pr__res_high_po w=2.85 l=7.7
XR12 B  S2 VSS sky130_fd_pr__res_high_po w=2.85 l=7.7
XR13 B  S3 VSS sky130_fd_pr__res_high_po w=2.85 l=7.7
XC10 B  S0 sky130_fd_pr__cap_mim_m3_1 w=8.02 l=8.02
XC11 A  S1 sky130_fd_pr__cap_mim_m3_1 w=8.02 l=8.02
XC12 A  S2 sky130_fd_pr__cap_mim_m3_1 w=8.02 l=8.02
XC13 B  S3 sky130_fd_pr__cap_mim_m3_1 w=8.02 l=8.02
* --- stage 2: R2 = 2000 ohm (w 2.85, l 16.67), C2 = 96 fF (6.74x6.74 um)
XR20 S0 IP VSS sky130_fd_pr__res_high_po w=2.85 l=16.67
XR21 S1 QP VSS sky130_fd_pr__res_high_po w=2.85 l=16.67
XR22 S2 IM VSS sky130_fd_pr__res_high_po w=2.85 l=16.67
XR23 S3 QM VSS sky130_fd_pr__res_high_po w=2.85 l=16.67
XC20 S3 IP sky130_fd_pr__cap_mim_m3_1 w=6.74 l=6.74
XC21 S0 QP sky130_fd_pr__cap_mim_m3_1 w=6.74 l=6.74
XC22 S1 IM sky130_fd_pr__cap_mim_m3_1 w=6.74 l=6.74
XC23 S2 QM sky130_fd_pr__cap_mim_m3_1 w=6.74 l=6.74
.ends eucvec_ppf
