eucvec model bench: the 64 states at 1 GHz (.ac), each operating point after the last
* Run twice at a corner by the model bench: on the transistors (spice/eucvec.spice over the corner's
* leaves) and with the model in its place (the .include line below swapped for the model's card).
* phi(k) = phase of v(OUTP,OUTN)/v(RFIN), gain in dB; control pins from the decoder's vectors.
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_pins.inc
.include $ROOT/benches/eucvec_vectors.inc
vs rfsrc 0 dc 0 ac 1
.control
set num_threads=1
let k = 0
let r = 0
op
let tmp = v(vdd)
set vsup = $&tmp
echo "k phase_deg gain_db" > states.txt
while k < 64
  let r = 3*k
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  ac lin 1 1e9 1e9
  let h = (v(outp)-v(outn))/v(rfin)
  let phd = 180*ph(h)/pi
  let gdb = db(h)
  echo "$&k $&phd $&gdb" >> states.txt
  destroy all
  let k = k + 1
end
.endc
.end
