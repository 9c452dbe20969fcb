eucvec_s2d block bench: gain, match and noise at 1 GHz, loaded by eucvec_ppf and the core gates
* RFIN from a 50 ohm source (2 V EMF: about 1 V at the matched pin); OUTP/OUTN drive eucvec_ppf,
* whose outputs carry the core-gate load model of eucvec_vm (see blk_ppf.sp).
.include $ROOT/spice/eucvec_s2d.spice
.include $ROOT/spice/eucvec_ppf.spice

vdd vdd 0 {vdd}
* VBIN and VBCORE stand for eucvec_bias. VBIN: a replica of its s2d branch, a diode-connected
* nfet_01v8 5/0.15 at the pair's 8 uA/um (40 uA) standing on 0.35 V, so VBIN = Vgs + 0.35 V.
ibi vdd vbin 40u
XMBI vbin vbin vbis 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
vbis vbis 0 0.35
vbc vbcore 0 1.3
* VBN from the bias contract's diode: nfet_01v8 12.5/0.5 fed 100 uA (1 Mohm in parallel)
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

* core-gate load model (eucvec_vm pairs: nfet_01v8_lvt 25/0.15, 0.8 mA a device when on):
* per axis one conducting pair (common source on a 1.6 mA sink), one idle pair (sources at VDD)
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
* quadrature with the s2d's own (unequal) output impedances driving the PPF
let rq = (v(qp)-v(qm))/vi
let iq_phase_err_deg = abs(abs(real(ph(rq))*180/pi)-90)
let iq_amp_err_db = abs(real(db(rq)))
* common-mode part of the s2d's output, relative to the differential part
let s2d_cm_db = real(db((v(outp)+v(outn))/2/vd))
let zin = v(rfin)/((v(src)-v(rfin))/50)
let s11_db = real(db((zin-50)/(zin+50)))
let zin_re = real(zin)
print s2d_gain_db s2i_gain_db s11_db zin_re
print iq_phase_err_deg iq_amp_err_db s2d_cm_db
* EMF for 320 mVppd at OUTP-OUTN (the working swing), from the AC gain
let a_emf = 0.16/abs(real(mag(vd/v(src))))

alter @vs[sin] = [ 0 $&a_emf 1e9 ]
* NF referred to the 50 ohm source (F = 1 + (vn^2 - 4kT50)/(4k 290 50)); the source's own
* term 4kT50 is read back from rs's contribution, so T is the run's temperature. KLU breaks
* .noise: sparse solver. nf_db to the I output pair (s2d + PPF), nf_s2d_db to OUTP-OUTN.
option sparse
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
* HD3 at OUTP-OUTN, 320 mVppd: 20 periods after 10 ns of settling, DFT on a uniform 2 ps grid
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
