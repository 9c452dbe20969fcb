eucvec itest: ITEST against the in-circuit tail, every table code
* each code in normal and in test mode into itest.txt, for meas.itest
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_pins.inc
.include $ROOT/benches/eucvec_vectors.inc
vs rfsrc 0 dc 0
.control
let i = 0
let r = 0
op
let tmp = v(vdd)
set vsup = $&tmp
echo "axis j code ivddc_norm ivddc_test itest_test" > itest.txt
while i < 34
  * normal mode: I(VDDC)
  let r = it_norm[i]
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  op
  let tmp = i(vddc)
  set inorm = $&tmp
  * test mode on the code's axis: I(VDDC) and I(ITEST)
  let r = it_test[i]
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  op
  let itest_i = i(vtest)
  let itst = i(vddc)
  let ax = it_axis[i]
  let jj = it_j[i]
  let cc = it_code[i]
  echo "$&ax $&jj $&cc $inorm $&itst $&itest_i" >> itest.txt
  destroy all
  let i = i + 1
end
.endc
.end
