eucvec band: the 64 states across 0.9-1.1 GHz (.ac, 21 points)
* each state's phase and gain into band.txt, for meas.band
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_pins.inc
.include $ROOT/benches/eucvec_vectors.inc
vs rfsrc 0 dc 0 ac 1
.control
let k = 0
let r = 0
op
let tmp = v(vdd)
set vsup = $&tmp
echo "k freq_hz phase_deg gain_db" > band.txt
while k < 64
  * state k: the pins from row 3k of the vectors
  let r = 3*k
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  op
  ac lin 21 0.9e9 1.1e9
  let h = (v(outp)-v(outn))/v(rfin)
  let phd = 180*ph(h)/pi
  let gdb = db(h)
  let fr = real(frequency)
  let i = 0
  while i < length(fr)
    let fi = fr[i]
    let pi_ = phd[i]
    let gi = gdb[i]
    echo "$&k $&fi $&pi_ $&gi" >> band.txt
    let i = i + 1
  end
  destroy all
  let k = k + 1
end
.endc
.end
