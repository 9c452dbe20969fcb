eucvec hd3: third harmonic at 200 mVppd differential output, 45 degree state, transient
* The input level comes from an .ac run in this deck: the source's EMF amplitude that gives 100 mV
* peak (200 mVppd) of v(OUTP,OUTN) at 1 GHz. Then 20 ns of transient; meas.hd3 takes the last
* 10 whole RF cycles (10-20 ns), sampled every 5 ps.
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
ac lin 1 1e9 1e9
let emf = 0.1/mag((v(outp)-v(outn))/v(rfsrc))
alter @vs[sin] = [ 0 $&emf 1e9 ]
tran 5p 20n 0 5p
linearize v(outp) v(outn)
let vout = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt vout
.endc
.end
