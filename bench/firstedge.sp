* first CLK edge after a wake through shift32's trees

* timing. The capture edge's 50% point at the CLK input comes tafter past SLEEP's 50% fall at its
* input: well after the wake in the probe run, and where the command sets it in the timed run.
* Times are recorded from SLEEP's fall at its input, because meas keeps six digits of a time.
.param tedge=100p tclk=20n
.param tsleep=200n tsleeping=1m twake={tsleep+tsleeping}
.param tafter=30n
.param tfire={twake+tedge/2+tafter}
.param tcheck={tfire+recovery_high-tedge/2}
.param tstop={tcheck+20n}
.param wire=5f
.csparam tafter={tafter}
.csparam tstop={tstop}

* the trees of shift32: SLEEP through a buf_2 root and leaf, SLEEPB through an inv_1 on the
* SLEEP input and a buf_2 root and leaf, CLK through a buf_4 root and leaf. Each root drives four
* leaves, each leaf eight flops, and every tree net carries wire
xsleep_root sleep_in sleep_root vpwr vgnd vpb vnb mistack_buf_2
xsleep_invert sleep_in sleep_inverted vpwr vgnd vpb vnb mistack_inv_1
xsleepb_root sleep_inverted sleepb_root vpwr vgnd vpb vnb mistack_buf_2
xclock_root clk_in clock_root vpwr vgnd vpb vnb mistack_buf_4
xsleep_leaf sleep_root sleep_pin vpwr vgnd vpb vnb mistack_buf_2
xsleepb_leaf sleepb_root sleepb_pin vpwr vgnd vpb vnb mistack_buf_2
xclock_leaf clock_root clk_pin vpwr vgnd vpb vnb mistack_buf_4
xsleep_spare1 sleep_root sleep_spare1 vpwr vgnd vpb vnb mistack_buf_2
xsleep_spare2 sleep_root sleep_spare2 vpwr vgnd vpb vnb mistack_buf_2
xsleep_spare3 sleep_root sleep_spare3 vpwr vgnd vpb vnb mistack_buf_2
xsleepb_spare1 sleepb_root sleepb_spare1 vpwr vgnd vpb vnb mistack_buf_2
xsleepb_spare2 sleepb_root sleepb_spare2 vpwr vgnd vpb vnb mistack_buf_2
xsleepb_spare3 sleepb_root sleepb_spare3 vpwr vgnd vpb vnb mistack_buf_2
xclock_spare1 clock_root clock_spare1 vpwr vgnd vpb vnb mistack_buf_4
xclock_spare2 clock_root clock_spare2 vpwr vgnd vpb vnb mistack_buf_4
xclock_spare3 clock_root clock_spare3 vpwr vgnd vpb vnb mistack_buf_4
csleep_root sleep_root 0 {wire}
csleep_inverted sleep_inverted 0 {wire}
csleepb_root sleepb_root 0 {wire}
cclock_root clock_root 0 {wire}
csleep_pin sleep_pin 0 {wire}
csleepb_pin sleepb_pin 0 {wire}
cclk_pin clk_pin 0 {wire}
csleep_spare1 sleep_spare1 0 {wire}
csleep_spare2 sleep_spare2 0 {wire}
csleep_spare3 sleep_spare3 0 {wire}
csleepb_spare1 sleepb_spare1 0 {wire}
csleepb_spare2 sleepb_spare2 0 {wire}
csleepb_spare3 sleepb_spare3 0 {wire}
cclock_spare1 clock_spare1 0 {wire}
cclock_spare2 clock_spare2 0 {wire}
cclock_spare3 clock_spare3 0 {wire}

* the leaves' eight flops: a chain of two storing 0 in its first flop, one storing 1, and four
* more that hold 0
xfirst0 clk_pin d0 sleep_pin sleepb_pin q1_0 vpwr vgnd vpb vnb mistack_dff_ds_1
xsecond0 clk_pin q1_0 sleep_pin sleepb_pin q2_0 vpwr vgnd vpb vnb mistack_dff_ds_1
xfirst1 clk_pin d1 sleep_pin sleepb_pin q1_1 vpwr vgnd vpb vnb mistack_dff_ds_1
xsecond1 clk_pin q1_1 sleep_pin sleepb_pin q2_1 vpwr vgnd vpb vnb mistack_dff_ds_1
xload1 clk_pin vgnd sleep_pin sleepb_pin load1 vpwr vgnd vpb vnb mistack_dff_ds_1
xload2 clk_pin vgnd sleep_pin sleepb_pin load2 vpwr vgnd vpb vnb mistack_dff_ds_1
xload3 clk_pin vgnd sleep_pin sleepb_pin load3 vpwr vgnd vpb vnb mistack_dff_ds_1
xload4 clk_pin vgnd sleep_pin sleepb_pin load4 vpwr vgnd vpb vnb mistack_dff_ds_1

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0

