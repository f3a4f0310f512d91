* ikat_qtank default deck
* the specification's coil; a corner's params line in the header overrides it
.param coil_loss = 1
.include {folder}/h
.include {folder}/n
.include {root}/spice/ikat_qtank.spice

* supply with 20 mV of 100 MHz ripple, bench reference
VSUP vdd 0 dc 1.8 ac 0.0 sin(1.8 0.02 100000000.0)
IREF vdd iref dc 5e-05

* 100 ohm differential source and load
VINP sp 0 dc 0 ac 0.5 sin(0 0.0 1950000000.0)
VINN sn 0 dc 0 ac 0.5 180 sin(0 0.0 1950000000.0 0 0 180)
RSP  sp inp 50.0
RSN  sn inn 50.0
RLD  outp outn 100.0

* code and test-mode pins, each from a logic driver
VT4 lt4 0 dc 0.0
RT4 lt4 t4 200
VT3 lt3 0 dc 0.0
RT3 lt3 t3 200
VT2 lt2 0 dc 0.0
RT2 lt2 t2 200
VT1 lt1 0 dc 0.0
RT1 lt1 t1 200
VT0 lt0 0 dc 0.0
RT0 lt0 t0 200
VQ5 lq5 0 dc 0.0
RQ5 lq5 q5 200
VQ4 lq4 0 dc 0.0
RQ4 lq4 q4 200
VQ3 lq3 0 dc 0.0
RQ3 lq3 q3 200
VQ2 lq2 0 dc 0.0
RQ2 lq2 q2 200
VQ1 lq1 0 dc 0.0
RQ1 lq1 q1 200
VQ0 lq0 0 dc 0.0
RQ0 lq0 q0 200
VC1 lc1 0 dc 0.0
RC1 lc1 c1 200
VC0 lc0 0 dc 0.0
RC0 lc0 c0 200
VTEST ltest 0 dc 0.0
RTEST ltest test 200
VKICK lkick 0 dc 0.0
RKICK lkick kick 200
VHRST lhrst 0 dc 0.0
RHRST lhrst hrst 200
VCCLK lcclk 0 dc 0.0
RCCLK lcclk cclk 200
CFLAG flag 0 5f

* tank probe, silent unless its AC magnitude is raised
ITANK xdut.tp xdut.tn dc 0 ac 0

XDUT vdd 0 inp inn outp outn iref t4 t3 t2 t1 t0 q5 q4 q3 q2 q1 q0 c1 c0 test kick hrst cclk flag ikat_qtank

.end
