eucvec sweep: the whole circuit with its decoder acting in d_cosim, the words 0,1,...,63,0 (typical corner)
* Clock and words from sources with 100 ps edges (benches/words_sweep.inc), decoder outputs into the
* DAC inverters through bridges with 100 ps edges and 1 kohm (benches/eucvec_dec_cosim.inc). The RF
* input is a 1 GHz sine of 20 mV EMF. meas.demod takes each word's phase and amplitude from I/Q
* demodulation of its last 8 ns against RFIN, and the supply power of the analog pins.
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_dec_cosim.inc
.include $ROOT/benches/words_sweep.inc
Xdec clk rstn ph5 ph4 ph3 ph2 ph1 ph0 tm tsel ci6 ci5 ci4 ci3 ci2 ci1 ci0
+ cq6 cq5 cq4 cq3 cq2 cq1 cq0 eip ein eit eqp eqn eqt vdd 0 eucvec_dec_cosim
vs rfsrc 0 dc 0 sin(0 20m 1e9)
.save v(outp) v(outn) v(rfin) v(vdd) v(vddc) i(vdd) i(vddc)
.control
* the last word ends at 1327 ns
tran 20p 1327n 0 20p
linearize v(outp) v(outn) v(rfin) v(vdd) v(vddc) i(vdd) i(vddc)
let vout = v(outp)-v(outn)
let vin = v(rfin)
let psup = -v(vdd)*i(vdd) - v(vddc)*i(vddc)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt vout vin psup
.endc
.end
