* control pins of the DC and AC decks, one source each, set per state
vci6 ci6 0 0
vci5 ci5 0 0
vci4 ci4 0 0
vci3 ci3 0 0
vci2 ci2 0 0
vci1 ci1 0 0
vci0 ci0 0 0
vcq6 cq6 0 0
vcq5 cq5 0 0
vcq4 cq4 0 0
vcq3 cq3 0 0
vcq2 cq2 0 0
vcq1 cq1 0 0
vcq0 cq0 0 0
veip eip 0 0
vein ein 0 0
veit eit 0 0
veqp eqp 0 0
veqn eqn 0 0
veqt eqt 0 0
