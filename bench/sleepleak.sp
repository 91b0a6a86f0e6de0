sleepleak: mistack_dff_ds_1 asleep against mistack_dff_1 awake, CLK low

* every pin of a device under test has its own source, named like its node, with + at the pin,
* so the power into the cell is the sum of -v*i over its sources

* each op starts from .nodeset values taken from the logic state, with the virtual rails near
* their settled sleep levels, which spares a settling transient per state. The post checks that
* every storage node stayed on its side.

* dff_ds_1 asleep, D from an ideal source
.subckt asleep stored=1 input=0
xdut vclk vd vsleep vsleepb q vpwr vgnd vpb vnb mistack_dff_ds_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vpb vpb 0 {vdd}
vnb vnb 0 0
vclk vclk 0 0
vd vd 0 {input*vdd}
vsleep vsleep 0 {vdd}
vsleepb vsleepb 0 0
.nodeset v(xdut.vvdd)={0.75*vdd} v(xdut.vgndv)={0.4*vdd}
.nodeset v(q)={(0.4+0.35*stored)*vdd} v(xdut.s)={(0.4+0.35*stored)*vdd}
.nodeset v(xdut.sb)={(0.75-0.35*stored)*vdd}
.nodeset v(xdut.m)={(0.4+0.35*input)*vdd} v(xdut.mb)={(0.75-0.35*input)*vdd}
.ends

* dff_ds_1 asleep, D from the Q of a second sleeping dff_ds_1 on its own supplies
.subckt chained stored=1 input=0
xdut vclk vd vsleep vsleepb q vpwr vgnd vpb vnb mistack_dff_ds_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vpb vpb 0 {vdd}
vnb vnb 0 0
vclk vclk 0 0
vd vd driven 0
vsleep vsleep 0 {vdd}
vsleepb vsleepb 0 0
.nodeset v(xdut.vvdd)={0.75*vdd} v(xdut.vgndv)={0.4*vdd}
.nodeset v(q)={(0.4+0.35*stored)*vdd} v(xdut.s)={(0.4+0.35*stored)*vdd}
.nodeset v(xdut.sb)={(0.75-0.35*stored)*vdd}
.nodeset v(xdut.m)={(0.4+0.35*input)*vdd} v(xdut.mb)={(0.75-0.35*input)*vdd}

xdriver 0 din dpwr 0 driven dpwr 0 dpwr 0 mistack_dff_ds_1
vdpwr dpwr 0 {vdd}
vdin din 0 {input*vdd}
.nodeset v(xdriver.vvdd)={0.75*vdd} v(xdriver.vgndv)={0.4*vdd}
.nodeset v(driven)={(0.4+0.35*input)*vdd} v(xdriver.s)={(0.4+0.35*input)*vdd}
.nodeset v(xdriver.sb)={(0.75-0.35*input)*vdd}
.nodeset v(xdriver.m)={(0.4+0.35*input)*vdd} v(xdriver.mb)={(0.75-0.35*input)*vdd}
.ends

* dff_1 awake
.subckt awake stored=1 input=0
xdut vclk vd q vpwr vgnd vpb vnb mistack_dff_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vpb vpb 0 {vdd}
vnb vnb 0 0
vclk vclk 0 0
vd vd 0 {input*vdd}
.nodeset v(q)={stored*vdd} v(xdut.s)={stored*vdd} v(xdut.sb)={(1-stored)*vdd}
.nodeset v(xdut.m)={input*vdd} v(xdut.mb)={(1-input)*vdd}
.ends

xds_q0d0 asleep stored=0 input=0
xds_q0d1 asleep stored=0 input=1
xds_q1d0 asleep stored=1 input=0
xds_q1d1 asleep stored=1 input=1
xflop_q0d0 chained stored=0 input=0
xflop_q0d1 chained stored=0 input=1
xflop_q1d0 chained stored=1 input=0
xflop_q1d1 chained stored=1 input=1
xref_q0d0 awake stored=0 input=0
xref_q0d1 awake stored=0 input=1
xref_q1d0 awake stored=1 input=0
xref_q1d1 awake stored=1 input=1

.control
set num_threads=1
* pA currents need an abstol far below the default 1 pA
option abstol=1e-17
echo > raw.txt

foreach exponent 15 16
  option gmin=1e-{$exponent}
  op

  foreach point ds_q0d0 ds_q0d1 ds_q1d0 ds_q1d1 flop_q0d0 flop_q0d1 flop_q1d0 flop_q1d1 ref_q0d0 ref_q0d1 ref_q1d0 ref_q1d1
    let value = v(x{$point}.q)
    echo raw {$point}.g{$exponent}.q $&value >> raw.txt
    foreach node mb m sb s
      let value = v(x{$point}.xdut.{$node})
      echo raw {$point}.g{$exponent}.{$node} $&value >> raw.txt
    end
    foreach source vpwr vgnd vpb vnb vclk vd
      let value = v(x{$point}.{$source})
      echo raw {$point}.g{$exponent}.{$source}.v $&value >> raw.txt
      let value = i(v.x{$point}.{$source})
      echo raw {$point}.g{$exponent}.{$source}.i $&value >> raw.txt
    end
  end

  foreach point ds_q0d0 ds_q0d1 ds_q1d0 ds_q1d1 flop_q0d0 flop_q0d1 flop_q1d0 flop_q1d1
    let value = v(x{$point}.xdut.vvdd)
    echo raw {$point}.g{$exponent}.high $&value >> raw.txt
    let value = v(x{$point}.xdut.vgndv)
    echo raw {$point}.g{$exponent}.low $&value >> raw.txt
    foreach source vsleep vsleepb
      let value = v(x{$point}.{$source})
      echo raw {$point}.g{$exponent}.{$source}.v $&value >> raw.txt
      let value = i(v.x{$point}.{$source})
      echo raw {$point}.g{$exponent}.{$source}.i $&value >> raw.txt
    end
  end

  foreach point ref_q0d0 ref_q0d1 ref_q1d0 ref_q1d1
    let value = v(x{$point}.vpwr)
    echo raw {$point}.g{$exponent}.high $&value >> raw.txt
    let value = v(x{$point}.vgnd)
    echo raw {$point}.g{$exponent}.low $&value >> raw.txt
  end
end
.endc

.end
