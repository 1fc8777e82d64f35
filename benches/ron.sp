Switch on-resistance and boost over the input range
* ------------------------------------------------------------------------------
* ron.sp    On-resistance and boost of bootstrap_switch
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, phase and input
* ------------------------------------------------------------------------------

.param period = 390.625n
.csparam vdd_level = {vdd}

VDD   vdd_src  0        {vdd}
RDD   vdd_src  vdd      1
VCK   ck_src   0        PULSE(0 {vdd} 20n 1n 1n {period/2 - 1n} {period})
RCK   ck_src   ck       1k
VIN   in_src   0        DC 0
RIN   in_src   in       10

* ------------------------------------------------------------------------------
* Switch with OUTA and OUTB joined
* ------------------------------------------------------------------------------

XSW   vdd 0 ck in out out bootstrap_switch

* Sampling capacitors of the first integrator, bottom plates at VCMI
XCA   out      plate    sky130_fd_pr__cap_mim_m3_1 W=12.4 L=12.4
XCB   out      plate    sky130_fd_pr__cap_mim_m3_1 W=8.4  L=8.4
RPL   plate    cmi      100
VCMI  cmi      0        0.6

* Test current of about 10 uA through a known resistor, from 0.5 V beyond IN
RTEST out      aux      50k
VAUX  aux      0        DC 0.5

* ------------------------------------------------------------------------------
* Seventeen input levels, measured late in the second sampling phase
* ------------------------------------------------------------------------------

.control
let level = 0
let ron_max = 0
let boost_min = 1e3
let failures = 0
let t_on = 20n + 390.625n
let t_meas = t_on + 185n

while level < 17
  let vin_level = vdd_level * level / 16
  if vin_level < vdd_level / 2
    let vaux_level = vin_level + 0.5
  else
    let vaux_level = vin_level - 0.5
  end
  alter vin dc = vin_level
  alter vaux dc = vaux_level
  tran 0.1n 600n 0 0.5n

  let v_out = -1e9
  let v_in = -1e9
  let v_aux = -1e9
  let boost = -1e9
  let boost_wave = v(xsw.gate) - v(in)
  meas tran v_out find v(out) at=$&t_meas
  meas tran v_in find v(in) at=$&t_meas
  meas tran v_aux find v(aux) at=$&t_meas
  meas tran boost min boost_wave from=$&t_on+20n to=$&t_meas

  let current = (v_aux - v_out) / 50k
  if (v_out > -1e8) & (v_in > -1e8) & (v_aux > -1e8) & (boost > -1e8) & (abs(current) > 5u)
    let ron = (v_out - v_in) / current
    echo "ron_ohm = $&ron"
    if ron > ron_max
      let ron_max = ron
    end
    if boost < boost_min
      let boost_min = boost
    end
  else
    let failures = failures + 1
    echo "level $&level not measured"
  end
  let level = level + 1
end

if failures = 0
  echo "ron_max_ohm = $&ron_max"
  echo "boost_min_v = $&boost_min"
end
.endc

.end
