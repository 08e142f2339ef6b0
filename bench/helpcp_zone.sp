helpcp zone testbench: dead zone against the fired and slip thresholds
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/helpcp.spice
.param vdd=1.8
.options method=trap

* SUPPLIES AND BIAS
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

.control
set num_threads=1
save i(vhold) v(fired) v(slip)

* Pulse levels and the flag threshold follow the supply source, so the deck runs at every corner.
let supply = @vdd[dc]
let half = supply / 2

* RESULTS AND SEARCH STATE
* Every vector the loop keeps is created here, before the first transient, because one first made
* while a transient plot is current is lost with destroy all.
let zone_up = 0
let zone_max = 0
let zone_min = 0
let zone_dn = 0
let fired_up = 0
let fired_dn = 0
let slip_up = 0
let zone_low = 0
let zone_high = 0
let fired_low = 0
let fired_high = 0
let slip_low = 0
let slip_high = 0
let span = 0
let net = 0
let width = 0
let stop = 0

* THRESHOLDS BY BISECTION
* Zone and fired share one window, and every transient narrows each window that holds its net width.
* The first run therefore serves both searches. A window is done at 5 ps.
foreach dir 1 -1
  let zone_low = 100
  let zone_high = 740
  let fired_low = 100
  let fired_high = 740
  let slip_low = 720
  let slip_high = 2000
  if $dir < 0
    let slip_low = 0
    let slip_high = 0
  end

  while 1
    * widest window next
    let span = zone_high - zone_low
    let net = (zone_low + zone_high) / 2
    if fired_high - fired_low > span
      let span = fired_high - fired_low
      let net = (fired_low + fired_high) / 2
    end
    if slip_high - slip_low > span
      let span = slip_high - slip_low
      let net = (slip_low + slip_high) / 2
    end
    if span <= 5
      break
    end

    let width = 200e-12 + net * 1e-12
    if $dir > 0
      alter @vup[pulse] = [ 0 $&supply 1n 40p 40p $&width 8n ]
      alter @vdn[pulse] = [ 0 $&supply 1n 40p 40p 200p 8n ]
    else
      alter @vdn[pulse] = [ 0 $&supply 1n 40p 40p $&width 8n ]
      alter @vup[pulse] = [ 0 $&supply 1n 40p 40p 200p 8n ]
    end
    let stop = 1.5e-9 + width
    tran 5p $&stop

    let charge = 1e99
    let fired_peak = 1e99
    let slip_peak = 1e99
    meas tran charge integ i(vhold) from=0.5n to=$&stop
    meas tran fired_peak max v(fired) from=0.5n to=$&stop
    meas tran slip_peak max v(slip) from=0.5n to=$&stop
    if charge > 1e98 | fired_peak > 1e98 | slip_peak > 1e98
      echo "measure failed at net width $&net ps, no figures printed"
      quit 1
    end

    if net > zone_low & net < zone_high
      if abs(charge) > 10e-15
        let zone_high = net
      else
        let zone_low = net
      end
    end
    if net > fired_low & net < fired_high
      if fired_peak > half
        let fired_high = net
      else
        let fired_low = net
      end
    end
    if net > slip_low & net < slip_high
      if slip_peak > half
        let slip_high = net
      else
        let slip_low = net
      end
    end
    destroy all
  end

  * A search that never left an end of its window has its threshold outside it.
  if zone_low = 100 | zone_high = 740 | fired_low = 100 | fired_high = 740
    echo "threshold outside its search window, no figures printed"
    quit 1
  end
  if $dir > 0
    if slip_low = 720 | slip_high = 2000
      echo "slip threshold outside its search window, no figures printed"
      quit 1
    end
    let zone_up = (zone_low + zone_high) / 2
    let fired_up = (fired_low + fired_high) / 2
    let slip_up = (slip_low + slip_high) / 2
  else
    let zone_dn = (zone_low + zone_high) / 2
    let fired_dn = (fired_low + fired_high) / 2
  end
end

* REPORT
let margin = fired_up - zone_up
if fired_dn - zone_dn < margin
  let margin = fired_dn - zone_dn
end
let zone_max = zone_up
let zone_min = zone_dn
if zone_dn > zone_up
  let zone_max = zone_dn
  let zone_min = zone_up
end
echo "dead_zone_up_ps = $&zone_up"
echo "dead_zone_dn_ps = $&zone_dn"
echo "dead_zone_max_ps = $&zone_max"
echo "dead_zone_min_ps = $&zone_min"
echo "fired_up_ps = $&fired_up"
echo "fired_dn_ps = $&fired_dn"
echo "fired_margin_ps = $&margin"
echo "slip_ps = $&slip_up"
.endc
.end
