espel comparator: input-referred offset from a slow ramp
* The ramp rises 0.1 mV per 50 ns strobe, so offset_mv resolves 0.1 mV over +-12 mV.
.param vref=0.55
.param span=12m
.param tramp=12u

vvdd vdd 0 {vdd}

* strobe, 20 MHz with 0.2 ns edges
vclk clk_s 0 pulse(0 {vdd} 100n 200p 200p 24.8n 50n)
rclk clk_s clk 200
cclk clk 0 10f

* inn on the reference pin, inp into the accumulator capacitance
vinn inn_s 0 {vref}
rinn inn_s inn 1k
cinn inn 0 2p
vinp inp_s 0 pwl(0 {vref-span} 200n {vref-span} {200n+tramp} {vref+span})
rinp inp_s inp 10k
cinp inp 0 1.8p

xdut inp inn clk out vdd 0 espel_comp
cout out 0 8f

.option method=gear reltol=3e-4 klu

.control
set num_threads=1
save v(out) v(inp) v(inn) v(vdd)
tran 5n 12.3u
let half = v(vdd)[0] / 2
meas tran t_flip when v(out)=$&half rise=1 td=300n
meas tran v_inp find v(inp) at=$&t_flip
meas tran v_inn find v(inn) at=$&t_flip
let offset_mv = (v_inp - v_inn) * 1000
print offset_mv
.endc
.end