* two clock pulses load the other value and then the stored one, so each chain holds its stored
* value in its first flop and the other in its second. D turns to the other value halfway through
* sleep, so the collapsed master must take it at wake, and the capture edge loads it.
vclk clk_in 0 pwl(0 0 {tclk} 0 {tclk+tedge} {vdd} {2*tclk} {vdd} {2*tclk+tedge} 0
+ {3*tclk} 0 {3*tclk+tedge} {vdd} {4*tclk} {vdd} {4*tclk+tedge} 0
+ {tfire-tedge/2} 0 {tfire+tedge/2} {vdd} {tcheck} {vdd} {tcheck+tedge} 0)
vd0 d0 0 pwl(0 {vdd} {2.5*tclk} {vdd} {2.5*tclk+tedge} 0 {tsleep+tsleeping/2} 0 {tsleep+tsleeping/2+tedge} {vdd})
vd1 d1 0 pwl(0 0 {2.5*tclk} 0 {2.5*tclk+tedge} {vdd} {tsleep+tsleeping/2} {vdd} {tsleep+tsleeping/2+tedge} 0)
vsleep sleep_in 0 pwl(0 0 {tsleep} 0 {tsleep+tedge} {vdd} {twake} {vdd} {twake+tedge} 0)

* a 1 ps step at the check, where Q of every chain flop is read; meas takes at= times to six
* digits only, 1 ns at 1 ms
vcheck check 0 pwl(0 0 {tcheck-0.5p} 0 {tcheck+0.5p} 1)

.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f firstedge.raw
save v(sleep_in) v(sleep_pin) v(sleepb_pin) v(clk_pin) v(check) v(vpwr) v(q1_0) v(q2_0) v(q1_1) v(q2_1)
tran 1u $&tstop 0 1u

* the wake edges and the capture edge at the flop pins, each at 50%
let supply = v(vpwr)[0]
let half = supply/2
meas tran sleepfall trig v(sleep_in) val=half fall=1 targ v(sleep_pin) val=half fall=last > /dev/null
meas tran sleepbrise trig v(sleep_in) val=half fall=1 targ v(sleepb_pin) val=half rise=last > /dev/null
meas tran clkrise trig v(sleep_in) val=half fall=1 targ v(clk_pin) val=half rise=last > /dev/null
meas tran q1s0 find v(q1_0) when v(check)=0.5 rise=1 > /dev/null
meas tran q2s0 find v(q2_0) when v(check)=0.5 rise=1 > /dev/null
meas tran q1s1 find v(q1_1) when v(check)=0.5 rise=1 > /dev/null
meas tran q2s1 find v(q2_1) when v(check)=0.5 rise=1 > /dev/null
echo raw fire $&tafter >> firstedge.raw
echo raw sleep_fall $&sleepfall >> firstedge.raw
echo raw sleepb_rise $&sleepbrise >> firstedge.raw
echo raw clk_rise $&clkrise >> firstedge.raw
echo raw vdd_s0_edge $&supply >> firstedge.raw
echo raw vdd_s1_edge $&supply >> firstedge.raw
echo raw cap_q1_s0_edge $&q1s0 >> firstedge.raw
echo raw cap_q2_s0_edge $&q2s0 >> firstedge.raw
echo raw cap_q1_s1_edge $&q1s1 >> firstedge.raw
echo raw cap_q2_s1_edge $&q2s1 >> firstedge.raw

* the wake and the capture, for a second measurement of the edges
wrdata wake.txt v(sleep_in) v(check) v(sleep_pin) v(sleepb_pin) v(clk_pin) v(q1_0) v(q2_0) v(q1_1) v(q2_1)
.endc

.end
