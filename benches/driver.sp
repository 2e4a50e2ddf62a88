espel driver chain from DOUT to the pad load, one rising and one falling edge

.param ncode=4 pcode=4
.param nbit0={ncode-2*floor(ncode/2)} nbit1={floor(ncode/2)-2*floor(ncode/4)} nbit2={floor(ncode/4)}
.param pbit0={pcode-2*floor(pcode/2)} pbit1={floor(pcode/2)-2*floor(pcode/4)} pbit2={floor(pcode/4)}
.csparam vddio={vddio}

* KLU is chosen because the default sparse solver fails the operating point of this chain.
.option method=gear reltol=1e-4 klu

* supplies
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

* core-side inputs through 500 ohm
vdout dout_s 0 pwl(0 0 2n 0 2.1n {vdd} 20n {vdd} 20.1n 0)
voe oe_s 0 {vdd}
vn0 n0_s 0 {nbit0*vdd}
vn1 n1_s 0 {nbit1*vdd}
vn2 n2_s 0 {nbit2*vdd}
vp0 p0_s 0 {pbit0*vdd}
vp1 p1_s 0 {pbit1*vdd}
vp2 p2_s 0 {pbit2*vdd}
rdout dout_s dout 500
roe oe_s oe 500
rn0 n0_s n0 500
rn1 n1_s n1 500
rn2 n2_s n2 500
rp0 p0_s p0 500
rp1 p1_s p1 500
rp2 p2_s p2 500

* level shifters
xlsd dout d db vdd vddio 0 espel_ls
xlsoe oe oeh oehb vdd vddio 0 espel_ls
xlsn0 n0 nc0 nc0b vdd vddio 0 espel_ls
xlsn1 n1 nc1 nc1b vdd vddio 0 espel_ls
xlsn2 n2 nc2 nc2b vdd vddio 0 espel_ls
xlsp0 p0 pc0 pc0b vdd vddio 0 espel_ls
xlsp1 p1 pc1 pc1b vdd vddio 0 espel_ls
xlsp2 p2 pc2 pc2b vdd vddio 0 espel_ls

* pre-driver and output stage
xdrv d oeh nc0 nc1 nc2 pc0 pc1 pc2 pad vddio 0 espel_drv

* wiring between cells, as at the top level
cwd d 0 20f
cwoe oeh 0 20f

* pad load
cpad pad 0 2p
rboard pad load 20
cload load 0 10p

.control
set num_threads=1
save v(load)
tran 50p 40n
meas tran rise20 when v(load)=0.2*vddio rise=1
meas tran rise80 when v(load)=0.8*vddio rise=1
meas tran fall80 when v(load)=0.8*vddio fall=1
meas tran fall20 when v(load)=0.2*vddio fall=1
let rise_vns = 0.6*vddio/(rise80-rise20)*1e-9
let fall_vns = 0.6*vddio/(fall20-fall80)*1e-9
print rise_vns fall_vns
.endc
.end
