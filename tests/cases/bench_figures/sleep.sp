stored 0 and stored 1 of mistack_dff_ds_1 through one sleep

* CLK pulses once at 20 ns to load D. SLEEP rises at 60 ns and falls 3 ms later, with SLEEPB
* its complement. D takes the other value from 40% to 50% of the sleep interval.
.param sleep_in = 60n
.param sleep_out = {60n + 3m}
.param sleep_flip = {60n + 1.2m}
.param sleep_back = {60n + 1.5m}

vsleep_supply sleep_supply 0 {vdd}
vsleep_clk sleep_clk 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
vsleep sleep 0 pwl(0 0 {sleep_in} 0 {sleep_in + 100p} {vdd} {sleep_out} {vdd} {sleep_out + 100p} 0)
vsleepb sleepb 0 pwl(0 {vdd} {sleep_in} {vdd} {sleep_in + 100p} 0 {sleep_out} 0 {sleep_out + 100p} {vdd})
vsleep_d0 sleep_d0 0 pwl(0 0 {sleep_flip} 0 {sleep_flip + 100p} {vdd} {sleep_back} {vdd} {sleep_back + 100p} 0)
vsleep_d1 sleep_d1 0 pwl(0 {vdd} {sleep_flip} {vdd} {sleep_flip + 100p} 0 {sleep_back} 0 {sleep_back + 100p} {vdd})

xsleep0 sleep_clk sleep_d0 sleep sleepb sleep_q0 sleep_supply 0 sleep_supply 0 mistack_dff_ds_1
xsleep1 sleep_clk sleep_d1 sleep sleepb sleep_q1 sleep_supply 0 sleep_supply 0 mistack_dff_ds_1

* the retention bench runs at reltol 1e-4, at which the rails of a sleeping flop settle some
* tens of mV from where the default 1e-3 leaves them
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sleep) v(sleep_q0) v(sleep_q1)
* half the retention bench's coarse step
tran 500n 3.00008m 0 500n
wrdata sleep.txt v(sleep) v(sleep_q0) v(sleep_q1)
.endc

.end
