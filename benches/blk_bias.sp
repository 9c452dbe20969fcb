eucvec_bias block bench: the bias levels and the supply current
.include $ROOT/spice/eucvec_bias.spice
vdd vdd 0 {vdd}
vss vss 0 0
* reference current as in the top's bench: 100 uA, 1 Mohm in parallel
iref vdd iref 100u
rref vdd iref 1meg
xdut iref vbn vcas vbin vbcore vdd vss eucvec_bias
* VBIN and VBCORE drive only gates, through large resistors: no load here
.control
op
let vbn = v(vbn)
let vcas = v(vcas)
let vbin = v(vbin)
let vbcore = v(vbcore)
* supply current of the bias, IREF included (it comes from VDD)
let ibias_ma = -i(vdd)*1e3
print vbn vcas vbin vbcore ibias_ma
* internal replica nodes, for the report
let unit_vds_rep = v(xdut.nus)
let tail_rep = v(xdut.ntl)
let s2d_tail_rep = v(xdut.nvt)
print unit_vds_rep tail_rep s2d_tail_rep
.endc
.end
