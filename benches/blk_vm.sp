* blk_vm: eucvec_bias + eucvec_vm + eucvec_buf; .ac at 1 GHz and DC test-mode check
.include $ROOT/spice/eucvec_bias.spice
.include $ROOT/spice/eucvec_vm.spice
.include $ROOT/spice/eucvec_buf.spice
vdd vdd 0 {vdd}
* VDDC: the same rail, its own source so the core's tail current can be read
vddc vddc 0 {vdd}
vss vss 0 0
* reference current: 100 uA with 1 Mohm in parallel
iref vdd iref 100u
rref vdd iref 1meg
xbias iref vbn vcas vbin vbcore vdd vss eucvec_bias
* gate drive: differential sources at VBCORE DC (as the PPF's bias resistors give), 250 ohm a side
* (500 ohm differential); the bench's E source only copies VBCORE (it draws nothing from it)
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
* next stage: the output buffer, loaded as the top's bench loads it (200 fF a side, 5 kohm differential)
xbuf coutp coutn outp outn vbn vdd vss eucvec_buf
clp outp 0 200f
cln outn 0 200f
rlo outp outn 5k
.save ip im qp qm coutp coutn vdd vbcore xvm.dac_i xvm.ti_p xvm.ic6 vddc#branch vitest#branch vdd#branch
.control
* scalars carried across analyses are ngspice variables (each analysis makes a new plot)
* device-parameter suffixes, so a loop can name the bits' instances
set pvds = ".msky130_fd_pr__nfet_01v8[vds]"
set pvdsat = ".msky130_fd_pr__nfet_01v8[vdsat]"
set pgm = ".msky130_fd_pr__nfet_01v8_lvt[gm]"
op
let vh = v(vdd)
set vh = "$&vh"
set mmin = 1

* ---------- full axis I: CI = 127 on EIP, CQ = 0 on EQP ----------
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
* dac_margin_mv: least Vds - Vdsat over the DAC's saturated devices (units XMU, cascodes XMC) of every
* bit, here and in the 45 deg state; the steering and route switches work in triode, and their drops
* print as steer_mv (MSB) and route_mv
let marg_min = $mmin
foreach b 6 5 4 3 2 1 0
  let mu = @m.xvm.xmui$b$pvds - @m.xvm.xmui$b$pvdsat
  let mc = @m.xvm.xmci$b$pvds - @m.xvm.xmci$b$pvdsat
  if mu < marg_min
    let marg_min = mu
  end
  if mc < marg_min
    let marg_min = mc
  end
end
set mmin = "$&marg_min"
let unit_vds = @m.xvm.xmui6.msky130_fd_pr__nfet_01v8[vds]
let unit_vdsat = @m.xvm.xmui6.msky130_fd_pr__nfet_01v8[vdsat]
let cas_vds = @m.xvm.xmci6.msky130_fd_pr__nfet_01v8[vds]
let cas_vdsat = @m.xvm.xmci6.msky130_fd_pr__nfet_01v8[vdsat]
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

* ---------- full axis Q: CQ = 127 on EQP, CI = 0 on EIP ----------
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

* ---------- I-axis law against code (Q at code 0), I drive only ----------
* gm_ms: transconductance of one side of the I+ pair (its differential gm) at the operating point;
* gain: OUTP-OUTN over IP-IM at 1 GHz with this pair alone on the loads, so it also carries the pair's
* own output conductance (the other axis adds its own in a real state): build the table from gm.
alter vaqp ac = 0
alter vaqm ac = 0
alter vaip ac = 0.5
alter vaim ac = 0.5
foreach b 6 5 4 3 2 1 0
  alter vcq$b dc = 0
end
foreach code 127 112 96 90 80 66 64 48 32 16 8 0
  let c = $code
  foreach b 6 5 4 3 2 1 0
    let w = floor(c/2^$b)
    let c = c - w*2^$b
    alter vci$b dc = w*$vh
  end
  op
  let itot = -i(vddc)*1e3
  set it = "$&itot"
  ac lin 1 1e9 1e9
  let gm_ms_c$code = @m.xvm.xmip1$pgm*1e3
  let gain_c$code = mag(v(coutp,coutn)/v(ip,im))
  let phase_c$code = 180/pi*cph(v(coutp,coutn)/v(ip,im)) - $phi
  let icore_ma_c$code = $it
  print gm_ms_c$code gain_c$code phase_c$code icore_ma_c$code
end

* ---------- 45 deg-like state: CI = CQ = 66, I and Q driven in quadrature ----------
* 66 is the code whose gm is cos 45 of full scale at tt (gm_ms_c64 and gm_ms_c80 above)
let c = 66
foreach b 6 5 4 3 2 1 0
  let w = floor(c/2^$b)
  let c = c - w*2^$b
  alter vci$b dc = w*$vh
  alter vcq$b dc = w*$vh
end
op
let marg_min = $mmin
foreach b 6 5 4 3 2 1 0
  let mu = @m.xvm.xmui$b$pvds - @m.xvm.xmui$b$pvdsat
  let mc = @m.xvm.xmci$b$pvds - @m.xvm.xmci$b$pvdsat
  let muq = @m.xvm.xmuq$b$pvds - @m.xvm.xmuq$b$pvdsat
  let mcq = @m.xvm.xmcq$b$pvds - @m.xvm.xmcq$b$pvdsat
  if mu < marg_min
    let marg_min = mu
  end
  if mc < marg_min
    let marg_min = mc
  end
  if muq < marg_min
    let marg_min = muq
  end
  if mcq < marg_min
    let marg_min = mcq
  end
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
