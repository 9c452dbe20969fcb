eucvec noise: spot NF at 1 GHz (.noise), states 0 and 8
* input-referred noise into noise.txt; meas.nf prints the worse state's NF
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_pins.inc
.include $ROOT/benches/eucvec_vectors.inc
vs rfsrc 0 dc 0 ac 1
.control
let r = 0
* KLU breaks .noise here: the sparse solver
option sparse
op
let tmp = v(vdd)
set vsup = $&tmp
echo "state vn2" > noise.txt
foreach k 0 8
  * state k: the pins from row 3k of the vectors
  let r = 3*$k
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  * noise referred to vs's EMF, rs's own included
  noise v(outp,outn) vs lin 1 1e9 1e9
  let vn2 = inoise_spectrum^2
  echo "$k $&vn2" >> noise.txt
  destroy all
end
.endc
.end
