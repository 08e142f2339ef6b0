helpcp testbench: dead-zone pump charge, flag thresholds, preset and leakage at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/helpcp.spice
.include ../spice/lpf.spice
.temp 27
.param vdd=1.8
.options method=trap

* SUPPLIES AND BIAS
* The 50 uA bias comes from its own supply so that i(vdd) is the pump alone.
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 50u

* PFD OUTPUTS
* Both pulses start together. The shorter one ends after a 200 ps reset overlap and the other ends later by the net width.
vup up_src 0 pulse(0 {vdd} 1n 40p 40p 200p 8n)
vdn dn_src 0 pulse(0 {vdd} 1n 40p 40p 200p 8n)
rup up_src up 100
rdn dn_src dn 100

* STATIC CONTROLS
vhelp help_src 0 {vdd}
rhelp help_src help_en 1k
vpreset preset_src 0 0
rpreset preset_src preset 1k

* PUMP INTO A HELD VTUNE
vhold vtune 0 0.9
xdut up dn help_en preset vtune fired slip ibias vdd 0 helpcp

* FLAG LOADS
xfired_n fired_load fired 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xfired_p fired_load fired vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslip_n slip_load slip 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xslip_p slip_load slip vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_fired fired 0 10f $ estimated wiring
cw_slip slip 0 10f $ estimated wiring

* PRESET INTO THE LOOP FILTER AND INTO 120 PF
vpreset_step preset_step_src 0 pwl(0 0 20n 0 20.04n {vdd})
rpreset_filter preset_step_src preset_filter 1k
rpreset_cap preset_step_src preset_cap 1k
rquiet_up quiet_up 0 1k
rquiet_dn quiet_dn 0 1k
rquiet_help quiet_help 0 1k
vbias_filter bias_filter_supply 0 {vdd}
ibias_filter bias_filter_supply ibias_filter 50u
vbias_cap bias_cap_supply 0 {vdd}
ibias_cap bias_cap_supply ibias_cap 50u
vdd_filter vdd_filter 0 {vdd}
xpreset_filter quiet_up quiet_dn quiet_help preset_filter vtune_filter fired_filter slip_filter ibias_filter vdd_filter 0 helpcp
xfilter vtune_filter 0 lpf
vdd_cap vdd_cap 0 {vdd}
xpreset_cap quiet_up quiet_dn quiet_help preset_cap vtune_cap fired_cap slip_cap ibias_cap vdd_cap 0 helpcp
cload vtune_cap 0 120p
.ic v(vtune_filter)=0 v(xfilter.nz)=0 v(vtune_cap)=0

.control
set num_threads=1

* Pulse levels and the flag threshold follow the supply source.
let supply = @vdd[dc]
let half = supply / 2

* CHARGE PER EVENT
foreach dir 1 -1
  foreach net 0 200 300 400 500 1000 1500
    let width = 200e-12 + $net * 1e-12
    if $dir > 0
      alter @vup[pulse] = [ 0 $&supply 1n 40p 40p $&width 8n ]
      alter @vdn[pulse] = [ 0 $&supply 1n 40p 40p 200p 8n ]
    else
      alter @vdn[pulse] = [ 0 $&supply 1n 40p 40p $&width 8n ]
      alter @vup[pulse] = [ 0 $&supply 1n 40p 40p 200p 8n ]
    end
    tran 5p 3.6n
    let q = 1e99
    meas tran q integ i(vhold) from=0.5n to=3.6n
    if q < 1e98
      let charge = q * 1e15
      if $dir > 0
        echo "charge_up_$net = $&charge fC"
      else
        echo "charge_dn_$net = $&charge fC"
      end
    end
    destroy all
  end
end

* PUMP CURRENT OVER THE VTUNE RANGE
* Taken from the charge difference between 1000 and 1500 ps net pulses, so the turn-on charge drops out.
foreach level 0.5 0.9 1.3
  alter vhold dc=$level
  foreach dir 1 -1
    set valid = 1
    foreach net 1000 1500
      let width = 200e-12 + $net * 1e-12
      if $dir > 0
        alter @vup[pulse] = [ 0 $&supply 1n 40p 40p $&width 8n ]
        alter @vdn[pulse] = [ 0 $&supply 1n 40p 40p 200p 8n ]
      else
        alter @vdn[pulse] = [ 0 $&supply 1n 40p 40p $&width 8n ]
        alter @vup[pulse] = [ 0 $&supply 1n 40p 40p 200p 8n ]
      end
      tran 5p 3.6n
      let q = 1e99
      meas tran q integ i(vhold) from=0.5n to=3.6n
      if q > 1e98
        set valid = 0
      end
      set q_$net = "$&q"
      destroy all
    end
    if $valid > 0
      let current = abs($q_1500 - $q_1000) / 500e-12 * 1e6
      if $dir > 0
        echo "pump_up_at_$level = $&current uA"
      else
        echo "pump_dn_at_$level = $&current uA"
      end
    end
  end
end
alter vhold dc=0.9

