MOS switch to VSS, one device and corner a run
* switch.inc is written into the run folder by characterise.tcl. It holds the
* .lib section, .temp, the csparams used below and the instance xm1 with drain
* d, gate g, source and body at 0.
.include switch.inc

vg g 0 dc 0 ac 0
vd d 0 dc 0 ac 1

.control
set out = switch.txt

* DRAIN AXIS
* The list is built before the first analysis because vectors made with let
* belong to the current plot and vanish from view once .op or .ac runs.
set vdslist = ( )
let step = 0
while step < vds_count
  let vdsnow = step*vds_step
  set vdslist = ( $vdslist $&vdsnow )
  let step = step + 1
end

echo l_um $&l_um > $out
echo wf_um $&wf_um >> $out
echo fingers $&fingers >> $out
echo vdd_v $&vdd >> $out
echo fcarrier_hz $&fcarrier >> $out
echo vds_off_v $vdslist >> $out

* DC ON RESISTANCE
alter vg dc = $&vdd
alter vd dc = 0.05
op
let ron_ohm_um = 0.05/(-i(vd))*w_um
echo ron_ohm_um $&ron_ohm_um >> $out

* ON IMPEDANCE AT THE CARRIER
alter vd dc = 0
ac lin 1 $&fcarrier $&fcarrier
let ydrain = -i(vd)
let ron_rf_ohm_um = real(1/ydrain)*w_um
let cdd_on_ff_per_um = imag(ydrain)/(2*pi*fcarrier)*1e15/w_um
echo ron_rf_ohm_um $&ron_rf_ohm_um >> $out
echo cdd_on_ff_per_um $&cdd_on_ff_per_um >> $out

* OFF ADMITTANCE OVER THE DRAIN AXIS
alter vg dc = 0
set coff = ( )
set goff = ( )
foreach vds $vdslist
  alter vd dc = $vds
  ac lin 1 $&fcarrier $&fcarrier
  let ydrain = -i(vd)
  let c = imag(ydrain)/(2*pi*fcarrier)*1e15/w_um
  let g = real(ydrain)*1e6/w_um
  set coff = ( $coff $&c )
  set goff = ( $goff $&g )
end
echo coff_ff_per_um $coff >> $out
echo goff_us_per_um $goff >> $out

echo end >> $out
.endc
.end
