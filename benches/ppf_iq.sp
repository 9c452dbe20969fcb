eucvec ppf_iq: the PPF's I and Q at the core's gates, states 1..15, whole circuit at 1 GHz
* per state k: v(IP,IM)/v(RFIN) and v(QP,QM)/v(RFIN) into ppf_iq.txt, for meas.ppf_budget
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_pins.inc
.include $ROOT/benches/eucvec_vectors.inc
vs rfsrc 0 dc 0 ac 1
.control
set num_threads=1
op
let tmp = v(vdd)
set vsup = $&tmp
destroy all
echo "k vi_re vi_im vq_re vq_im" > ppf_iq.txt
let k = 1
while k < 16
  let r = 3*k
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  op
  ac lin 1 1e9 1e9
  let vi = (v(xdut.ip)-v(xdut.im))/v(rfin)
  let vq = (v(xdut.qp)-v(xdut.qm))/v(rfin)
  let a1 = real(vi)
  let a2 = imag(vi)
  let a3 = real(vq)
  let a4 = imag(vq)
  echo "$&k $&a1 $&a2 $&a3 $&a4" >> ppf_iq.txt
  destroy all
  let k = k + 1
end
.endc
.end
