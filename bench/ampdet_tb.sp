ampdet testbench: trip amplitude against the selected threshold, over supply
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ampdet.spice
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
let rail = @vdd[dc]

* TANK LOAD AT 4 GHZ
ac lin 1 4g 4g
let load = abs(imag(i(vtank_p) / v(vcop))) / (2 * pi * 4e9) * 1e15
echo "tank_load = $&load fF"
destroy all

* TRIP AMPLITUDE BY BISECTION
* Supplies are the corner's own, then 1.71, 1.8 and 1.89 V, each with codes 0, 7 and 15.
* A later supply equal to the corner's own takes its trips from the first pass.
* The supply shift of a code is the spread of its three trips, because the trip need not be monotonic in vdd.
* The bracket is 0.8 to 1.2 times the ideal trip, and a trip that never leaves it voids the run.
* The second decision (clk edge at 24 ns) is read, so the hold capacitor has settled from the operating point.
let trip = vector(12) * 0
let row = 0
set valid_all = 1
foreach supply $&rail 1.71 1.8 1.89
  alter vdd dc=$supply
  alter @vclk[pulse] = [ 0 $supply 8n 40p 40p 7.96n 16n ]
  let repeat = 0
  if row > 2
    if abs($supply - rail) < 1e-6
      let repeat = 1
    end
  end
  foreach code 0 7 15
  if repeat > 0
    let trip[row] = trip[row - 3 * floor(row / 3)]
    let row = row + 1
  else
    let bits = $code
    let b3 = floor(bits / 8)
    let b2 = floor((bits - 8 * b3) / 4)
    let b1 = floor((bits - 8 * b3 - 4 * b2) / 2)
    let b0 = bits - 8 * b3 - 4 * b2 - 2 * b1
    let level = $supply * b0
    alter vs0 dc=$&level
    let level = $supply * b1
    alter vs1 dc=$&level
    let level = $supply * b2
    alter vs2 dc=$&level
    let level = $supply * b3
    alter vs3 dc=$&level
    let ideal = 0.28 + 0.012 * $code
    let lo = 0.8 * ideal
    let hi = 1.2 * ideal
    let went_low = 0
    let went_high = 0
    let step = 0
    while step < 8
      let mid = (lo + hi) / 2
      alter @vtank_p[sin] = [ $supply $&mid 4g 0 0 0 ]
      alter @vtank_n[sin] = [ $supply $&mid 4g 0 0 180 ]
      tran 5p 30n
      let decision = 1e99
      meas tran decision find v(amp_hi) at=30n
      if decision > 1e98
        set valid_all = 0
      end
      if decision > $supply / 2
        let hi = mid
        let went_low = 1
      else
        let lo = mid
        let went_high = 1
      end
      destroy all
      let step = step + 1
    end
    if went_low * went_high < 1
      set valid_all = 0
    end
    let trip[row] = (lo + hi) / 2
    let row = row + 1
  end
  end
end

* FIGURES
if $valid_all > 0
  let worst = 0
  let moved = 0
  let index = 0
  foreach code 0 7 15
    let here = trip[index]
    let ideal = 0.28 + 0.012 * $code
    let error = (here - ideal) / ideal * 100
    echo "trip_code_$code = $&here V"
    echo "error_code_$code = $&error %"
    if abs(error) > worst
      let worst = abs(error)
    end
    let nominal = trip[index + 6]
    let low = nominal
    let high = nominal
    foreach offset 3 9
      let other = trip[index + $offset]
      if other < low
        let low = other
      end
      if other > high
        let high = other
      end
    end
    let shift = (high - low) / nominal * 100
    echo "supply_shift_code_$code = $&shift %"
    let here = trip[index + 3]
    echo "trip_1v71_code_$code = $&here V"
    let here = trip[index + 6]
    echo "trip_1v80_code_$code = $&here V"
    let here = trip[index + 9]
    echo "trip_1v89_code_$code = $&here V"
    if shift > moved
      let moved = shift
    end
    let index = index + 1
  end
  let span = trip[2] - trip[0]
  echo "error_worst = $&worst %"
  echo "threshold_span = $&span V"
  echo "threshold_supply_pct = $&moved %"
end

* SUPPLY CURRENT AT MID SWING
alter vdd dc=$&rail
alter @vclk[pulse] = [ 0 $&rail 8n 40p 40p 7.96n 16n ]
alter vs0 dc=$&rail
alter vs1 dc=$&rail
alter vs2 dc=$&rail
alter vs3 dc=0
alter @vtank_p[sin] = [ $&rail 0.37 4g 0 0 0 ]
alter @vtank_n[sin] = [ $&rail 0.37 4g 0 0 180 ]
tran 5p 40n
let supply = 1e99
meas tran supply avg i(vdd) from=24n to=40n
if supply < 1e98
  let supply_ua = -supply * 1e6
  let power_uw = supply_ua * rail
  echo "supply_current = $&supply_ua uA"
  echo "power = $&power_uw uW"
end
.endc
.end
