eucvec dietable: one die's ITEST readings and its 64 states, for the production phase table
* readings.txt (test mode, every table code on each axis) and states.txt (.ac at 1 GHz), for model.die
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_pins.inc
.include $ROOT/benches/eucvec_vectors.inc
vs rfsrc 0 dc 0 ac 1
.control
let i = 0
let k = 0
let r = 0
op
let tmp = v(vdd)
set vsup = $&tmp
* the tester's readings: the current into ITEST in test mode at each code of each axis
echo "axis j code itest_a" > readings.txt
while i < 34
  let r = it_test[i]
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  op
  let rd = -i(vtest)
  let ax = it_axis[i]
  let jj = it_j[i]
  let cc = it_code[i]
  echo "$&ax $&jj $&cc $&rd" >> readings.txt
  destroy all
  let i = i + 1
end
* the same die's 64 states in normal mode
echo "k phase_deg gain_db" > states.txt
while k < 64
  let r = 3*k
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  op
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
