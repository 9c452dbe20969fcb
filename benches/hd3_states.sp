eucvec hd3_states: HD3 at 200 mVppd output in the states 0, 4, ..., 60 (transient), for the datasheet
* each state's output into hd3_K.txt; meas.hd3 --states reads 10 whole cycles from 10 ns of each
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_pins.inc
.include $ROOT/benches/eucvec_vectors.inc
vs rfsrc 0 dc 0 ac 1 sin(0 1m 1e9)
.save v(outp) v(outn) v(rfin) v(rfsrc) v(vdd)
.control
let k = 0
let r = 0
op
let tmp = v(vdd)
set vsup = $&tmp
while k < 64
  * state k: row 3k of the vectors
  let r = 3*k
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  * the source's EMF for 100 mV peak (200 mVppd) at the output in this state
  ac lin 1 1e9 1e9
  let emf = 0.1/mag((v(outp)-v(outn))/v(rfsrc))
  alter @vs[sin] = [ 0 $&emf 1e9 ]
  * 20 ns, sampled every 5 ps
  tran 5p 20n 0 5p
  linearize v(outp) v(outn)
  let vout = v(outp)-v(outn)
  set kk = $&k
  set wr_singlescale
  set wr_vecnames
  wrdata hd3_{$kk}.txt vout
  destroy all
  let k = k + 4
end
.endc
.end
