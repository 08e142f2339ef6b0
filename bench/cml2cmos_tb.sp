cml2cmos testbench, ADC and divider loads at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/cml2cmos.spice
.include ../spice/tspc2.spice
.temp 27
.param vdd=1.8
.param freq=4e9 amp=0.34 ibias=50u
.options method=trap

* SUPPLIES AND BIAS
* Each instance has its own supply so that its current can be read alone. The bias
* currents come from a third supply and are not counted.
vsup vsup 0 {vdd}
vdd_adc vdd_adc 0 {vdd}
vdd_div vdd_div 0 {vdd}
ibias_adc vsup ibias_adc {ibias}
ibias_div vsup ibias_div {ibias}

* ADC INSTANCE
vinp_adc srcp_adc 0 dc {vdd} ac 1 sin({vdd} {amp} {freq})
vinn_adc srcn_adc 0 dc {vdd} ac 1 180 sin({vdd} {-amp} {freq})
rinp_adc srcp_adc inp_adc 50
rinn_adc srcn_adc inn_adc 50
xadc inp_adc inn_adc outp_adc outn_adc ibias_adc vdd_adc 0 cml2cmos
xsampp_adc 0 outp_adc 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsampn_adc 0 outn_adc 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cw_outp_adc outp_adc 0 40f $ estimated wiring
cw_outn_adc outn_adc 0 40f $ estimated wiring

* DIVIDER INSTANCE
vinp_div srcp_div 0 sin({vdd} {amp} {freq})
vinn_div srcn_div 0 sin({vdd} {-amp} {freq})
rinp_div srcp_div inp_div 50
rinn_div srcn_div inn_div 50
xdiv inp_div inn_div outp_div outn_div ibias_div vdd_div 0 cml2cmos
xtspc_div outp_div q_div qb_div vsup 0 tspc2
cw_outp_div outp_div 0 10f $ estimated wiring
cw_outn_div outn_div 0 10f $ estimated wiring

.control
set num_threads=1
let start = 6e-9
let cycles = 12

* SMALL-SIGNAL INPUT CAPACITANCE
ac lin 1 4e9 4e9
let cin_ac_inp = imag(-i(vinp_adc)/v(inp_adc))/(2*pi*4e9)
let cin_ac_inn = imag(-i(vinn_adc)/v(inn_adc))/(2*pi*4e9)
echo "cin_ac_inp_adc = $&cin_ac_inp"
echo "cin_ac_inn_adc = $&cin_ac_inn"

* EDGES AND DELAY AT 4 GHZ
tran 1p 10n 0 4p
let stop = start + 16/4e9
let vdiff = v(inp_adc) - v(inn_adc)
let t_in = 0
let t_out = 0
meas tran t_in when vdiff=0 rise=1 td=$&start
meas tran t_out when v(outp_adc)=0.9 rise=1 td=$&t_in
if t_in = 0 | t_out = 0
  set failures
else
  let delay = t_out - t_in
  echo "delay_adc = $&delay"
end

* Each 80% crossing is searched from its own 20% crossing, so a window that opens inside an edge
* does not pair the crossings of two edges.
let low = 0.2*v(vsup)[0]
let high = 0.8*v(vsup)[0]
foreach sig outp_adc outn_adc
  let t_low = 0
  let t_high = 0
  meas tran t_low when v($sig)=$&low rise=1 td=$&start
  meas tran t_high when v($sig)=$&high rise=1 td=$&t_low
  if t_low = 0 | t_high <= t_low
    set failures
  else
    let edge = t_high - t_low
    echo "rise_$sig = $&edge"
  end
  let t_low = 0
  let t_high = 0
  meas tran t_high when v($sig)=$&high fall=1 td=$&start
  meas tran t_low when v($sig)=$&low fall=1 td=$&t_high
  if t_high = 0 | t_low <= t_high
    set failures
  else
    let edge = t_low - t_high
    echo "fall_$sig = $&edge"
  end
