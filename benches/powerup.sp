eucvec powerup: output settling after power-up, 45 deg state
* all ramp from 0 V in 10 ns with the RF on; powerup.txt, for meas.powerup
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_pins.inc
.include $ROOT/benches/eucvec_vectors.inc
* 1 GHz, 20 mV EMF from t = 0
vs rfsrc 0 dc 0 sin(0 20m 1e9)
* v(vdd) for the operating point that gives the corner's supply
.save v(outp) v(outn) v(rfin) v(vdd)
.control
set num_threads=1
let tramp = 10e-9
let tstop = 1.5e-6
* the corner's supply, from an operating point before the ramps
op
let vsup = v(vdd)
* state 8 (45 deg), row 24: each pin ramps from 0 V with the supply
let r = 24
foreach pin $eucvec_pins
  let val = v_{$pin}[r]*vsup
  alter v$pin dc = 0
  alter v$pin pwl = [ 0 0 $&tramp $&val ]
end
* the supplies and IREF ramp from 0 V
alter vdd dc = 0
alter vdd pwl = [ 0 0 $&tramp $&vsup ]
alter vddc dc = 0
alter vddc pwl = [ 0 0 $&tramp $&vsup ]
alter iref dc = 0
alter iref pwl = [ 0 0 $&tramp 100e-6 ]
tran 25p $&tstop 0 25p
linearize v(outp) v(outn) v(rfin)
let vout = v(outp)-v(outn)
let vin = v(rfin)
set wr_singlescale
set wr_vecnames
wrdata powerup.txt vout vin
.endc
.end
