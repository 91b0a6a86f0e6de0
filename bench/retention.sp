* retention of mistack_dff_ds_1 through sleep, and the capture after wake

* case, set by the control loop
.param stored=1 skew=0 toggling=0 tight=0

* timing
.param tedge=100p tclk=20n
.param tsleep=100n tsleeping=3m twake={tsleep+tsleeping}
.param kept={stored*vdd} other={vdd-kept}
.csparam tsleep={tsleep}
.csparam twake={twake}
.csparam ttenth={0.1*tsleeping}

* D in sleep. It steps to the other value and back once, or in the toggling case toggles at
* 50 MHz for ntoggle periods, and either way it ends at the other value, which the capture
* loads. At reltol 1e-4 averages over single periods swing by about 1 mV in a cycle of some ten
* periods, so settling is judged on the rails averaged over blocks of nblock whole periods
* across the last nwindow periods. A stored 0 at tt settles
* slowest. In release 1 it reached 0.1 mV/us after 100 us of toggling; the redrawn cell's VGNDV
* drifts 0.105 mV/us over the last 10 us after 120 us, 0.0985 after 160 us and 0.0906 after
* 200 us (the run of 2026-12-21), so ntoggle gives it 180 us.
.param tper=20n ntoggle=9000 nwindow=500 nblock=50
.param tbegin={tsleep+0.4*tsleeping}
.param ton={toggling ? tbegin : 2*twake}
.param tdown={toggling ? tbegin+ntoggle*tper : tbegin}
.param tup={toggling ? 2*twake : tsleep+0.5*tsleeping}
.param tlast={toggling ? 3*twake : tsleep+0.6*tsleeping}
.csparam ton={ton}
.csparam tper={tper}
.csparam ntoggle={ntoggle}
.csparam nwindow={nwindow}
.csparam nblock={nblock}

* the capture edge comes the recovery time after the later of SLEEP falling and SLEEPB rising,
* both at 50%, and Q of both flops is read as CLK starts to fall, recovery_high later
.param capture={tight ? recovery_tight : recovery}
.csparam recovery={recovery}
.csparam recovery_tight={recovery_tight}
.csparam recovery_floor={recovery_floor}
.param tcapture={twake+max(skew,0)+capture}
.csparam tcapture={tcapture}
.csparam capture={capture}
.param tcheck={tcapture+recovery_high}
.param tstop={max(twake+30n, tcheck+20n)}
.csparam tstop={tstop}

* the retention flop, whose CLK stays low after wake, and the capture chain. In the toggling
* case the first flop of the chain stands in for the retention flop, so a run of the toggling
* cases alone can leave the retention flop out, and a run at a tenth of the step the chain.
* Each flop adds about as much time as another, quiet or not.
xdut clk d sleep sleepb q vpwr vgnd vpb vnb mistack_dff_ds_1
xfirst cap d sleep sleepb q1 vpwr vgnd vpb vnb mistack_dff_ds_1
xsecond cap q1 sleep sleepb q2 vpwr vgnd vpb vnb mistack_dff_ds_1
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0

* two clock pulses load the other value and then the stored one, so the chain holds the stored
* value in its first flop and the other in its second
vclk clk 0 pwl(0 0 {tclk} 0 {tclk+tedge} {vdd} {2*tclk} {vdd} {2*tclk+tedge} 0
+ {3*tclk} 0 {3*tclk+tedge} {vdd} {4*tclk} {vdd} {4*tclk+tedge} 0)
vcap cap 0 pwl(0 0 {tclk} 0 {tclk+tedge} {vdd} {2*tclk} {vdd} {2*tclk+tedge} 0
+ {3*tclk} 0 {3*tclk+tedge} {vdd} {4*tclk} {vdd} {4*tclk+tedge} 0
+ {tcapture} 0 {tcapture+tedge} {vdd} {tcheck} {vdd} {tcheck+tedge} 0)
vd d dstep pwl(0 {other} {2.5*tclk} {other} {2.5*tclk+tedge} {kept} {tdown} {kept} {tdown+tedge} {other}
+ {tup} {other} {tup+tedge} {kept} {tlast} {kept} {tlast+tedge} {other})
vtoggle dstep 0 pulse(0 {other-kept} {ton} {tedge} {tedge} {tper/2-tedge} {tper} {ntoggle})
vsleep sleep 0 pwl(0 0 {tsleep} 0 {tsleep+tedge} {vdd} {twake} {vdd} {twake+tedge} 0)
vsleepb sleepb 0 pwl(0 {vdd} {tsleep+skew} {vdd} {tsleep+skew+tedge} 0
+ {twake+skew} 0 {twake+skew+tedge} {vdd})

