eucvec cross: words 0,1,15,16,31,32,33,47,48,63,0, the decoder in d_cosim
* output, input and supply power into cross.txt, for meas.demod
.include $ROOT/spice/eucvec.spice
.include $ROOT/benches/eucvec_bench.inc
.include $ROOT/benches/eucvec_dec_cosim.inc
.include $ROOT/benches/words_cross.inc
* the decoder, its outputs on the core's control pins
Xdec clk rstn ph5 ph4 ph3 ph2 ph1 ph0 tm tsel ci6 ci5 ci4 ci3 ci2 ci1 ci0
+ cq6 cq5 cq4 cq3 cq2 cq1 cq0 eip ein eit eqp eqn eqt vdd 0 eucvec_dec_cosim
* 1 GHz, 20 mV EMF
vs rfsrc 0 dc 0 sin(0 20m 1e9)
.save v(outp) v(outn) v(rfin) v(vdd) v(vddc) i(vdd) i(vddc)
.control
* the last word ends at 247 ns
tran 20p 247n 0 20p
linearize v(outp) v(outn) v(rfin) v(vdd) v(vddc) i(vdd) i(vddc)
let vout = v(outp)-v(outn)
let vin = v(rfin)
* supply power of the analog pins
let psup = -v(vdd)*i(vdd) - v(vddc)*i(vddc)
set wr_singlescale
set wr_vecnames
wrdata cross.txt vout vin psup
.endc
.end
