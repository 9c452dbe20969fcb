eucvec states: the 64 states at 1 GHz (.ac), one process, each state's operating point after the last
* phi(k) = phase of v(OUTP,OUTN)/v(RFIN), gain in dB; the control pins carry the decoder's vectors
* for state k (benches/eucvec_vectors.inc, row 3k). dac_margin: the least Vds - Vdsat over the DACs'
* current sources (units and cascodes); the switches work in triode. meas.phase prints the figures.
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_pins.inc
.include $ROOT/benches/eucvec_vectors.inc
vs rfsrc 0 dc 0 ac 1
.control
set pvds = ".msky130_fd_pr__nfet_01v8[vds]"
set pvdsat = ".msky130_fd_pr__nfet_01v8[vdsat]"
let k = 0
let r = 0
op
let tmp = v(vdd)
set vsup = $&tmp
echo "k phase_deg gain_db margin_mv" > states.txt
while k < 64
  let r = 3*k
  foreach pin $eucvec_pins
    let val = v_{$pin}[r]*$vsup
    alter v$pin dc = $&val
  end
  op
  * least Vds - Vdsat over the DACs' saturated devices (units XMU, cascodes XMC) of both axes
  let mm = 1e3
  foreach b 0 1 2 3 4 5 6
    foreach dev xmui xmci xmuq xmcq
      let x = @m.xdut.xvm.{$dev}$b$pvds - @m.xdut.xvm.{$dev}$b$pvdsat
      if x < mm
        let mm = x
      end
    end
  end
  let mm = 1000*mm
  set margin_mv = $&mm
  ac lin 1 1e9 1e9
  let h = (v(outp)-v(outn))/v(rfin)
  let phd = 180*ph(h)/pi
  let gdb = db(h)
  echo "$&k $&phd $&gdb $margin_mv" >> states.txt
  destroy all
  let k = k + 1
end
.endc
.end
