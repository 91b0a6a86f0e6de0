active-mode penalty of mistack_dff_ds_1 against mistack_dff_1

* smallest grid slew (ns, 20% to 80%) and load (fF)
.param slew_1 = 0.01
.param load_1 = 0.5
.param ramp = {slew_1 * 1e-9 / 0.6}
.param load = {load_1 * 1e-15}
.param period = 16n

* clock rises at 2n + k * period; D is held at 0 over 9.9n to 41.9n, Q rises at 50n, D is held
* at 1 over 57.9n to 89.9n and Q falls at 98n. Each held span is two cycles from just before a
* falling edge.
* VVDD recovers from a clock edge with a time constant near 1.4 ns at ss (0.5 ns at tt), so the
* half period is 8 ns and D changes just after a falling edge, to let the rails settle before
* every rising edge.

* reference flop on its own sources
vpwr_ref pwr_ref 0 {vdd}
vgnd_ref gnd_ref 0 0
vpb_ref pb_ref 0 {vdd}
vnb_ref nb_ref 0 0
vclk_ref clk_ref 0 pulse(0 {vdd} 2n {ramp} {ramp} {period / 2 - ramp} {period})
vd_ref d_ref 0 pwl(0 0 42.5n 0 {42.5n + ramp} {vdd} 90.5n {vdd} {90.5n + ramp} 0)
xref clk_ref d_ref q_ref pwr_ref gnd_ref pb_ref nb_ref mistack_dff_1
cload_ref q_ref gnd_ref {load}

* retention flop, awake, on its own sources
vpwr_ds pwr_ds 0 {vdd}
vgnd_ds gnd_ds 0 0
vpb_ds pb_ds 0 {vdd}
vnb_ds nb_ds 0 0
vsleep_ds sleep_ds 0 0
vsleepb_ds sleepb_ds 0 {vdd}
vclk_ds clk_ds 0 pulse(0 {vdd} 2n {ramp} {ramp} {period / 2 - ramp} {period})
vd_ds d_ds 0 pwl(0 0 42.5n 0 {42.5n + ramp} {vdd} 90.5n {vdd} {90.5n + ramp} 0)
xdut clk_ds d_ds sleep_ds sleepb_ds q_ds pwr_ds gnd_ds pb_ds nb_ds mistack_dff_ds_1
cload_ds q_ds gnd_ds {load}

.control
set num_threads=1
tran 20p 100n

let vdd = v(pwr_ref)[0]
let half = vdd / 2

* clock to Q at 50% of vdd
meas tran tcq_ref_rise trig v(clk_ref) val=$&half td=49n rise=1 targ v(q_ref) val=$&half td=49n rise=1 > /dev/null
meas tran tcq_ref_fall trig v(clk_ref) val=$&half td=97n rise=1 targ v(q_ref) val=$&half td=97n fall=1 > /dev/null

* dff_ds_1's Q is timed only where it crosses: low at 49 ns and above half later for the rise,
* high at 97 ns and below half later for the fall. A failed meas would void every figure of the
* run, so a Q that never crosses is recorded as missed and the other figures still come out
meas tran qds_at_rise find v(q_ds) at=49n > /dev/null
meas tran qds_after_rise max v(q_ds) from=49n to=97n > /dev/null
meas tran qds_at_fall find v(q_ds) at=97n > /dev/null
meas tran qds_after_fall min v(q_ds) from=97n to=100n > /dev/null
let ds_rose = 0
if qds_at_rise < half
  if qds_after_rise > half
    let ds_rose = 1
    meas tran tcq_ds_rise trig v(clk_ds) val=$&half td=49n rise=1 targ v(q_ds) val=$&half td=49n rise=1 > /dev/null
  end
end
let ds_fell = 0
if qds_at_fall > half
  if qds_after_fall < half
    let ds_fell = 1
    meas tran tcq_ds_fall trig v(clk_ds) val=$&half td=97n rise=1 targ v(q_ds) val=$&half td=97n fall=1 > /dev/null
  end
end

