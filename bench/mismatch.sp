* retention of mistack_dff_ds_1 under device mismatch, SLEEP and SLEEPB aligned

* case, set by the control loop
.param stored=1

* timing. The sleep lasts 500 us, not the retention bench's 3 ms, so that 30 samples a corner
* stay cheap, and D first steps at 200 us, by which time the virtual rails of the extracted flop
* have settled at ss. At tt they still drift after 3 ms, so a sample there wakes from rails short
* of the levels that the retention bench reaches.
.param tedge=100p tclk=20n
.param tsleep=100n tsleeping=500u twake={tsleep+tsleeping}
.param kept={stored*vdd} other={vdd-kept}

* D steps to the other value and back once in sleep and ends at the other value, as in the
* still cases of the retention bench
.param tdown={tsleep+0.4*tsleeping} tup={tsleep+0.5*tsleeping} tlast={tsleep+0.6*tsleeping}

* Q is read at the wake time, 10 ns after SLEEP's 50% point, by a 1 ps step centred on it
.param tmark={twake+tedge/2+10n} tstop={tmark+10n}
.csparam tstop={tstop}

xdut clk d sleep sleepb q vpwr vgnd vpb vnb mistack_dff_ds_1
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0

* two clock pulses load the other value and then the stored one, and CLK stays low after them
vclk clk 0 pwl(0 0 {tclk} 0 {tclk+tedge} {vdd} {2*tclk} {vdd} {2*tclk+tedge} 0
+ {3*tclk} 0 {3*tclk+tedge} {vdd} {4*tclk} {vdd} {4*tclk+tedge} 0)
vd d 0 pwl(0 {other} {2.5*tclk} {other} {2.5*tclk+tedge} {kept} {tdown} {kept} {tdown+tedge} {other}
+ {tup} {other} {tup+tedge} {kept} {tlast} {kept} {tlast+tedge} {other})
vsleep sleep 0 pwl(0 0 {tsleep} 0 {tsleep+tedge} {vdd} {twake} {vdd} {twake+tedge} 0)
vsleepb sleepb 0 pwl(0 {vdd} {tsleep} {vdd} {tsleep+tedge} 0 {twake} 0 {twake+tedge} {vdd})
vlook look 0 pwl(0 0 {tmark-0.5p} 0 {tmark+0.5p} 1)

* the retention bench's tolerance
.option reltol=1e-4

.control
set num_threads=1
shell rm -f mismatch.raw

* a sample keeps its mismatch across reset, so both stored values are the same flop
foreach stored 1 0
  alterparam stored=$stored
  reset
  save v(vpwr) v(q) v(look)
  tran 1u $&tstop 0 1u
  let supply = v(vpwr)[0]

  * signoff judges every "name = value" line, so the meas echo goes to /dev/null
  meas tran qwake find v(q) when v(look)=0.5 rise=1 > /dev/null
  echo raw vdd_s{$stored} $&supply >> mismatch.raw
  echo raw q_wake_s{$stored} $&qwake >> mismatch.raw
  destroy all
end
.endc

.end
