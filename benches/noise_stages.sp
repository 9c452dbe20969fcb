eucvec noise_stages: each device's output noise at 1 GHz, states 0 and 8
* one raw file a state; meas.noise_stages sums the devices by stage
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_pins.inc
.include $ROOT/benches/eucvec_vectors.inc
vs rfsrc 0 dc 0 ac 1
.control
let r = 0
* KLU breaks .noise here: the sparse solver
option sparse
set filetype = ascii
op
let tmp = v(vdd)
set vsup = $&tmp
foreach k 0 8
  * state k: the pins from row 3k of the vectors
  let r = 3*$k
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  * a summary every point: each generator's onoise_<device>, V/rtHz
  noise v(outp,outn) vs lin 1 1e9 1e9 1
  write noise_stages_{$k}.raw
  destroy all
end
.endc
.end
