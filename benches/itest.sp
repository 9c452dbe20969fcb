eucvec itest: ITEST reading against the in-circuit tail current, every table code on both axes
* For each pair of rows of benches/eucvec_vectors.inc (a state that puts code T[j] on the axis, in
* normal mode and in test mode for that axis): I(VDDC) in both, I(ITEST) in test mode (ITEST held
* at 0.6 V). meas.itest computes the error; the mismatch samples come from the row's seeds.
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
  let r = it_norm[i]
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  op
  let tmp = i(vddc)
  set inorm = $&tmp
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
