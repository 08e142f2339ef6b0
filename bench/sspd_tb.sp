Sub-sampling detector and pump: pulse width, detector gain, net charge over vtune, trim, settling and supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sspd.spice
.param vdd=1.8
.param ends=0
.options method=trap

* SUPPLY AND FILTER NODE
vdd vdd 0 {vdd}
vtune vtune 0 0.9

* TANK
* The falling zero crossing of v(vcop)-v(vcon) sits on the 50% point of the refclk edge at 1.02 ns
* for a phase of 151.2 degrees. Each ps of tank delay takes 1.44 degrees off.
vtank_p tank_p 0 sin({vdd} 0.36 4e9 0 0 151.2)
vtank_n tank_n 0 sin({vdd} 0.36 4e9 0 0 331.2)
rtank_p tank_p vcop 50
rtank_n tank_n vcon 50

* CLOCKS
vref ref 0 pulse(0 {vdd} 1n 40p 40p 3.96n 8n)
vrefb refb 0 pulse({vdd} 0 1n 40p 40p 3.96n 8n)
rref ref refclk 100
rrefb refb refclkb 100
* clk2g rises 250 ps after each refclk edge.
vclk2g clk 0 pulse(0 {vdd} 0.25n 40p 40p 0.21n 0.5n)
rclk2g clk clk2g 100

* CONTROLS
* ends=1 runs only what the gain, code and settling rows read at the temperature ends.
vends ends 0 {ends}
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

* R1 REPLICA
* The loop filter's R1 geometry, read at the corner and temperature for the gain times R1 figure.
xr1_replica r1_top 0 0 sky130_fd_pr__res_high_po w=1.41 l=6.5
vr1_replica r1_top 0 1

* STATIC CUT
* The operating point at the end pins the hold nodes to their held levels and the pump pulse
* high, so the pump's static (DC) current gives the charge that a settled pulse would carry. The
* 1 TOhm legs carry under 1 pA in the transients, which moves a hold node by well under 1 uV.
rforce_holdp xsspd.holdp force_holdp 1e12
rforce_holdn xsspd.holdn force_holdn 1e12
rforce_pulse xsspd.pulse force_pulse 1e12
rforce_pulse_b xsspd.pulse_b force_pulse_b 1e12
vforce_holdp force_holdp 0 0.4
vforce_holdn force_holdn 0 0.4
vforce_pulse force_pulse 0 {vdd}
vforce_pulse_b force_pulse_b 0 0

* The dummy hold nodes float in the operating point, so they start near their running level.
* vcm and the main hold nodes take theirs from the operating point.
.ic v(xsspd.holdp_dummy)=0.4 v(xsspd.holdn_dummy)=0.4

.control
set num_threads=1
save i(vtune) i(vdd) i(vr1_replica) v(xsspd.pulse) v(xsspd.holdp) v(xsspd.holdn)
set failed = 0

* Control levels follow the corner's supply.
let rail = @vdd[dc]
let half = rail/2
let ends_only = @vends[dc]

* RUN LIST
* name, offset in ps, trim code, ss_en, tank amplitude, vtune
* The zin runs hold the tank at rest, so both hold nodes sit at vcm and only the pump's own
* net charge is left.
* The pulse width and supply current are read in the m10 run, which both lists hold.
if ends_only > 0.5
  set names   = ( m10 p10 c0m c0p c7m c7p c15m c15p )
  set offsets = ( -10 10 -10 10 -10 10 -10 10 )
  set codes   = ( 8 8 0 0 7 7 15 15 )
  set enables = ( 1 1 1 1 1 1 1 1 )
  set amps    = ( 0.36 0.36 0.36 0.36 0.36 0.36 0.36 0.36 )
  set vtunes  = ( 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 )
  set widths  = ( 1 0 0 0 0 0 0 0 )
