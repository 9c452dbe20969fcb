* The bench around eucvec, shared by the whole-circuit decks: supplies from the corner's {vdd},
* the reference current, the tester's ITEST level, the 50 ohm RF source and the next-stage load.
* The RF source is vs (EMF at node rfsrc) behind rs; decks set its AC or transient value.
* Nodes: rfin outp outn vdd vddc itest and the control pins ci6..ci0 cq6..cq0 eip ein eit eqp eqn eqt.
Xdut rfin outp outn iref itest vdd vddc 0
+ ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0 eip ein eit eqp eqn eqt eucvec
vdd vdd 0 {vdd}
* VDDC is the same rail as VDD, on its own pin so that the core's current can be read. vddc_skew
* is 0 at every CI corner; a corner's params may set it to the specification's 50 mV either way.
.param vddc_skew = 0
vddc vddc 0 {vdd + vddc_skew}
* IREF: iref_ua (100 uA) with 1 Mohm in parallel, from the supply. iref_ua and vitest are 100 and
* 0.6 at every CI corner; a corner's params may set them (the operating-range runs). The powerup
* bench ramps IREF to 100 uA on its own.
.param iref_ua = 100
iref vdd iref {iref_ua*1e-6}
rref vdd iref 1Meg
* the tester holds ITEST at vitest (0.6 V)
.param vitest = 0.6
vtest itest 0 {vitest}
rs rfsrc rfin 50
* next stage: 200 fF each side to ground, 5 kohm differential
cl1 outp 0 200f
cl2 outn 0 200f
rl outp outn 5k
