sg13_lv_nmos characterisation, one corner a run
* corner.inc is written into the run folder by characterise.tcl. It holds the
* .lib section, .temp and the corner's supply as .csparam vdd.
.include corner.inc

.param wf_um = 5
.param fingers = 2
.csparam wf_um = {wf_um}
.csparam fingers = {fingers}
.csparam w_um = {wf_um*fingers}
.param l_um = 0.13
.csparam l_um = {l_um}

vg g 0 dc 0 ac 0
vd d 0 dc 0.05 ac 0
xm1 d g 0 0 sg13_lv_nmos w={wf_um*fingers*1u} l={l_um*1u} ng={fingers}

.control
set vgsstop = 1.3
set vgsstep = 0.05
set vdslist = ( 0.05 0.1 0.2 0.3 0.45 0.6 0.9 1.2 )
set acfreq = 1e6
set ronvds = 0.05
set out = corner.txt

* AXES
set vgslist = ( )
let step = 0
let vgsnow = 0
while vgsnow < $vgsstop + $vgsstep/2
  set vgslist = ( $vgslist $&vgsnow )
  let step = step + 1
  let vgsnow = step*$vgsstep
end

echo device sg13_lv_nmos > $out
echo l_um $&l_um >> $out
echo wf_um $&wf_um >> $out
echo fingers $&fingers >> $out
echo vdd_v $&vdd >> $out
echo vgs_v $vgslist >> $out
echo vds_v $vdslist >> $out
echo ac_hz $acfreq >> $out

* DRAIN CURRENT
foreach vds $vdslist
  alter vd dc = $vds
  dc vg 0 $vgsstop $vgsstep
  let id_ma_per_um = -i(vd)*1e3/w_um
  echo id_ma_per_um $vds $&id_ma_per_um >> $out
end

* ON RESISTANCE
alter vd dc = $ronvds
alter vg dc = $&vdd
op
let ron_ohm_um = $ronvds/(-i(vd))*w_um
echo ron_ohm_um $&ron_ohm_um >> $out

* GATE CAPACITANCE
* Capacitances come from the imaginary part of the terminal current in an
* .ac run. The PSP operating-point sum cdd + cgdol + cjd falls up to 7% short
* of the .ac drain capacitance of an on device, so it is not used.
alter vd dc = $&vdd
alter vd acmag = 0
alter vg acmag = 1
set row = ( )
foreach vgs $vgslist
  alter vg dc = $vgs
  ac lin 1 $acfreq $acfreq
  let cgg = -imag(i(vg))/(2*pi*$acfreq)*1e15/w_um
  set row = ( $row $&cgg )
end
echo cgg_ff_per_um $row >> $out

* DRAIN CAPACITANCE
alter vg acmag = 0
alter vd acmag = 1
foreach vgdrain $&vdd 0
  if $vgdrain > 0
    set key = cdd_on_ff_per_um
  else
    set key = cdd_off_ff_per_um
  end
  alter vg dc = $vgdrain
  set row = ( )
  foreach vds $vdslist
    alter vd dc = $vds
    ac lin 1 $acfreq $acfreq
    let cdd = -imag(i(vd))/(2*pi*$acfreq)*1e15/w_um
    set row = ( $row $&cdd )
  end
  echo $key $row >> $out
end

* GATE CAPACITANCE GRID
* One row a VDS of the axis, as for the drain current. Cgd is taken from the
* gate current with the drain driven, as -dQg/dVd, so that it comes out positive.
alter vd acmag = 0
alter vg acmag = 1
foreach vds $vdslist
  alter vd dc = $vds
  set row = ( )
  foreach vgs $vgslist
    alter vg dc = $vgs
    ac lin 1 $acfreq $acfreq
    let cgg = -imag(i(vg))/(2*pi*$acfreq)*1e15/w_um
    set row = ( $row $&cgg )
  end
  echo cgg_grid_ff_per_um $vds $row >> $out
end

alter vg acmag = 0
alter vd acmag = 1
foreach vds $vdslist
  alter vd dc = $vds
  set row = ( )
  foreach vgs $vgslist
    alter vg dc = $vgs
    ac lin 1 $acfreq $acfreq
    let cgd = imag(i(vg))/(2*pi*$acfreq)*1e15/w_um
    set row = ( $row $&cgd )
  end
  echo cgd_grid_ff_per_um $vds $row >> $out
end

echo end >> $out
.endc
.end
