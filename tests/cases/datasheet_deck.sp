datasheet test case -- sources of a monitor deck
vcc    vcc   0  dc {vdd}
iref   vcc   iref  dc 100u
vmon   mon   0  dc 1.8
