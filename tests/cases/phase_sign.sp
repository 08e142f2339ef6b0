Phase of an ideal refclk edge against an ideal tank, for the sign of the detector phase
.param vdd=1.8
.param tank_late=3
.param tank_swing=0.32
.param ref_high={vdd}

* The tank's falling zero crossing sits tank_late ps after the refclk 50% point at 9.02 ns.
vtank_p vcop 0 sin({vdd} {tank_swing} 4e9 0 0 {151.2 - 1.44*tank_late})
vtank_n vcon 0 sin({vdd} {tank_swing} 4e9 0 0 {331.2 - 1.44*tank_late})
vref refclk 0 pulse(0 {ref_high} 1n 40p 40p 3.96n 8n)
vdd vdd 0 {vdd}

.control
set num_threads=1
set failed = 0
let rail = @vdd[dc]
tran 5p 9.6n 0 5p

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

if $failed = 1
  echo "a measure failed, no figures printed"
  quit 1
end
echo "phase_ps = $&phase"
.endc
.end
