ampdet testbench: trip amplitude against the selected threshold at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ampdet.spice
.temp 27
.param vdd=1.8
.options method=trap

* SUPPLY
vdd vdd 0 {vdd}

* TANK
vtank_p tank_p 0 dc {vdd} ac 1 sin({vdd} 0.37 4g 0 0 0)
vtank_n tank_n 0 dc {vdd} sin({vdd} 0.37 4g 0 0 180)
rtank_p tank_p vcop 50
rtank_n tank_n vcon 50

* LOGIC CLOCK
vclk clk_src 0 pulse(0 {vdd} 8n 40p 40p 7.96n 16n)
rclk clk_src clk 100

* SELECT
vs0 s0_src 0 0
vs1 s1_src 0 0
vs2 s2_src 0 0
vs3 s3_src 0 0
rs0 s0_src s0 1k
rs1 s1_src s1 1k
rs2 s2_src s2 1k
rs3 s3_src s3 1k

xdut vcop vcon clk s0 s1 s2 s3 amp_hi vdd 0 ampdet

* LOGIC INPUT LOAD
xload_n amp_load amp_hi 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xload_p amp_load amp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_amp_hi amp_hi 0 10f $ estimated wiring

.control
set num_threads=1

* TANK LOAD AT 4 GHZ
ac lin 1 4g 4g
let load = abs(imag(i(vtank_p) / v(vcop))) / (2 * pi * 4e9) * 1e15
echo "tank_load = $&load fF"
destroy all

* TRIP AMPLITUDE BY BISECTION
* The second decision (clk edge at 24 ns) is read, so the hold capacitor has settled from the operating point.
let worst = 0
set valid_all = 1
foreach code 0 7 15
  let bits = $code
  let b3 = floor(bits / 8)
  let b2 = floor((bits - 8 * b3) / 4)
  let b1 = floor((bits - 8 * b3 - 4 * b2) / 2)
  let b0 = bits - 8 * b3 - 4 * b2 - 2 * b1
  let level = 1.8 * b0
  alter vs0 dc=$&level
  let level = 1.8 * b1
  alter vs1 dc=$&level
  let level = 1.8 * b2
  alter vs2 dc=$&level
  let level = 1.8 * b3
  alter vs3 dc=$&level
  let lo = 0.2
  let hi = 0.55
  set valid = 1
  let step = 0
  while step < 10
    let mid = (lo + hi) / 2
    alter @vtank_p[sin] = [ 1.8 $&mid 4g 0 0 0 ]
    alter @vtank_n[sin] = [ 1.8 $&mid 4g 0 0 180 ]
    tran 5p 30n
    let decision = 1e99
    meas tran decision find v(amp_hi) at=30n
    if decision > 1e98
      set valid = 0
    end
    if decision > 0.9
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let step = step + 1
  end
  let trip = (lo + hi) / 2
  let ideal = 0.28 + 0.012 * $code
  let error = (trip - ideal) / ideal * 100
  if $valid > 0
    echo "trip_code_$code = $&trip V"
    echo "error_code_$code = $&error %"
    if abs(error) > worst
      let worst = abs(error)
    end
  else
    set valid_all = 0
  end
end
if $valid_all > 0
  echo "error_worst = $&worst %"
end

* SUPPLY CURRENT AT MID SWING
alter vs0 dc=1.8
alter vs1 dc=1.8
alter vs2 dc=1.8
alter vs3 dc=0
alter @vtank_p[sin] = [ 1.8 0.37 4g 0 0 0 ]
alter @vtank_n[sin] = [ 1.8 0.37 4g 0 0 180 ]
tran 5p 40n
let supply = 1e99
meas tran supply avg i(vdd) from=24n to=40n
if supply < 1e98
  let supply_ua = -supply * 1e6
  let power_uw = supply_ua * 1.8
  echo "supply_current = $&supply_ua uA"
  echo "power = $&power_uw uW"
end
.endc
.end
