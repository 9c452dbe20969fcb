eucvec model parameters: DAC weights, gm, PPF and output transfer
* one process at the corner; params.txt, for model/fit.py
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_pins.inc
.include $ROOT/benches/eucvec_vectors.inc
vs rfsrc 0 dc 0 ac 1
* holds on the core's outputs: open (1e12 ohm) except while gm is measured
rhp xdut.cop hp 1e12
rhn xdut.con hn 1e12
vhp hp 0 dc 0
vhn hn 0 dc 0
* AC current injections: I gates, Q gates, core outputs, output pins
iinji xdut.im xdut.ip dc 0 ac 0
iinjq xdut.qm xdut.qp dc 0 ac 0
iinjo xdut.con xdut.cop dc 0 ac 0
iinjb outn outp dc 0 ac 0
.control
set num_threads=1
op
let tmp = v(vdd)
set vsup = $&tmp
echo "# eucvec model parameters" > params.txt
* ---- DAC bit weights through ITEST: test mode on one axis ----
foreach ax i q
  foreach pin $eucvec_pins
    alter v$pin dc = 0
  end
  if $ax eq i
    alter veit dc = $vsup
    alter veqp dc = $vsup
  else
    alter veqt dc = $vsup
    alter veip dc = $vsup
  end
  op
  let tmp = -i(vtest)
  echo "dac $ax zero $&tmp" >> params.txt
  foreach b 0 1 2 3 4 5 6
    alter vc{$ax}{$b} dc = $vsup
    op
    let tmp = -i(vtest)
    echo "dac $ax $b $&tmp" >> params.txt
    alter vc{$ax}{$b} dc = 0
  end
  destroy all
end
* ---- the 17 table states ----
let k = 0
while k < 17
  let r = 3*k
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  * RF on, holds open: the PPF's outputs and the whole output per volt at RFIN
  alter vs ac = 1
  alter iinji ac = 0
  alter iinjq ac = 0
  alter iinjo ac = 0
  alter rhp = 1e12
  alter rhn = 1e12
  op
  let vcm = (v(outp)+v(outn))/2
  let ipin = -i(vdd) - 100e-6 - (v(vdd)-v(iref))/1e6
  let vref = v(iref)
  * IREF: its source's 100 uA and the 1 Mohm beside it
  let iref = 100e-6 + (v(vdd)-v(iref))/1e6
  echo "op $&k $&vcm $&ipin $&vref $&iref" >> params.txt
  let tmp = v(xdut.cop)
  set vcp = $&tmp
  let tmp = v(xdut.con)
  set vcn = $&tmp
  ac lin 1 1e9 1e9
  let vi = (v(xdut.ip)-v(xdut.im))/v(rfin)
  let vq = (v(xdut.qp)-v(xdut.qm))/v(rfin)
  let h = (v(outp)-v(outn))/v(rfin)
  let a1 = real(vi)
  let a2 = imag(vi)
  let a3 = real(vq)
  let a4 = imag(vq)
  let a5 = real(h)
  let a6 = imag(h)
  echo "rf $&k $&a1 $&a2 $&a3 $&a4 $&a5 $&a6" >> params.txt
  * output transimpedance: RF off, an AC current into the core's outputs
  alter vs ac = 0
  alter iinjo ac = 1
  ac lin 1 1e9 1e9
  let z = v(outp)-v(outn)
  let zc = v(xdut.cop)-v(xdut.con)
  let a1 = real(z)
  let a2 = imag(z)
  let a3 = real(zc)
  let a4 = imag(zc)
  echo "zout $&k $&a1 $&a2 $&a3 $&a4" >> params.txt
  alter iinjo ac = 0
  * the pins' impedance with the bench's load: an AC current into OUTP, OUTN
  alter iinjb ac = 1
  ac lin 1 1e9 1e9
  let z = v(outp)-v(outn)
  let a1 = real(z)
  let a2 = imag(z)
  echo "zpin $&k $&a1 $&a2" >> params.txt
  alter iinjb ac = 0
  * gm at the ports: outputs held at their operating point, I then Q gates
  alter vhp dc = $vcp
  alter vhn dc = $vcn
  alter rhp = 1e-3
  alter rhn = 1e-3
  foreach inj i q
    alter iinj{$inj} ac = 1
    ac lin 1 1e9 1e9
    let vi = v(xdut.ip)-v(xdut.im)
    let vq = v(xdut.qp)-v(xdut.qm)
    let io = (i(vhp)-i(vhn))/2
    let a1 = real(vi)
    let a2 = imag(vi)
    let a3 = real(vq)
    let a4 = imag(vq)
    let a5 = real(io)
    let a6 = imag(io)
    echo "gm $&k $inj $&a1 $&a2 $&a3 $&a4 $&a5 $&a6" >> params.txt
    alter iinj{$inj} ac = 0
  end
  destroy all
  let k = k + 1
end
* ---- the same 17 codes in quadrant 2 (states 32..48): the I- and Q- pairs' gm ----
let k = 0
while k < 17
  let r = 3*(k + 32)
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  alter vs ac = 0
  alter rhp = 1e12
  alter rhn = 1e12
  op
  let tmp = v(xdut.cop)
  set vcp = $&tmp
  let tmp = v(xdut.con)
  set vcn = $&tmp
  alter vhp dc = $vcp
  alter vhn dc = $vcn
  alter rhp = 1e-3
  alter rhn = 1e-3
  foreach inj i q
    alter iinj{$inj} ac = 1
    ac lin 1 1e9 1e9
    let vi = v(xdut.ip)-v(xdut.im)
    let vq = v(xdut.qp)-v(xdut.qm)
    let io = (i(vhp)-i(vhn))/2
    let a1 = real(vi)
    let a2 = imag(vi)
    let a3 = real(vq)
    let a4 = imag(vq)
    let a5 = real(io)
    let a6 = imag(io)
    echo "gmn $&k $inj $&a1 $&a2 $&a3 $&a4 $&a5 $&a6" >> params.txt
    alter iinj{$inj} ac = 0
  end
  destroy all
  let k = k + 1
end
echo "end" >> params.txt
.endc
.end
