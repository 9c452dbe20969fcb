eucvec hd3: HD3 at 200 mVppd output, 45 deg state (transient)
* the output into hd3.txt; meas.hd3 reads 10 whole cycles from 10 ns
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_pins.inc
.include $ROOT/benches/eucvec_vectors.inc
vs rfsrc 0 dc 0 ac 1 sin(0 1m 1e9)
.save v(outp) v(outn) v(rfin) v(rfsrc) v(vdd)
.control
let r = 24
op
let tmp = v(vdd)
set vsup = $&tmp
* state 8 (45 deg): row r = 24 of the vectors
foreach pin $eucvec_pins
  let val = v_{$pin}[r]*$vsup
  alter v$pin dc = $&val
end
* the source's EMF for 100 mV peak (200 mVppd) at the output
ac lin 1 1e9 1e9
let emf = 0.1/mag((v(outp)-v(outn))/v(rfsrc))
alter @vs[sin] = [ 0 $&emf 1e9 ]
* 20 ns, sampled every 5 ps
tran 5p 20n 0 5p
linearize v(outp) v(outn)
let vout = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt vout
.endc
.end
