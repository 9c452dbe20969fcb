eucvec density: DC current of every device over the decoder's vector rows (meas.density)
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_pins.inc
.include $ROOT/benches/eucvec_vectors.inc
vs rfsrc 0 dc 0
.options savecurrents
.control
* the normal rows of the 64 states (3k), then the test rows that put each DAC at full code on its
* ITEST route (it_test at j = 0 of each axis): every device's largest current is in one of them
let n = 0
let rows = length(v_eip)/3 + 2
op
let tmp = v(vdd)
set vsup = $&tmp
echo "eucvec density currents" > currents.txt
while n < rows
  let r = 3*n
  if n = rows - 2
    let r = it_test[0]
  end
  if n = rows - 1
    let r = it_test[17]
  end
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  op
  set row = $&n
  echo "row $row" >> currents.txt
  print all >> currents.txt
  let n = n + 1
end
.endc
.end
