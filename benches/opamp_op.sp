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

* outputs held at the peak swing of a 0.8 FS tone, 0.84 FS on y1 and 0.9 FS
* on y2, where the output clamps conduct most in normal operation
X3 fixture_ota1 vpk=0.84
X4 fixture_ota2 vpk=0.9

.nodeset v(x1.ib)={vdd-0.9} v(x2.ib)={vdd-0.9} v(x3.ib)={vdd-0.9} v(x4.ib)={vdd-0.9}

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

* Open-loop gain at the peak swing, read only where the outputs hold it
foreach opamp 3 4
  let gain = (v(x{$opamp}.outp) - v(x{$opamp}.outn))/(v(x{$opamp}.gatep) - v(x{$opamp}.gaten))
  let a0_swing_db = db(gain)
  let swing = op1.v(x{$opamp}.outp) - op1.v(x{$opamp}.outn)
  let outcm = (op1.v(x{$opamp}.outp) + op1.v(x{$opamp}.outn))/2 - op1.v(x{$opamp}.vcm)
  if $opamp = 3
    let wanted = 0.84
  else
    let wanted = 0.9
  end
  if abs(swing - wanted) < 0.01 & abs(outcm) < 0.01
    let side = $opamp - 2
    echo "ota$&side at $&wanted V"
    echo "a0_swing_db = $&a0_swing_db"
  end
end
.endc

.end