* held Q and the virtual rails
meas tran q0_max_ds max v(q_ds) from=9.9n to=41.9n > /dev/null
meas tran q1_min_ds min v(q_ds) from=57.9n to=89.9n > /dev/null
meas tran vvdd_min min v(xdut.vvdd) > /dev/null
meas tran vgndv_max max v(xdut.vgndv) > /dev/null

* supply energy over two whole cycles with D held, from VPWR, VGND, VPB and VNB. Q does not
* switch, so no load CV^2 enters either cell's figure; the load returns to the cell's own VGND.
let p_ref = -(v(pwr_ref) * i(vpwr_ref) + v(gnd_ref) * i(vgnd_ref) + v(pb_ref) * i(vpb_ref) + v(nb_ref) * i(vnb_ref))
let p_ds = -(v(pwr_ds) * i(vpwr_ds) + v(gnd_ds) * i(vgnd_ds) + v(pb_ds) * i(vpb_ds) + v(nb_ds) * i(vnb_ds))
meas tran e0_ref integ p_ref from=9.9n to=41.9n > /dev/null
meas tran e1_ref integ p_ref from=57.9n to=89.9n > /dev/null
meas tran e0_ds integ p_ds from=9.9n to=41.9n > /dev/null
meas tran e1_ds integ p_ds from=57.9n to=89.9n > /dev/null

* charge from the clock source on one rising and one falling edge in each held state
let iclk_ref = -i(vclk_ref)
let iclk_ds = -i(vclk_ds)
meas tran qclk_ref_rise0 integ iclk_ref from=17.9n to=25.9n > /dev/null
meas tran qclk_ref_fall0 integ iclk_ref from=25.9n to=33.9n > /dev/null
meas tran qclk_ref_rise1 integ iclk_ref from=65.9n to=73.9n > /dev/null
meas tran qclk_ref_fall1 integ iclk_ref from=73.9n to=81.9n > /dev/null
meas tran qclk_ds_rise0 integ iclk_ds from=17.9n to=25.9n > /dev/null
meas tran qclk_ds_fall0 integ iclk_ds from=25.9n to=33.9n > /dev/null
meas tran qclk_ds_rise1 integ iclk_ds from=65.9n to=73.9n > /dev/null
meas tran qclk_ds_fall1 integ iclk_ds from=73.9n to=81.9n > /dev/null

echo raw vdd $&vdd > penalty.raw
echo raw cycles 2 >> penalty.raw
echo raw tcq_ref_rise $&tcq_ref_rise >> penalty.raw
echo raw tcq_ref_fall $&tcq_ref_fall >> penalty.raw
if ds_rose = 1
  echo raw tcq_ds_rise $&tcq_ds_rise >> penalty.raw
else
  echo raw tcq_ds_rise_missed 1 >> penalty.raw
end
if ds_fell = 1
  echo raw tcq_ds_fall $&tcq_ds_fall >> penalty.raw
else
  echo raw tcq_ds_fall_missed 1 >> penalty.raw
end
echo raw q0_max_ds $&q0_max_ds >> penalty.raw
echo raw q1_min_ds $&q1_min_ds >> penalty.raw
echo raw vvdd_min $&vvdd_min >> penalty.raw
echo raw vgndv_max $&vgndv_max >> penalty.raw
echo raw e0_ref $&e0_ref >> penalty.raw
echo raw e1_ref $&e1_ref >> penalty.raw
echo raw e0_ds $&e0_ds >> penalty.raw
echo raw e1_ds $&e1_ds >> penalty.raw
echo raw qclk_ref_rise0 $&qclk_ref_rise0 >> penalty.raw
echo raw qclk_ref_fall0 $&qclk_ref_fall0 >> penalty.raw
echo raw qclk_ref_rise1 $&qclk_ref_rise1 >> penalty.raw
echo raw qclk_ref_fall1 $&qclk_ref_fall1 >> penalty.raw
echo raw qclk_ds_rise0 $&qclk_ds_rise0 >> penalty.raw
echo raw qclk_ds_fall0 $&qclk_ds_fall0 >> penalty.raw
echo raw qclk_ds_rise1 $&qclk_ds_rise1 >> penalty.raw
echo raw qclk_ds_fall1 $&qclk_ds_fall1 >> penalty.raw
.endc

.end
