eucvec_buf block bench: gain into the next-stage load, supply current
.include $ROOT/spice/eucvec_buf.spice
Xdut inp inn outp outn vbn vdd 0 eucvec_buf
vdd vdd 0 {vdd}
* VBN: the bias block's diode, 8 x 1.5625/0.5, at 100 uA (8 uA/um), from its own supply so that
* i(vdd) is the buffer's alone
vref vref 0 {vdd}
iref vref vbn 100u
rref vref vbn 1Meg
XMB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.5625 l=0.5 m=8 mult=8 ad=0.4531 as=0.4531 pd=3.705 ps=3.705
* core output model: DC at vdd - 0.45 V, 500 ohm a side
vcm cm 0 {vdd - 0.45}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500
* next-stage model
cl1 outp 0 200f
cl2 outn 0 200f
rl outp outn 5k
.control
op
let buf_idd_ma = -i(vdd)*1000
print buf_idd_ma
let vout_dc = v(outp)
print vout_dc
ac lin 1 1e9 1e9
let buf_gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
print buf_gain_db
.endc
.end
