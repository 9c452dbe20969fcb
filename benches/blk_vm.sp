eucvec_vm block bench: gain, ITEST, the gm law and the DAC margin
* eucvec_bias, eucvec_vm and eucvec_buf; no device inside the core is read
.include $ROOT/spice/eucvec_bias.spice
.include $ROOT/spice/eucvec_vm.spice
.include $ROOT/spice/eucvec_buf.spice
.include $ROOT/benches/eucvec_dac_replica.inc
vdd vdd 0 {vdd}
* VDDC: the same rail on its own source, so the core's current can be read
vddc vddc 0 {vdd}
vss vss 0 0
* reference current: 100 uA with 1 Mohm in parallel
iref vdd iref 100u
rref vdd iref 1meg
xbias iref vbn vcas vbin vbcore vdd vss eucvec_bias
* gate drive: 250 ohm a side at VBCORE's level (ecm copies it, drawing nothing)
ecm ncm 0 vbcore 0 1
vaip ipx ncm dc 0 ac 0.5
vaim imx ncm dc 0 ac 0.5 180
vaqp qpx ncm dc 0 ac 0
vaqm qmx ncm dc 0 ac 0
rip ipx ip 250
rim imx im 250
rqp qpx qp 250
rqm qmx qm 250
* the tester holds ITEST at 0.6 V
vitest itest 0 0.6
* control pins, 0 / VDD from sources (set in .control)
vci6 ci6 0 0
vci5 ci5 0 0
vci4 ci4 0 0
vci3 ci3 0 0
vci2 ci2 0 0
vci1 ci1 0 0
vci0 ci0 0 0
vcq6 cq6 0 0
vcq5 cq5 0 0
vcq4 cq4 0 0
vcq3 cq3 0 0
vcq2 cq2 0 0
vcq1 cq1 0 0
vcq0 cq0 0 0
veip eip 0 0
vein ein 0 0
veit eit 0 0
veqp eqp 0 0
veqn eqn 0 0
veqt eqt 0 0
xvm ip im qp qm coutp coutn vddc vdd vss vbn vcas ci6 ci5 ci4 ci3 ci2 ci1 ci0
+ cq6 cq5 cq4 cq3 cq2 cq1 cq0 eip ein eit eqp eqn eqt itest eucvec_vm
* next stage: the output buffer, with the top's bench load
xbuf coutp coutn outp outn vbn vdd vss eucvec_buf
clp outp 0 200f
cln outn 0 200f
rlo outp outn 5k
* holds for gm at the ports: open (1e12 ohm) except while gm is measured
rhp coutp hp 1e12
vhp hp 0 dc 0
rhn coutn hn 1e12
vhn hn 0 dc 0
* the copies of the DAC bits, I then Q, 2^b units each
xrepi0 xvm.is0 xvm.ic0 vbn vcas vss eucvec_dac_replica units=1
xrepi1 xvm.is1 xvm.ic1 vbn vcas vss eucvec_dac_replica units=2
xrepi2 xvm.is2 xvm.ic2 vbn vcas vss eucvec_dac_replica units=4
xrepi3 xvm.is3 xvm.ic3 vbn vcas vss eucvec_dac_replica units=8
xrepi4 xvm.is4 xvm.ic4 vbn vcas vss eucvec_dac_replica units=16
xrepi5 xvm.is5 xvm.ic5 vbn vcas vss eucvec_dac_replica units=32
xrepi6 xvm.is6 xvm.ic6 vbn vcas vss eucvec_dac_replica units=64
xrepq0 xvm.qs0 xvm.qc0 vbn vcas vss eucvec_dac_replica units=1
xrepq1 xvm.qs1 xvm.qc1 vbn vcas vss eucvec_dac_replica units=2
xrepq2 xvm.qs2 xvm.qc2 vbn vcas vss eucvec_dac_replica units=4
xrepq3 xvm.qs3 xvm.qc3 vbn vcas vss eucvec_dac_replica units=8
xrepq4 xvm.qs4 xvm.qc4 vbn vcas vss eucvec_dac_replica units=16
xrepq5 xvm.qs5 xvm.qc5 vbn vcas vss eucvec_dac_replica units=32
xrepq6 xvm.qs6 xvm.qc6 vbn vcas vss eucvec_dac_replica units=64
.save ip im qp qm coutp coutn vdd vss vbcore xvm.dac_i xvm.ti_p vddc#branch vitest#branch vdd#branch
+ vhp#branch vhn#branch
+ xvm.is0 xvm.ic0 xvm.is1 xvm.ic1 xvm.is2 xvm.ic2 xvm.is3 xvm.ic3 xvm.is4 xvm.ic4 xvm.is5 xvm.ic5 xvm.is6 xvm.ic6
+ xvm.qs0 xvm.qc0 xvm.qs1 xvm.qc1 xvm.qs2 xvm.qc2 xvm.qs3 xvm.qc3 xvm.qs4 xvm.qc4 xvm.qs5 xvm.qc5 xvm.qs6 xvm.qc6
.control
* a copy's Vdsat: @m.xrep<axis><b>.xmu$pvdsat (unit), .xmc$pvdsat (cascode)
set pvdsat = ".msky130_fd_pr__nfet_01v8[vdsat]"
* set variables carry scalars across analyses (each makes a new plot)
op
let vh = v(vdd)
set vh = "$&vh"
set mmin = 1

