eucvec states: the 64 states at 1 GHz (.ac)
* each state's phase, gain and DAC margin into states.txt, for meas.phase
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_pins.inc
.include $ROOT/benches/eucvec_vectors.inc
.include $ROOT/benches/eucvec_dac_replica.inc
vs rfsrc 0 dc 0 ac 1
* the copies of the DAC bits, I then Q, 2^b units each
xrepi0 xdut.xvm.is0 xdut.xvm.ic0 xdut.vbn xdut.vcas 0 eucvec_dac_replica units=1
xrepi1 xdut.xvm.is1 xdut.xvm.ic1 xdut.vbn xdut.vcas 0 eucvec_dac_replica units=2
xrepi2 xdut.xvm.is2 xdut.xvm.ic2 xdut.vbn xdut.vcas 0 eucvec_dac_replica units=4
xrepi3 xdut.xvm.is3 xdut.xvm.ic3 xdut.vbn xdut.vcas 0 eucvec_dac_replica units=8
xrepi4 xdut.xvm.is4 xdut.xvm.ic4 xdut.vbn xdut.vcas 0 eucvec_dac_replica units=16
xrepi5 xdut.xvm.is5 xdut.xvm.ic5 xdut.vbn xdut.vcas 0 eucvec_dac_replica units=32
xrepi6 xdut.xvm.is6 xdut.xvm.ic6 xdut.vbn xdut.vcas 0 eucvec_dac_replica units=64
xrepq0 xdut.xvm.qs0 xdut.xvm.qc0 xdut.vbn xdut.vcas 0 eucvec_dac_replica units=1
xrepq1 xdut.xvm.qs1 xdut.xvm.qc1 xdut.vbn xdut.vcas 0 eucvec_dac_replica units=2
xrepq2 xdut.xvm.qs2 xdut.xvm.qc2 xdut.vbn xdut.vcas 0 eucvec_dac_replica units=4
xrepq3 xdut.xvm.qs3 xdut.xvm.qc3 xdut.vbn xdut.vcas 0 eucvec_dac_replica units=8
xrepq4 xdut.xvm.qs4 xdut.xvm.qc4 xdut.vbn xdut.vcas 0 eucvec_dac_replica units=16
xrepq5 xdut.xvm.qs5 xdut.xvm.qc5 xdut.vbn xdut.vcas 0 eucvec_dac_replica units=32
xrepq6 xdut.xvm.qs6 xdut.xvm.qc6 xdut.vbn xdut.vcas 0 eucvec_dac_replica units=64
.control
* a copy's Vdsat: @m.xrep<axis><b>.xmu$pvdsat (unit), .xmc$pvdsat (cascode)
set pvdsat = ".msky130_fd_pr__nfet_01v8[vdsat]"
let k = 0
let r = 0
op
let tmp = v(vdd)
set vsup = $&tmp
echo "k phase_deg gain_db margin_mv" > states.txt
while k < 64
  * state k: the pins from row 3k of the vectors
  let r = 3*k
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  op
  * DAC margin: the least Vds - Vdsat of both axes' units and cascodes
  let mm = 1e3
  foreach b 0 1 2 3 4 5 6
    let xu = v(xdut.xvm.is$b) - @m.xrepi{$b}.xmu$pvdsat
    let xc = v(xdut.xvm.ic$b) - v(xdut.xvm.is$b) - @m.xrepi{$b}.xmc$pvdsat
    let yu = v(xdut.xvm.qs$b) - @m.xrepq{$b}.xmu$pvdsat
    let yc = v(xdut.xvm.qc$b) - v(xdut.xvm.qs$b) - @m.xrepq{$b}.xmc$pvdsat
    let mm = min(mm, min(min(xu, xc), min(yu, yc)))
  end
  let mm = 1000*mm
  set margin_mv = $&mm
  * phase and gain at 1 GHz
  ac lin 1 1e9 1e9
  let h = (v(outp)-v(outn))/v(rfin)
  let phd = 180*ph(h)/pi
  let gdb = db(h)
  echo "$&k $&phd $&gdb $margin_mv" >> states.txt
  destroy all
  let k = k + 1
end
.endc
.end
