* the bench around eucvec, shared by the whole-circuit decks
Xdut rfin outp outn iref itest vdd vddc 0
+ ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0 eip ein eit eqp eqn eqt eucvec
vdd vdd 0 {vdd}
* VDDC: VDD's rail on its own pin, so the core's current can be read
.param vddc_skew = 0
vddc vddc 0 {vdd + vddc_skew}
* IREF: iref_ua with 1 Mohm in parallel, from the supply
.param iref_ua = 100
iref vdd iref {iref_ua*1e-6}
rref vdd iref 1Meg
* the tester holds ITEST at vitest
.param vitest = 0.6
vtest itest 0 {vitest}
* the 50 ohm RF source: vs (EMF at rfsrc) is each deck's
rs rfsrc rfin 50
* next stage: 200 fF each side to ground, 5 kohm differential
cl1 outp 0 200f
cl2 outn 0 200f
rl outp outn 5k
