eucvec_bias block bench: the levels, a DAC bit's copy on them and the supply current
.include $ROOT/spice/eucvec_bias.spice
vdd vdd 0 {vdd}
vss vss 0 0
* reference current as in the top's bench: 100 uA, 1 Mohm in parallel
iref vdd iref 100u
rref vdd iref 1meg
xdut iref vbn vcas vbin vbcore vdd vss eucvec_bias
* one DAC bit's unit and cascode as in eucvec_vm, the cascode's drain held at the replica's copy
* of it (ncm) by a source that the bias does not feed
xu us vbn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xc uc vcas us vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ecd uc 0 xdut.ncm 0 1
.control
set num_threads=1
op
let vbn = v(vbn)
let vcas = v(vcas)
let vbin = v(vbin)
let vbcore = v(vbcore)
* supply current of the bias, IREF included (it comes from VDD)
let ibias_ma = -i(vdd)*1e3
print vbn vcas vbin vbcore ibias_ma
* the copy's margins
let unit_margin_mv = (v(us) - @m.xu.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let cas_margin_mv = (v(uc) - v(us) - @m.xc.msky130_fd_pr__nfet_01v8[vdsat])*1e3
print unit_margin_mv cas_margin_mv
* inner replica nodes, for the datasheet
let unit_vds_rep = v(xdut.ncs)
let cas_drain_rep = v(xdut.ncm)
let tail_rep = v(xdut.ntl)
let s2d_src_rep = v(xdut.nvt)
print unit_vds_rep cas_drain_rep tail_rep s2d_src_rep
.endc
.end
