espel whole circuit: wake-up, then one prbs7 sequence at the pad
.include $ROOT/benches/ctrl_rtl.inc
.include $ROOT/spice/espel.spice
.include $ROOT/benches/prbs7.inc

.param vref=0.55
.param bitrate=100e6
* the first bit 0.4 us after the latest READY of the corners (1.7 us, fs), since a bit sent
* before READY finds the pad floating and lowers the reach
.param tbits=2.1u
.csparam bitrate={bitrate}
.csparam tbits={tbits}

vvddio vddio 0 pwl(0 0 0.2u {vddio})
vvdd vdd 0 pwl(0 0 0.3u 0 0.4u {vdd})
vrstb rstb_s 0 pwl(0 0 0.6u 0 0.6002u {vdd})
rrstb rstb_s rstb 200
vpd pd_s 0 pwl(0 0 0.3u 0 0.4u {vdd} 0.7u {vdd} 0.7002u 0)
rpd pd_s pd 200
vclk clk_s 0 pulse(0 {vdd} 0.5u 200p 200p 24.8n 50n)
rclk clk_s clk 200
xprbs dout_s 0 prbs7_source vlevel={vdd} tbits={tbits} bitrate={bitrate}
rdout dout_s dout 200

vrefn refn_s 0 {vref}
rrefn refn_s vrefn 1k
crefn vrefn 0 20p
vrefp refp_s 0 {vref}
rrefp refp_s vrefp 1k
crefp vrefp 0 20p

* OE tied high and IE low: this bench does not test reception
xdut dout pd rstb clk vrefn vrefp pad nc2 nc1 nc0 pc2 pc1 pc0 ready vdd 0 din vdd vddio 0 espel
cdin din 0 20f

vpadm pad padx 0
cpad padx 0 2p
rser padx load 20
cload load 0 10p
cready ready 0 5f

.control
set num_threads=1
save v(load) v(dout) v(ready) v(vddio)
let tstop = tbits + 128 / bitrate
* 0.25 ns is 27 points a bit at 150 Mb/s; 0.1 ns moved reached_pct by 0.01 points at ff for 60 % more cpu
tran 0.25n $&tstop
meas tran t_ready when v(ready)=0.6 rise=1
let bitrate_hz = bitrate
let tbits_s = tbits
let vio_v = v(vddio)[length(v(vddio)) - 1]
print bitrate_hz tbits_s vio_v
wrdata prbs_wave.txt v(dout) v(load)
.endc
.end
