eucvec states: the 64 states at 1 GHz (.ac), one process, each state's operating point after the last
* phi(k) = phase of v(OUTP,OUTN)/v(RFIN), gain in dB; the control pins carry the decoder's vectors
* for state k (benches/eucvec_vectors.inc, row 3k). dac_margin: the least Vds - Vdsat over the DACs'
* current sources (units and cascodes); the switches work in triode. meas.phase prints the figures.
* The deck reads no device inside the core (the extracted core renumbers them): Vds from the core's
* labelled nets, is<b>/qs<b> (unit drain = cascode source) and ic<b>/qc<b> (cascode drain); Vdsat
* from the bench's copy of each bit (benches/eucvec_dac_replica.inc) at the same gate, source and
* drain voltages. On the schematic the copy's Vdsat is the core device's to the last digit, and the
* margin is 0.9-1.1 mV above the device probes' (163.2 / 113.9 / 131.8 mV at tt / ss_cold / ff_hot
* against 162.3 / 113.1 / 130.8): the model's own Vds lies inside its source and drain resistance.
* With mismatch the copy has its own draw: two tt samples differed from the probes by 6 and 7 mV.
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
* Vdsat of a copy's unit or cascode: @m.xrep<axis><b>.xmu$pvdsat, .xmc$pvdsat
set pvdsat = ".msky130_fd_pr__nfet_01v8[vdsat]"
let k = 0
let r = 0
op
let tmp = v(vdd)
set vsup = $&tmp
echo "k phase_deg gain_db margin_mv" > states.txt
while k < 64
  let r = 3*k
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  op
  * least Vds - Vdsat over the DACs' saturated devices (units, cascodes) of both axes: unit Vds is
  * v(is<b>), cascode Vds v(ic<b>) - v(is<b>) (VSS is the bench's ground)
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