* ---- full axis I: CI = 127 on EIP, CQ = 0 on EQP ----
let c = 127
foreach b 6 5 4 3 2 1 0
  let w = floor(c/2^$b)
  let c = c - w*2^$b
  alter vci$b dc = w*$vh
end
alter veip dc = $vh
alter veqp dc = $vh
op
let ivddc_n = -i(vddc)
set ivn = "$&ivddc_n"
let dac_i_v = v(xvm.dac_i)
let tail_v = v(xvm.ti_p)
let vbc = v(vbcore)
let outdc = v(coutp)
* DAC margin: the least Vds - Vdsat of every bit's unit and cascode
let marg_min = $mmin
foreach b 6 5 4 3 2 1 0
  let mu = v(xvm.is$b) - v(vss) - @m.xrepi{$b}.xmu$pvdsat
  let mc = v(xvm.ic$b) - v(xvm.is$b) - @m.xrepi{$b}.xmc$pvdsat
  let marg_min = min(marg_min, min(mu, mc))
end
set mmin = "$&marg_min"
* the MSB's stack; its switches, in triode, print their drops
let unit_vds = v(xvm.is6) - v(vss)
let unit_vdsat = @m.xrepi6.xmu$pvdsat
let cas_vds = v(xvm.ic6) - v(xvm.is6)
let cas_vdsat = @m.xrepi6.xmc$pvdsat
let steer_mv = (v(xvm.dac_i) - v(xvm.ic6))*1e3
let route_mv = (v(xvm.ti_p) - v(xvm.dac_i))*1e3
print vbc tail_v dac_i_v outdc unit_vds unit_vdsat cas_vds cas_vdsat steer_mv route_mv
ac lin 1 1e9 1e9
let vm_gain_db = db(mag(v(coutp,coutn)/v(ip,im)))
let vm_phase_i = 180/pi*cph(v(coutp,coutn)/v(ip,im))
set gdb = "$&vm_gain_db"
set phi = "$&vm_phase_i"
print vm_gain_db
* test mode on I: only EIT on for the I axis, Q as before
alter veip dc = 0
alter veit dc = $vh
op
let itest_i = -i(vitest)
let tail_i = $ivn + i(vddc)
let itest_ma_i = itest_i*1e3
let itest_err_pct_i = abs(itest_i/tail_i - 1)*100
set erri = "$&itest_err_pct_i"
print itest_ma_i itest_err_pct_i
alter veit dc = 0
alter veip dc = $vh

* ---- full axis Q: CQ = 127 on EQP, CI = 0 on EIP ----
let c = 127
foreach b 6 5 4 3 2 1 0
  let w = floor(c/2^$b)
  let c = c - w*2^$b
  alter vcq$b dc = w*$vh
  alter vci$b dc = 0
