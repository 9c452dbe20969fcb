eucvec_s2d block bench: gain, match, noise and HD3 at 1 GHz
* RFIN from 50 ohm; OUTP and OUTN into eucvec_ppf and the core-gate load
.include $ROOT/spice/eucvec_s2d.spice
.include $ROOT/spice/eucvec_ppf.spice

vdd vdd 0 {vdd}
* VBIN and VBCORE stand for eucvec_bias; VBIN: a diode's Vgs above 0.35 V
ibi vdd vbin 40u
XMBI vbin vbin vbis 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
vbis vbis 0 0.35
vbc vbcore 0 1.3
* VBN: the bias block's diode, 8 x 1.5625/0.5, at 100 uA (8 uA/um)
ibn vdd vbn 100u
rbn vdd vbn 1meg
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=8 mult=8 ad=0.4531 as=0.4531 pd=3.705 ps=3.705

* source: 50 ohm, 2 V EMF
vs src 0 dc 0 ac 2 sin(0 0.1 1e9)
rs src rfin 50
* s2d supply measured alone
vdds vdds 0 {vdd}
xs2d rfin vbin outp outn vbn vdds 0 eucvec_s2d
xppf outp outn ip im qp qm vbcore 0 eucvec_ppf

* core-gate load: per axis one conducting LVT pair, one idle (sources at VDD)
vdc dcore 0 1.3
XMI1 dcore ip csi 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMI2 dcore im csi 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMI3 dcore im vdd 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMI4 dcore ip vdd 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMIT csi vbn 0 0 sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 m=32 mult=32 ad=1.81 as=1.81 pd=13.08 ps=13.08
XMQ1 dcore qp csq 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMQ2 dcore qm csq 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMQ3 dcore qm vdd 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMQ4 dcore qp vdd 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMQT csq vbn 0 0 sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 m=32 mult=32 ad=1.81 as=1.81 pd=13.08 ps=13.08
* estimated wire load, PPF outputs to the core gates
Cw_ip ip 0 15f
Cw_im im 0 15f
Cw_qp qp 0 15f
Cw_qm qm 0 15f

.control
set num_threads=1
op
let idd_ma = -i(vdds)*1e3
let vout_dc = v(outp)
let vs_dc = v(xs2d.s)
let voutn_dc = v(outn)
print idd_ma vout_dc voutn_dc vs_dc
ac lin 1 1e9 1e9
let vd = v(outp)-v(outn)
let vi = v(ip)-v(im)
let s2d_gain_db = real(db(vd/v(rfin)))
let s2i_gain_db = real(db(vi/v(rfin)))
* quadrature, the PPF driven by the s2d's own unequal output impedances
let rq = (v(qp)-v(qm))/vi
let iq_phase_err_deg = abs(abs(real(ph(rq))*180/pi)-90)
let iq_amp_err_db = abs(real(db(rq)))
* the s2d output's common-mode part against its differential part
let s2d_cm_db = real(db((v(outp)+v(outn))/2/vd))
let zin = v(rfin)/((v(src)-v(rfin))/50)
let s11_db = real(db((zin-50)/(zin+50)))
let zin_re = real(zin)
print s2d_gain_db s2i_gain_db s11_db zin_re
print iq_phase_err_deg iq_amp_err_db s2d_cm_db
* the EMF for 320 mVppd at OUTP-OUTN, from the AC gain
let a_emf = 0.16/abs(real(mag(vd/v(src))))

alter @vs[sin] = [ 0 $&a_emf 1e9 ]
* KLU breaks .noise here: the sparse solver
option sparse
* NF at the I outputs (s2d and PPF), then at OUTP-OUTN; rs's own term read back
noise v(ip,im) vs lin 1 1e9 1e9 1
setplot noise1
let vns2 = (onoise_rs*inoise_spectrum/onoise_spectrum)^2
let nf_db = 10*log10(1 + (inoise_spectrum^2 - vns2)/(4*1.380649e-23*290*50))
print nf_db
noise v(outp,outn) vs lin 1 1e9 1e9 1
setplot noise2
let vns2 = (onoise_rs*inoise_spectrum/onoise_spectrum)^2
let nf_s2d_db = 10*log10(1 + (inoise_spectrum^2 - vns2)/(4*1.380649e-23*290*50))
print nf_s2d_db
* HD3 at OUTP-OUTN, 320 mVppd: 20 cycles after 10 ns, on a 2 ps grid
save v(outp) v(outn)
tran 2p 30n 10n 2p
linearize v(outp) v(outn)
let x = v(outp)-v(outn)
let wt = 2*pi*1e9*time
let c1 = mean(x*cos(wt))
let s1 = mean(x*sin(wt))
let c3 = mean(x*cos(3*wt))
let s3 = mean(x*sin(3*wt))
let a1 = 2*sqrt(c1^2+s1^2)
let a3 = 2*sqrt(c3^2+s3^2)
let vout_ppd_mv = 2*a1*1e3
let hd3_dbc = 20*log10(a3/a1)
print vout_ppd_mv hd3_dbc
.endc
.end
