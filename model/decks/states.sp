eucvec model bench: the 64 states at 1 GHz (.ac)
* run on the transistors, and with the model's card in place of the top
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
  * state k: the pins from row 3k of the vectors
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
