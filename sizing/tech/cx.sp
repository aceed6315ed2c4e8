Thin-oxide NMOS inversion capacitor from gate to X, one corner a run
* cx.inc is written into the run folder by characterise.tcl. It holds the .lib
* section, .temp, the csparams used below, the capacitor xc (gate g, drain and
* source on x, body b) and the long device xr (drain rd, gate rg, source rs,
* body at 0) that gives the channel sheet resistance.
.include cx.inc

vg g 0 dc 0 ac 1
vx x 0 dc 0 ac 0
vb b 0 dc 0 ac 0
vrg rg 0 dc 0
vrs rs 0 dc 0
vrd rd 0 dc 0

.control
set out = cx.txt

* GATE-TO-X AXIS
* The list is built before the first analysis because vectors made with let
* belong to the current plot and vanish from view once .op or .ac runs.
set vgxlist = ( )
let step = 0
while step < vgx_count
  let vgxnow = vgx_start + step*vgx_step
  set vgxlist = ( $vgxlist $&vgxnow )
  let step = step + 1
end

echo l_um $&l_um > $out
echo wf_um $&wf_um >> $out
echo fingers $&fingers >> $out
echo rsq_w_um $&rsq_w_um >> $out
echo rsq_l_um $&rsq_l_um >> $out
echo rsq_vds_v $&rsq_vds >> $out
echo vdd_v $&vdd >> $out
echo fcarrier_hz $&fcarrier >> $out
echo vx_on_v $&vx_on >> $out
echo vx_off_v $&vx_off >> $out
echo vgx_v $vgxlist >> $out

* BOTH STATES OVER THE AXIS
foreach state on off
  let vxnow = vx_{$state}
  set vx = $&vxnow
  set clist = ( )
  set glist = ( )
  set cgblist = ( )
  set cxblist = ( )
  set rsqlist = ( )
  foreach vgx $vgxlist
    let vgnow = $vx + $vgx
    let vrdnow = $vx + rsq_vds
    alter vx dc = $vx
    alter vrs dc = $vx
    alter vg dc = $&vgnow
    alter vrg dc = $&vgnow
    alter vrd dc = $&vrdnow

    * channel sheet resistance at DC
    op
    let rsq = rsq_vds/(-i(vrd))*rsq_w_um/rsq_l_um
    set rsqlist = ( $rsqlist $&rsq )

    * gate driven, currents into x and the body
    alter vg acmag = 1
    alter vx acmag = 0
    ac lin 1 $&fcarrier $&fcarrier
    let ygx = i(vx)
    let c = imag(ygx)/(2*pi*fcarrier)*1e15/w_um
    let g = real(ygx)*1e6/w_um
    let cgb = imag(i(vb))/(2*pi*fcarrier)*1e15/w_um
    set clist = ( $clist $&c )
    set glist = ( $glist $&g )
    set cgblist = ( $cgblist $&cgb )

    * x driven, current into the body
    alter vg acmag = 0
    alter vx acmag = 1
    ac lin 1 $&fcarrier $&fcarrier
    let cxb = imag(i(vb))/(2*pi*fcarrier)*1e15/w_um
    set cxblist = ( $cxblist $&cxb )
  end
  echo {$state}.c_ff_per_um $clist >> $out
  echo {$state}.g_us_per_um $glist >> $out
  echo {$state}.cgb_ff_per_um $cgblist >> $out
  echo {$state}.cxb_ff_per_um $cxblist >> $out
  echo {$state}.rsq_ohm $rsqlist >> $out
end

echo end >> $out
.endc
.end
