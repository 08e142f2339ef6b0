Sub-sampling detector and pump: hold-node slope, tank-to-hold transfer and lag, nominal zero
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sspd.spice
.param vdd=1.8
.options method=trap

* SUPPLY AND FILTER NODE
vdd vdd 0 {vdd}
vtune vtune 0 0.9

* TANK
* Lowest swing in lock, 0.32 V peak. The falling zero crossing of v(vcop)-v(vcon) sits on the
* 50% point of the ideal refclk source at 1.02 ns for a phase of 151.2 degrees. The phase
* figures are measured at the pins in each run, so this only places the two samples.
vtank_p tank_p 0 sin({vdd} 0.32 4e9 0 0 151.2) ac 0.5
vtank_n tank_n 0 sin({vdd} 0.32 4e9 0 0 331.2) ac 0.5 180
rtank_p tank_p vcop 50
rtank_n tank_n vcon 50

* CLOCKS
* At DC refclk is low, so the AC analysis sees the main sampler tracking.
vref ref 0 pulse(0 {vdd} 1n 40p 40p 3.96n 8n)
vrefb refb 0 pulse({vdd} 0 1n 40p 40p 3.96n 8n)
rref ref refclk 100
rrefb refb refclkb 100
vclk2g clk 0 pulse(0 {vdd} 0.25n 40p 40p 0.21n 0.5n)
rclk2g clk clk2g 100

* CONTROLS
ven en 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}
ren en ss_en 1k
rt0 trim0 t0 1k
rt1 trim1 t1 1k
rt2 trim2 t2 1k
rt3 trim3 t3 1k

xsspd vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd 0 sspd

* The dummy hold nodes float in the operating point, so they start near their running level.
* vcm and the main hold nodes take theirs from the operating point.
.ic v(xsspd.holdp_dummy)=0.4 v(xsspd.holdn_dummy)=0.4

.control
set num_threads=1
set failed = 0
let rail = @vdd[dc]

* TRANSFER AND LAG
* The transfer is held against its typical value at 27 C, which this deck keeps as the design
* value, so the ratio can be judged at every corner and temperature.
let transfer_typical = 0.5314
ac lin 1 4e9 4e9
let ratio_complex = (v(xsspd.holdp)-v(xsspd.holdn))/(v(vcop)-v(vcon))
let transfer = mag(ratio_complex)
let lag_ps = -ph(ratio_complex)/(2*pi*4e9)*1e12
let transfer_ratio = transfer/transfer_typical
set transfer = $&transfer
set lag = $&lag_ps
set transfer_ratio = $&transfer_ratio
destroy all

* SAMPLES AT -5 AND +5 PS
* Each run reads the held difference 0.5 ns after the second refclk edge, after a whole track
* phase, and the phase of that edge as the refclk pin's 50% rise less the tank's falling zero
* crossing nearest to it.
set sides = ( m p )
let index = 0
foreach offset -5 5
  let phase_p = 151.2 - 1.44*$offset
  let phase_n = phase_p + 180
  alter @vtank_p[sin] = [ $&rail 0.32 4e9 0 0 $&phase_p ]
  alter @vtank_n[sin] = [ $&rail 0.32 4e9 0 0 $&phase_n ]
  tran 5p 9.6n 0 5p
  let held_p = 1e30
  let held_n = 1e30
  meas tran held_p find v(xsspd.holdp) at=9.52n
  meas tran held_n find v(xsspd.holdn) at=9.52n
  if held_p > 1e29 or held_n > 1e29
    set failed = 1
  end

* PHASE AT THE REFCLK PIN
  let half_rail = rail/2
  let tank = v(vcop) - v(vcon)
  let ref_edge = 1e30
  let tank_fall = 1e30
  meas tran ref_edge when v(refclk)=$&half_rail rise=1 from=8.5n to=9.5n
  if ref_edge > 1e29
* A stand-in edge keeps the tank window valid, and the run still fails at the end.
    set failed = 1
    let ref_edge = 9n
  end
  let tank_from = ref_edge - 125p
  let tank_to = ref_edge + 125p
  meas tran tank_fall when tank=0 fall=1 from=$&tank_from to=$&tank_to
  if tank_fall > 1e29
    set failed = 1
  end
  let phase = (ref_edge - tank_fall)*1e12
* END PHASE

  let held = (held_p - held_n)*1000
  let item = index + 1
  set side = $sides[$&item]
  set held_$side = $&held
  set pin_phase_$side = $&phase
  destroy all
  let index = index + 1
end

if $failed = 1
  echo "a measure failed, no figures printed"
  quit 1
end

* RESULTS
* The tank is later at the +5 ps sample, so its phase is the smaller. The zero is read on the
* line through the two samples against their measured phases. The gated slope stays per ps
* of the tank sources' shift, because the sampler's kick moves the loaded crossing by less.
let phase_span = $pin_phase_m - $pin_phase_p
if phase_span < 5 or phase_span > 15
  echo "phase span of the two samples is $&phase_span ps, 10 ps expected"
  quit 1
end
let slope_mv = ($held_p - $held_m)/10
let slope_pin_mv = ($held_p - $held_m)/phase_span
let zero_ps = $pin_phase_m + $held_m/slope_pin_mv
echo "hold_transfer = $transfer"
echo "hold_lag_ps = $lag"
echo "transfer_ratio = $transfer_ratio"
echo "held_mv_offset_m5ps = $held_m"
echo "held_mv_offset_p5ps = $held_p"
echo "phase_offset_m5ps = $pin_phase_m"
echo "phase_offset_p5ps = $pin_phase_p"
echo "hold_slope_mv_per_ps = $&slope_mv"
echo "hold_slope_pin_mv_per_ps = $&slope_pin_mv"
echo "nominal_zero_ps = $&zero_ps"
.endc
.end
