eucvec powerup: settling of the output phase and gain after the supplies and IREF come up, RF on, 45 deg state
* From 0 V, VDD, VDDC and IREF ramp together to their values in 10 ns (the decoder's pins with them,
* at the levels that benches/eucvec_vectors.inc gives state 8), while the 1 GHz source runs at 20 mV
* EMF from t = 0. meas.powerup takes the phase and gain of v(OUTP,OUTN)/v(RFIN) over each RF cycle
* and prints settle_ns: from the start of the ramp to the end of the last cycle more than 1 deg or
* 0.1 dB from the final (the last 100 ns).
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_pins.inc
.include $ROOT/benches/eucvec_vectors.inc
vs rfsrc 0 dc 0 sin(0 20m 1e9)
* v(vdd) for the operating point that gives the corner's supply
.save v(outp) v(outn) v(rfin) v(vdd)
.control
set num_threads=1
let tramp = 10e-9
let tstop = 1.5e-6
* the corner's supply, from an operating point before the sources become ramps
op
let vsup = v(vdd)
* state 8 (45 deg): row 24 of the vectors; each pin rises with the supply, from 0 V at the
* operating point of t = 0
let r = 24
foreach pin $eucvec_pins
  let val = v_{$pin}[r]*vsup
  alter v$pin dc = 0
  alter v$pin pwl = [ 0 0 $&tramp $&val ]
end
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