* With the default reltol of 1e-3 the rails averaged over a toggle period wander by several mV
* within microseconds and settle some 50 mV off the level that reltol 1e-4 and 1e-5 agree on
* (VVDD at ss with a stored 1), so every case runs at 1e-4.
.option reltol=1e-4

* marks the wake time, 10 ns after SLEEP's 50% point, and the capture check, each by a 1 ps step
* centred on it. meas takes at= and to= times to six digits only, 10 ns at 3 ms, but finds a
* crossing to full precision.
.param tmark={twake+tedge/2+10n}
vlook look 0 pwl(0 0 {tmark-0.5p} 0 {tmark+0.5p} 1)
vcheck check 0 pwl(0 0 {tcheck-0.5p} 0 {tcheck+0.5p} 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f retention.raw
echo raw recovery $&recovery >> retention.raw
echo raw recovery_tight $&recovery_tight >> retention.raw
echo raw recovery_floor $&recovery_floor >> retention.raw

* cases: stored value, then SLEEPB against SLEEP on both edges, with D toggling, or with the
* capture edge at the tight recovery time, then the step limit, of which the toggling and
* tight cases take only the first. Only the runs at the bench's own step end with a capture
* and write waveforms; the one at a tenth of it checks the retention flop alone.
set values = ( 0 1 )
set orders = ( aligned lag lead toggle aligned lag )
set skews = ( 0 2n -2n 0 0 2n )
set toggles = ( 0 0 0 1 0 0 )
set tights = ( 0 0 0 0 1 1 )
set finer = ( 1 1 1 0 0 0 )
set grains = ( coarse fine )
set steps = ( 1u 100n )
set own = ( 1 0 )

foreach stored $values
  let order = 1
  while order <= $#orders
    set k = "$&order"
    set name = $orders[$k]
    set skew = $skews[$k]
    set toggled = $toggles[$k]
    set tightened = $tights[$k]
    let grains_run = 1
    if $finer[$k] = 1
      let grains_run = $#grains
    end
    set qnode = q
    set vvddnode = xdut.vvdd
    set vgndvnode = xdut.vgndv
    if $toggled = 1
      set qnode = q1
      set vvddnode = xfirst.vvdd
      set vgndvnode = xfirst.vgndv
    end
    let grain = 1
    while grain <= grains_run
      set g = "$&grain"
      set fineness = $grains[$g]
      if $tightened = 1
        set fineness = tight
      end
      set step = $steps[$g]
      set captured = $own[$g]
      alterparam stored=$stored
      alterparam skew=$skew
      alterparam toggling=$toggled
      alterparam tight=$tightened
      reset

      * reset drops the saved vectors, so they are named again; a run without a flop skips its own
      save v(vpwr) v(q) v(q1) v(q2) v(sleep) v(sleepb) v(look) v(check) v(cap)
      save v(xdut.vvdd) v(xdut.vgndv) v(xfirst.vvdd) v(xfirst.vgndv)
      tran $step $&tstop 0 $step
      set case = s{$stored}_{$name}_{$fineness}

      * sleep runs from the first SLEEP or SLEEPB edge in to the first one out, and Q is judged
      * until the wake time, or on the chain until the capture edge if that comes first
      let supply = v(vpwr)[0]
      let half = supply/2
      let lag = $skew
      let early = lag
      if lag > 0
        let early = 0
      end
      let tin = tsleep+early
      let tend = twake+early
      let tfrom = tend-ttenth

      * signoff judges every "name = value" line, so the meas echo goes to /dev/null
      meas tran tfall when v(sleep)=half fall=1 > /dev/null
      let tlook = tfall+10n
      let tjudged = tlook
      if $toggled = 1
        if tcapture < tlook
          let tjudged = tcapture
        end
      end
      meas tran qmin min v($qnode) from=tin to=tjudged > /dev/null
      meas tran qmax max v($qnode) from=tin to=tjudged > /dev/null
      meas tran vvdd find v($vvddnode) at=tend > /dev/null
      meas tran vgndv find v($vgndvnode) at=tend > /dev/null
      meas tran vvddpp pp v($vvddnode) from=tfrom to=tend > /dev/null
      meas tran vgndvpp pp v($vgndvnode) from=tfrom to=tend > /dev/null
      echo raw vdd_{$case} $&supply >> retention.raw
      echo raw q_min_{$case} $&qmin >> retention.raw
      echo raw q_max_{$case} $&qmax >> retention.raw
      echo raw vvdd_end_{$case} $&vvdd >> retention.raw
      echo raw vgndv_end_{$case} $&vgndv >> retention.raw
      echo raw vvdd_pp_{$case} $&vvddpp >> retention.raw
      echo raw vgndv_pp_{$case} $&vgndvpp >> retention.raw
      echo raw tenth_{$case} $&ttenth >> retention.raw
      if $captured = 1
        meas tran capfirst find v(q1) when v(check)=0.5 rise=1 > /dev/null
        meas tran capsecond find v(q2) when v(check)=0.5 rise=1 > /dev/null
        echo raw capture_{$case} $&capture >> retention.raw
        echo raw cap_q1_{$case} $&capfirst >> retention.raw
        echo raw cap_q2_{$case} $&capsecond >> retention.raw
      end

      * the rails averaged over each block of the window, and Q's extremes while D toggles. The
      * block edges fall on whole multiples of 10 ns, so the six digits that $& prints hold them.
      if $toggled = 1
        let toff = ton+ntoggle*tper
        meas tran togglemin min v($qnode) from=ton to=toff > /dev/null
        meas tran togglemax max v($qnode) from=ton to=toff > /dev/null
        let period = ntoggle-nwindow
        while period < ntoggle
          let from = ton+period*tper
          let to = from+nblock*tper
          meas tran vvddavg avg v($vvddnode) from=$&from to=$&to > /dev/null
          meas tran vgndvavg avg v($vgndvnode) from=$&from to=$&to > /dev/null
          if period = ntoggle-nwindow
            let vvddlow = vvddavg
            let vvddhigh = vvddavg
            let vgndvlow = vgndvavg
            let vgndvhigh = vgndvavg
          end
          if vvddavg < vvddlow
            let vvddlow = vvddavg
          end
          if vvddavg > vvddhigh
            let vvddhigh = vvddavg
          end
          if vgndvavg < vgndvlow
            let vgndvlow = vgndvavg
          end
          if vgndvavg > vgndvhigh
            let vgndvhigh = vgndvavg
          end
          let period = period+nblock
        end
        let span = nwindow*tper
        echo raw toggle_periods_{$case} $&ntoggle >> retention.raw
        echo raw toggle_span_{$case} $&span >> retention.raw
        echo raw toggle_vvdd_low_{$case} $&vvddlow >> retention.raw
        echo raw toggle_vvdd_high_{$case} $&vvddhigh >> retention.raw
        echo raw toggle_vgndv_low_{$case} $&vgndvlow >> retention.raw
        echo raw toggle_vgndv_high_{$case} $&vgndvhigh >> retention.raw
        echo raw toggle_q_min_{$case} $&togglemin >> retention.raw
        echo raw toggle_q_max_{$case} $&togglemax >> retention.raw
      end

      * Q at the wake time, on the retention flop, and the wake delay, after which Q stays within
      * a tenth of vdd of its rail. Q can sit inside that band through sleep, so a Q that never
      * leaves it once SLEEP has fallen has a delay of 0, and any other runs to the last crossing
      * into the band. A Q outside the band at the end of the run has no delay. The crossing is
      * measured only where it exists, since a failed measure that the echo reads voids the run.
      if $toggled = 0
        meas tran qwake find v(q) when v(look)=0.5 rise=1 > /dev/null
        echo raw q_wake_{$case} $&qwake >> retention.raw
        if lag = 0
          let target = supply*(0.1+0.8*$stored)
          let qend = v(q)[length(v(q))-1]
          let reached = 0
          let left = 1
          if $stored = 1
            meas tran qnear max v(q) from=tfall to=tstop > /dev/null
            meas tran qfar min v(q) from=tfall to=tstop > /dev/null
            if qend >= target
              let reached = 1
            end
            if qfar >= target
              let left = 0
            end
          else
            meas tran qnear min v(q) from=tfall to=tstop > /dev/null
            meas tran qfar max v(q) from=tfall to=tstop > /dev/null
            if qend <= target
              let reached = 1
            end
            if qfar <= target
              let left = 0
            end
          end
          echo raw q_near_{$case} $&qnear >> retention.raw
          echo raw reached_{$case} $&reached >> retention.raw
          if reached = 1
            let wake = 0
            if left = 1
              if $stored = 1
                meas tran entry trig v(sleep) val=half fall=1 targ v(q) val=target rise=last > /dev/null
              else
                meas tran entry trig v(sleep) val=half fall=1 targ v(q) val=target fall=last > /dev/null
              end
              let wake = entry
            end
            echo raw wake_{$case} $&wake >> retention.raw
          end

          * waveform of the first case, for a second measurement of the wake delay
          if $k = 1
            if $captured = 1
              wrdata wake_{$case}.txt v(sleep) v(q)
            end
          end
        end
      end

      * waveforms of the capture, for a second measurement of it
      if $captured = 1
        if $toggled = 0
          if $tightened = 0
            wrdata capture_{$case}.txt v(sleep) v(sleepb) v(cap) v(q1) v(q2)
          end
        end
      end

      destroy all
      let grain = grain+1
    end
    let order = order+1
  end
end
.endc

.end