end

* INPUT CAPACITANCE FROM THE SOURCE CURRENT
* The input current is projected on dv/dt of its own pin over 16 whole cycles, so the
* in-phase (resistive) part drops out and what is left is the charge drawn from the tank.
foreach side p n
  let slope = deriv(v(in{$side}_adc))
  let work = -i(vin{$side}_adc)*slope
  let norm = slope*slope
  let qwork = 0
  let qnorm = 0
  meas tran qwork integ work from=$&start to=$&stop
  meas tran qnorm integ norm from=$&start to=$&stop
  if qwork = 0 | qnorm = 0
    set failures
  else
    let cin = qwork/qnorm
    echo "cin_in{$side}_adc = $&cin"
  end
end

* DIVIDER TOGGLES
let first = 0
let fifth = 0
meas tran first when v(q_div)=0.9 rise=1 td=$&start
meas tran fifth when v(q_div)=0.9 rise=5 td=$&start
if first = 0 | fifth = 0
  set failures
else
  let fq = 4/(fifth - first)
  echo "freq_q_div = $&fq"
end

* PAIR STRESS
let gate_tail = v(inp_adc) - v(xadc.tail)
let peak = 0
let floor = 0
meas tran peak max gate_tail from=$&start to=$&stop
meas tran floor min v(xadc.tail) from=$&start to=$&stop
if peak = 0 | floor = 0
  set failures
else
  echo "gate_tail_max_adc = $&peak"
  echo "tail_min_adc = $&floor"
end

* DUTY AND SUPPLY CURRENT
* Cases: nominal, both frequency ends, both swing ends of the tank at 4 GHz, then the smallest
* swing of the band search at the top of the band union.
foreach case 1 2 3 4 5 6
  set tag = "4g0"
  if $case = 2
    alterparam freq=3.6e9
    set tag = "3g6"
  end
  if $case = 3
    alterparam freq=4.4e9
    set tag = "4g4"
  end
  if $case = 4
    alterparam freq=4e9
    alterparam amp=0.32
    set tag = "4g0_swing_low"
  end
  if $case = 5
    alterparam amp=0.40
    set tag = "4g0_swing_high"
  end
  if $case = 6
    alterparam freq=4.4e9
    alterparam amp=0.18
    set tag = "4g4_swing_min"
  end
  if $case > 1
    reset
    tran 1p 10n 0 4p
  end
  let fnow = 4e9
  if $case = 2
    let fnow = 3.6e9
  end
  if $case = 3 | $case = 6
    let fnow = 4.4e9
  end

  foreach sig outp_adc outn_adc outp_div outn_div
    let first = 0
    let last = 0
    meas tran first when v($sig)=0.9 rise=1 td=$&start
    meas tran last when v($sig)=0.9 rise=$&cycles+1 td=$&start
    let high = 0
    let bad = 0
    let k = 1
    while k <= cycles
      let up = 0
      let down = 0
      meas tran up when v($sig)=0.9 rise=$&k td=$&start
      meas tran down when v($sig)=0.9 fall=$&k td=$&first
      if up = 0 | down = 0
        let bad = 1
      end
      let high = high + down - up
      let k = k + 1
    end
    if bad = 1 | first = 0 | last = 0
      set failures
    else
      let duty = 100*high/(last - first)
      echo "duty_{$sig}_$tag = $&duty"
    end
  end

  let stop = start + 16/fnow
  foreach inst adc div
    let supply = 0
    meas tran supply avg i(vdd_$inst) from=$&start to=$&stop
    if supply = 0
      set failures
    else
      let idd = -supply
      let pdd = idd*1.8
      echo "idd_{$inst}_$tag = $&idd"
      echo "power_{$inst}_$tag = $&pdd"
    end
  end
end

if $?failures
  echo "a measure failed, figures above are incomplete"
  quit 1
end
.endc
.end
