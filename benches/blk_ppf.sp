eucvec_ppf block bench: quadrature, gain and balance at 1 GHz
.include $ROOT/spice/eucvec_ppf.spice

vdd vdd 0 {vdd}
* VBCORE stands for eucvec_bias's core gate level
vbc vbcore 0 1.3
* VBN: the bias block's diode, 8 x 1.5625/0.5, at 100 uA (8 uA/um)
ibn vdd vbn 100u
rbn vdd vbn 1meg
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=8 mult=8 ad=0.4531 as=0.4531 pd=3.705 ps=3.705

* drive: +/-0.5 V EMF through the s2d's output resistances
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp 480
rsn sn inn 280

xdut inp inn ip im qp qm vbcore 0 eucvec_ppf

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
save v(sp) v(inp) v(inn) v(ip) v(im) v(qp) v(qm)
ac lin 1 1e9 1e9
let vin = v(inp)-v(inn)
let vi = v(ip)-v(im)
let vq = v(qp)-v(qm)
let ri = vi/vin
let rq = vq/vi
let ppf_gain_db = real(db(ri))
let ppf_q_gain_db = real(db(vq/vin))
let iq_phase_deg = real(ph(rq))*180/pi
let iq_phase_err_deg = abs(abs(iq_phase_deg)-90)
let iq_amp_err_db = abs(real(db(rq)))
* differential input resistance at INP-INN
let zin_diff_re = real(vin/((v(sp)-v(inp))/480))
print ppf_gain_db ppf_q_gain_db iq_phase_deg iq_phase_err_deg iq_amp_err_db
print zin_diff_re
.endc
.end
