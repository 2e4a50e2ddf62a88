espel driver chain at code 0 and code 7, one rising and one falling edge each

.csparam vddio={vddio}

* KLU, as in the driver bench: the default sparse solver fails the operating point of this chain
.option method=gear reltol=1e-4 klu

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

* core-side inputs through 500 ohm; codes tied, so the level shifters settle in the operating point
vdout dout_s 0 pwl(0 0 2n 0 2.1n {vdd} 20n {vdd} 20.1n 0)
voe oe_s 0 {vdd}
rdout0 dout_s dout0 500
rdout7 dout_s dout7 500
roe0 oe_s oe0 500
roe7 oe_s oe7 500
rlow0 0 low 500
rhigh7 vdd high 500

* code 0: base units alone, a level shifter on every code bit as in the macro
xlsd0 dout0 d0 db0 vdd vddio 0 espel_ls
xlsoe0 oe0 oeh0 oehb0 vdd vddio 0 espel_ls
xlsn00 low n00 n00b vdd vddio 0 espel_ls
xlsn01 low n01 n01b vdd vddio 0 espel_ls
xlsn02 low n02 n02b vdd vddio 0 espel_ls
xlsp00 low p00 p00b vdd vddio 0 espel_ls
xlsp01 low p01 p01b vdd vddio 0 espel_ls
xlsp02 low p02 p02b vdd vddio 0 espel_ls
xdrv0 d0 oeh0 n00 n01 n02 p00 p01 p02 pad0 vddio 0 espel_drv

* code 7: every segment
xlsd7 dout7 d7 db7 vdd vddio 0 espel_ls
xlsoe7 oe7 oeh7 oehb7 vdd vddio 0 espel_ls
xlsn70 high n70 n70b vdd vddio 0 espel_ls
xlsn71 high n71 n71b vdd vddio 0 espel_ls
xlsn72 high n72 n72b vdd vddio 0 espel_ls
xlsp70 high p70 p70b vdd vddio 0 espel_ls
xlsp71 high p71 p71b vdd vddio 0 espel_ls
xlsp72 high p72 p72b vdd vddio 0 espel_ls
xdrv7 d7 oeh7 n70 n71 n72 p70 p71 p72 pad7 vddio 0 espel_drv

* wiring between cells, as at the top level
cwd0 d0 0 20f
cwoe0 oeh0 0 20f
cwd7 d7 0 20f
cwoe7 oeh7 0 20f

* pad loads: 2 pf, 20 ohm, 10 pf
cpad0 pad0 0 2p
rboard0 pad0 load0 20
cload0 load0 0 10p
cpad7 pad7 0 2p
rboard7 pad7 load7 20
cload7 load7 0 10p

.control
set num_threads=1
save v(load0) v(load7)
tran 50p 40n
let v20 = 0.2 * vddio
let v80 = 0.8 * vddio
meas tran rise0 trig v(load0) val=$&v20 rise=1 targ v(load0) val=$&v80 rise=1
meas tran fall0 trig v(load0) val=$&v80 fall=1 targ v(load0) val=$&v20 fall=1
meas tran rise7 trig v(load7) val=$&v20 rise=1 targ v(load7) val=$&v80 rise=1
meas tran fall7 trig v(load7) val=$&v80 fall=1 targ v(load7) val=$&v20 fall=1
let rise0_vns = 0.6 * vddio / rise0 * 1e-9
let fall0_vns = 0.6 * vddio / fall0 * 1e-9
let rise7_vns = 0.6 * vddio / rise7 * 1e-9
let fall7_vns = 0.6 * vddio / fall7 * 1e-9
let fast0 = (rise0_vns gt fall0_vns) * rise0_vns + (rise0_vns le fall0_vns) * fall0_vns
let slow7 = (rise7_vns lt fall7_vns) * rise7_vns + (rise7_vns ge fall7_vns) * fall7_vns
let margin_vns = ((2.0 - fast0) lt (slow7 - 1.0)) * (2.0 - fast0) + ((2.0 - fast0) ge (slow7 - 1.0)) * (slow7 - 1.0)
print rise0_vns fall0_vns rise7_vns fall7_vns margin_vns
.endc
.end