* THRESHOLDS BY BISECTION
* Each search halves a window of net widths nine times. A pump event counts once it moves 10 fC, and a flag once it crosses half supply.
foreach kind 1 2 3 4 5 6 7 8
  let lo = 0
  let hi = 1000
  if $kind > 4
    let lo = 600
    let hi = 2200
  end
  if $kind = 7
    let lo = 0
    let hi = 1000
  end
  if $kind > 6
    alter vhelp dc=0
  end
  set valid = 1
  let step = 0
  while step < 9
    let mid = (lo + hi) / 2
    let width = 200e-12 + mid * 1e-12
    let odd = $kind - 2 * floor($kind / 2)
    if odd > 0
      alter @vup[pulse] = [ 0 $&supply 1n 40p 40p $&width 8n ]
      alter @vdn[pulse] = [ 0 $&supply 1n 40p 40p 200p 8n ]
    else
      alter @vdn[pulse] = [ 0 $&supply 1n 40p 40p $&width 8n ]
      alter @vup[pulse] = [ 0 $&supply 1n 40p 40p 200p 8n ]
    end
    let stop = 1.5e-9 + width
    tran 5p $&stop
    let q = 1e99
    let fired_peak = 1e99
    let slip_peak = 1e99
    meas tran q integ i(vhold) from=0.5n to=$&stop
    meas tran fired_peak max v(fired) from=0.5n to=$&stop
    meas tran slip_peak max v(slip) from=0.5n to=$&stop
    if q > 1e98 | fired_peak > 1e98 | slip_peak > 1e98
      set valid = 0
    end
    let hit = 0
    if $kind < 3
      if abs(q) > 10e-15
        let hit = 1
      end
    end
    if $kind = 3 | $kind = 4 | $kind = 7
      if fired_peak > half
        let hit = 1
      end
    end
    if $kind = 5 | $kind = 6 | $kind = 8
      if slip_peak > half
        let hit = 1
      end
    end
    if hit > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let step = step + 1
  end
  let threshold = (lo + hi) / 2
  if $valid > 0
    if $kind = 1
      echo "dead_zone_up = $&threshold ps"
      let zone_up = threshold
    end
    if $kind = 2
      echo "dead_zone_dn = $&threshold ps"
      let zone_dn = threshold
    end
    if $kind = 3
      echo "fired_threshold_up = $&threshold ps"
      let margin = threshold - zone_up
      echo "fired_margin_up = $&margin ps"
    end
    if $kind = 4
      echo "fired_threshold_dn = $&threshold ps"
      let margin = threshold - zone_dn
      echo "fired_margin_dn = $&margin ps"
    end
    if $kind = 5
      echo "slip_threshold_up = $&threshold ps"
    end
    if $kind = 6
      echo "slip_threshold_dn = $&threshold ps"
    end
    if $kind = 7
      echo "fired_threshold_up_pump_off = $&threshold ps"
    end
    if $kind = 8
      echo "slip_threshold_dn_pump_off = $&threshold ps"
    end
  end
  alter vhelp dc=$&supply
end

* SUPPLY CURRENT WITH ZERO NET PULSES
alter @vup[pulse] = [ 0 $&supply 1n 40p 40p 200p 8n ]
alter @vdn[pulse] = [ 0 $&supply 1n 40p 40p 200p 8n ]
tran 5p 17n
let drawn = 1e99
meas tran drawn avg i(vdd) from=9n to=17n
if drawn < 1e98
  let supply_ua = -drawn * 1e6
  let power_uw = supply_ua * supply
  echo "supply_current = $&supply_ua uA"
  echo "power = $&power_uw uW"
end
destroy all

* LEAKAGE WITH HELP_EN LOW
alter vhelp dc=0
alter @vup[pulse] = [ 0 0 1n 40p 40p 200p 8n ]
alter @vdn[pulse] = [ 0 0 1n 40p 40p 200p 8n ]
let worst = 0
foreach level 0.5 0.9 1.3
  alter vhold dc=$level
  op
  let leak = abs(i(vhold)) * 1e12
  echo "leakage_at_$level = $&leak pA"
  if leak > worst
    let worst = leak
  end
  destroy all
end
echo "leakage_worst = $&worst pA"
alter vhold dc=0.9

* PRESET SETTLING FROM 0 V
tran 1n 2.52u
let final = 1e99
let filter_settle = 1e99
let c1_settle = 1e99
let cap_settle = 1e99
let preset_supply = 1e99
meas tran final find v(vtune_filter) at=2.5u
meas tran filter_settle when v(vtune_filter)=final-0.01 rise=1
meas tran c1_settle when v(xfilter.nz)=final-0.01 rise=1
meas tran cap_settle when v(vtune_cap)=final-0.01 rise=1
meas tran preset_supply avg i(vdd_filter) from=2.4u to=2.5u
if final < 1e98
  echo "preset_level = $&final V"
end
if cap_settle < 1e98
  let settle = (cap_settle - 20.04e-9) * 1e9
  echo "preset_settle_120p = $&settle ns"
end
if filter_settle < 1e98
  let settle = (filter_settle - 20.04e-9) * 1e9
  echo "preset_settle_filter_vtune = $&settle ns"
end
if c1_settle < 1e98
  let settle = (c1_settle - 20.04e-9) * 1e9
  echo "preset_settle_filter_c1 = $&settle ns"
end
if preset_supply < 1e98
  let preset_ua = -preset_supply * 1e6
  echo "preset_supply_current = $&preset_ua uA"
end
.endc
.end