end
op
let ivddc_n = -i(vddc)
set ivn = "$&ivddc_n"
alter vaip ac = 0
alter vaim ac = 0
alter vaqp ac = 0.5
alter vaqm ac = 0.5
alter vaqm acphase = 180
ac lin 1 1e9 1e9
let vm_gain_q_db = db(mag(v(coutp,coutn)/v(qp,qm)))
let iq_gain_err_db = abs(vm_gain_q_db - $gdb)
print vm_gain_q_db iq_gain_err_db
alter veqp dc = 0
alter veqt dc = $vh
op
let itest_q = -i(vitest)
let tail_q = $ivn + i(vddc)
let itest_err_pct_q = abs(itest_q/tail_q - 1)*100
print itest_err_pct_q
let itest_err_pct = $erri
if itest_err_pct_q > itest_err_pct
  let itest_err_pct = itest_err_pct_q
end
print itest_err_pct
alter veqt dc = 0
alter veqp dc = $vh

* ---- I-axis law against code (Q at code 0), I drive only ----
* each code: gain at 1 GHz (holds open), then gm at the ports (holds closed)
alter vaqp ac = 0
alter vaqm ac = 0
alter vaip ac = 0.5
alter vaim ac = 0.5
foreach b 6 5 4 3 2 1 0
  alter vcq$b dc = 0
end
foreach code 127 112 96 90 80 65 64 48 32 16 8 0
  let c = $code
  foreach b 6 5 4 3 2 1 0
    let w = floor(c/2^$b)
    let c = c - w*2^$b
    alter vci$b dc = w*$vh
  end
  op
  let itot = -i(vddc)*1e3
  set it = "$&itot"
  let vp = v(coutp)
  let vn = v(coutn)
  alter vhp dc = vp
  alter vhn dc = vn
  ac lin 1 1e9 1e9
  let gain_c$code = mag(v(coutp,coutn)/v(ip,im))
  let phase_c$code = 180/pi*cph(v(coutp,coutn)/v(ip,im)) - $phi
  let icore_ma_c$code = $it
  print gain_c$code phase_c$code icore_ma_c$code
  * gm at the ports: each output held at its own level, 1 MHz
  alter rhp = 1e-3
  alter rhn = 1e-3
  op
  let ihold = max(abs(i(vhp)), abs(i(vhn)))
  if ihold > 1e-7
    echo "Error: blk_vm: the holds draw $&ihold A at code $code: they moved the operating point"
    quit 1
  end
  ac lin 1 1e6 1e6
  let gm_ms_c$code = real((i(vhp) - i(vhn))/(v(ip) - v(im)))*1e3
  print gm_ms_c$code
  alter rhp = 1e12
  alter rhn = 1e12
end

* ---- 45 deg-like state: CI = CQ = 65, I and Q driven in quadrature ----
* 65 is T[8]: its gm at the ports is nearest cos 45 deg of full scale at tt
let c = 65
foreach b 6 5 4 3 2 1 0
  let w = floor(c/2^$b)
  let c = c - w*2^$b
  alter vci$b dc = w*$vh
  alter vcq$b dc = w*$vh
end
op
let marg_min = $mmin
foreach b 6 5 4 3 2 1 0
  let mu = v(xvm.is$b) - v(vss) - @m.xrepi{$b}.xmu$pvdsat
  let mc = v(xvm.ic$b) - v(xvm.is$b) - @m.xrepi{$b}.xmc$pvdsat
  let muq = v(xvm.qs$b) - v(vss) - @m.xrepq{$b}.xmu$pvdsat
  let mcq = v(xvm.qc$b) - v(xvm.qs$b) - @m.xrepq{$b}.xmc$pvdsat
  let marg_min = min(marg_min, min(min(mu, mc), min(muq, mcq)))
end
let dac_margin_mv = marg_min*1e3
print dac_margin_mv
alter vaqp ac = 0.5
alter vaqp acphase = 90
alter vaqm ac = 0.5
alter vaqm acphase = 270
ac lin 1 1e9 1e9
let g45 = v(coutp,coutn)/v(ip,im)
let gain45_db = db(mag(g45))
let phase45_deg = 180/pi*cph(g45) - $phi
print gain45_db phase45_deg
.endc
.end
