Iwami-Sigma op-amp operating point
* ------------------------------------------------------------------------------
* opamp_op.sp    Operating point, DC gain and supply of ota1 and ota2
* ------------------------------------------------------------------------------

.include benches/opamp_fixture.inc

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------

X1 fixture_ota1
X2 fixture_ota2

.nodeset v(x1.ib)={vdd-0.9} v(x2.ib)={vdd-0.9}

* The refresh capacitors' switch nodes made the matrix singular at ff,
* 1.95 V and -40 C, so every node gets 1 Tohm to ground
.options rshunt=1e12

.control
op

* Devices that must stay saturated, with their models
set pdevices = ( xmb xmt xm7p xm7n )
set bleed1 = ( xmlp xmln )
set bleed2 = ( xmlp2 xmlp4 xmln2 xmln4 )
set ldevices = ( xm1p xm1n )
set ndevices = ( xmdp xmdn xmxp xmxn xm6p xm6n )

foreach opamp 1 2
  let supply_ua = -1e6*i(v.x{$opamp}.vsup)
  let outcm = (v(x{$opamp}.outp) + v(x{$opamp}.outn))/2 - v(x{$opamp}.vcm)
  let incm = (v(x{$opamp}.gatep) + v(x{$opamp}.gaten))/2 - 0.6
  let margin = 10
  if $opamp = 1
    set bleed = ( $bleed1 )
  else
    set bleed = ( $bleed2 )
  end
  foreach device $pdevices $bleed
    let vds = @m.x{$opamp}.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.x{$opamp}.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
    let spare = (vds - vdsat)*vdsat/abs(vdsat)
    if spare < margin
      let margin = spare
    end
  end
  foreach device $ldevices
    let vds = @m.x{$opamp}.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
    let vdsat = @m.x{$opamp}.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let spare = (vds - vdsat)*vdsat/abs(vdsat)
    if spare < margin
      let margin = spare
    end
  end
  foreach device $ndevices
    let vds = @m.x{$opamp}.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.x{$opamp}.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    let spare = (vds - vdsat)*vdsat/abs(vdsat)
    if spare < margin
      let margin = spare
    end
  end
  let offset_mv = 1000*abs(v(x{$opamp}.gatep) - v(x{$opamp}.gaten))
  let valid{$opamp} = 0
  if abs(outcm) < 0.01 & abs(incm) < 0.01
    let valid{$opamp} = 1
    echo "ota$opamp"
    echo "vds_margin_min_v = $&margin"
    echo "supply_ua = $&supply_ua"
    echo "offset_mv = $&offset_mv"
  end
end

* Open-loop gain
ac lin 1 10 10
foreach opamp 1 2
  let gain = (v(x{$opamp}.outp) - v(x{$opamp}.outn))/(v(x{$opamp}.gatep) - v(x{$opamp}.gaten))
  let a0_db = db(gain)
  let valid = op1.valid{$opamp}
  if valid > 0
    echo "ota$opamp"
    echo "a0_db = $&a0_db"
  end
end
.endc

.end