else
  set names   = ( m20 m10 z00 p10 p20 c0m c0p c7m c7p c15m c15p off zin05 zin07 zin09 zin11 zin13 )
  set offsets = ( -20 -10 0 10 20 -10 10 -10 10 -10 10 20 0 0 0 0 0 )
  set codes   = ( 8 8 8 8 8 0 0 7 7 15 15 8 8 8 8 8 8 )
  set enables = ( 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 )
  set amps    = ( 0.36 0.36 0.36 0.36 0.36 0.36 0.36 0.36 0.36 0.36 0.36 0.36 0 0 0 0 0 )
  set vtunes  = ( 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.5 0.7 0.9 1.1 1.3 )
  set widths  = ( 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
end

let index = 0
foreach name $names
  let item = index + 1
  let offset = $offsets[$&item]
  let code = $codes[$&item]
  let enable = $enables[$&item]
  let amp = $amps[$&item]
  let level = $vtunes[$&item]
  let read_width = $widths[$&item]
  alter vtune dc = $&level
  let phase_p = 151.2 - 1.44*offset
  let phase_n = phase_p + 180
  alter @vtank_p[sin] = [ $&rail $&amp 4e9 0 0 $&phase_p ]
  alter @vtank_n[sin] = [ $&rail $&amp 4e9 0 0 $&phase_n ]
  let bit0 = rail*(code % 2 >= 1)
  let bit1 = rail*(floor(code/2) % 2 >= 1)
  let bit2 = rail*(floor(code/4) % 2 >= 1)
  let bit3 = rail*(floor(code/8) % 2 >= 1)
  alter vt0 dc = $&bit0
  alter vt1 dc = $&bit1
  alter vt2 dc = $&bit2
  alter vt3 dc = $&bit3
  let enable_v = rail*enable
  alter ven dc = $&enable_v
  * The fourth reference cycle is measured, from 1 ns before its edge.
  tran 5p 32.1n 0 5p
  let charge = 1e30
  meas tran charge integ i(vtune) from=24.02n to=32.02n
  if charge > 1e29
    set failed = 1
  end
  let charge_fc = charge*1e15
  set q_$name = $&charge_fc

  * Held levels over the measured pulse, which starts 1.25 ns after the sample.
  let held_p = 1e30
  let held_n = 1e30
  meas tran held_p avg v(xsspd.holdp) from=26.3n to=27.2n
  meas tran held_n avg v(xsspd.holdn) from=26.3n to=27.2n
  if held_p > 1e29 or held_n > 1e29
    set failed = 1
  end
  set hp_$name = $&held_p
  set hn_$name = $&held_n
  if read_width > 0.5
    let width = 1e30
    meas tran width trig v(xsspd.pulse) val=$&half rise=3 targ v(xsspd.pulse) val=$&half fall=3
    let supply = 1e30
    meas tran supply avg i(vdd) from=24.02n to=32.02n
    let previous = 1e30
    meas tran previous integ i(vtune) from=16.02n to=24.02n
    if width > 1e29 or supply > 1e29 or previous > 1e29
      set failed = 1
    end
    let width_ps = width*1e12
    let supply_ua = -supply*1e6
    let settle_fc = (charge - previous)*1e15
    set pulse_width = $&width_ps
    set supply_current = $&supply_ua
    set settle = $&settle_fc
  end
  destroy all
  let index = index + 1
end

if $failed = 1
  echo "a measure failed, no figures printed"
  quit 1
end

* STATIC CHARGE AND R1
* Code 8 with the holds at the levels of the +10 and -10 ps runs.
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $&rail
alter ven dc = $&rail
alter vtune dc = 0.9
alter rforce_holdp = 1e-3
alter rforce_holdn = 1e-3
alter rforce_pulse = 1e-3
alter rforce_pulse_b = 1e-3
alter vforce_holdp dc = $hp_p10
alter vforce_holdn dc = $hn_p10
op
let static_p = i(vtune)
let r1 = -1/i(vr1_replica)
set static_p = $&static_p
set r1 = $&r1
destroy all
alter vforce_holdp dc = $hp_m10
alter vforce_holdn dc = $hn_m10
op
let static_m = i(vtune)
set static_m = $&static_m
destroy all

* RESULTS
let gain0 = ($q_c0p - $q_c0m)/20
let gain7 = ($q_c7p - $q_c7m)/20
let gain8 = ($q_p10 - $q_m10)/20
let gain15 = ($q_c15p - $q_c15m)/20
let ratio0 = gain0/gain8
let ratio7 = gain7/gain8
let ratio15 = gain15/gain8
let power = $supply_current*rail*1e-3
let static_fc = ($static_p - $static_m)*$pulse_width*1e3
let settled = 100*($q_p10 - $q_m10)/static_fc
let held_slope = 1000*(($hp_p10 - $hn_p10) - ($hp_m10 - $hn_m10))/20
let law0 = 1.08^(-8)
let law7 = 1.08^(-1)
let law15 = 1.08^7
let error0 = 100*(ratio0/law0 - 1)
let error7 = 100*(ratio7/law7 - 1)
let error15 = 100*(ratio15/law15 - 1)
let errors = vector(3)
let errors[0] = error0
let errors[1] = error7
let errors[2] = error15
let error_worst = vecmax(abs(errors))
set held_slope = $&held_slope
set error_worst = $&error_worst

* Pump gain alone, fC/ps per mV/ps of held difference, times R1. Its typical value at 27 C is
* held here, so the ratio can be judged at every corner and temperature.
let gain_r1 = gain8/held_slope*$r1
let gain_r1_typical = 200.8
let gain_r1_ratio = gain_r1/gain_r1_typical

* Slope over +-20 ps, lock offset and net charge come from the full list only.
if ends_only < 0.5
  let q = vector(5)
  let q[0] = $q_m20
  let q[1] = $q_m10
  let q[2] = $q_z00
  let q[3] = $q_p10
  let q[4] = $q_p20
  let offsets_ps = vector(5)*10 - 20
  let slope = mean(offsets_ps*q)/mean(offsets_ps*offsets_ps)
  let lock_offset = -$q_z00/slope
  let net = vector(5)
  let net[0] = $q_zin05
  let net[1] = $q_zin07
  let net[2] = $q_zin09
  let net[3] = $q_zin11
  let net[4] = $q_zin13
  let net_worst = vecmax(abs(net))
  echo "charge_fc_offset_m20ps = $q_m20"
  echo "charge_fc_offset_0ps = $q_z00"
  echo "charge_fc_offset_p20ps = $q_p20"
  echo "detector_gain_fc_per_ps = $&slope"
  echo "lock_offset_ps = $&lock_offset"
  echo "net_charge_fc_vtune_0p5 = $q_zin05"
  echo "net_charge_fc_vtune_0p7 = $q_zin07"
  echo "net_charge_fc_vtune_0p9 = $q_zin09"
  echo "net_charge_fc_vtune_1p1 = $q_zin11"
  echo "net_charge_fc_vtune_1p3 = $q_zin13"
  echo "net_charge_fc = $&net_worst"
  echo "charge_fc_ss_en_low_offset_p20ps = $q_off"
end
echo "pulse_width_ps = $pulse_width"
echo "charge_fc_offset_m10ps = $q_m10"
echo "charge_fc_offset_p10ps = $q_p10"
echo "gain_fc_per_ps_code0 = $&gain0"
echo "gain_fc_per_ps_code7 = $&gain7"
echo "gain_fc_per_ps_code8 = $&gain8"
echo "gain_fc_per_ps_code15 = $&gain15"
echo "gain_ratio_code0_to_8 = $&ratio0"
echo "gain_ratio_code7_to_8 = $&ratio7"
echo "gain_ratio_code15_to_8 = $&ratio15"
echo "code_ratio_error_pct_code0 = $&error0"
echo "code_ratio_error_pct_code7 = $&error7"
echo "code_ratio_error_pct_code15 = $&error15"
echo "code_ratio_error_pct = $error_worst"
echo "held_slope_mv_per_ps = $held_slope"
echo "r1_ohm = $r1"
echo "gain_r1_fc_per_mv_ohm = $&gain_r1"
echo "gain_r1_ratio = $&gain_r1_ratio"
echo "settling_fc_cycle3_to_4 = $settle"
echo "static_charge_fc_code8_pm10ps = $&static_fc"
echo "settling_pct = $&settled"
echo "supply_current_ua = $supply_current"
echo "supply_power_mw = $&power"
.endc
.end
