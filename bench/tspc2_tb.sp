tspc2 testbench: division at 4 GHz into the div16 load, input frequency sweep, supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/tspc2.spice
.include ../spice/div16.spice
.include ../spice/pfd.spice
.temp 27
.param vdd=1.8

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0
vdut vddut 0 {vdd}

* CLOCK
* A kit inverter stands in for the divider output of cml2cmos and gives the
* clock its own edges (about 26 ps into this load).
vclk clksrc 0 pulse(0 {vdd} 0 25p 25p 100p 250p)
rclk clksrc clkin 100
xdrv clkin vss vss vdd vdd clk sky130_fd_sc_hd__inv_8

* DUT
xdut clk q qb vddut vss tspc2

* LOAD ON Q
xdiv q fout vdd vss div16
xmnl1 l1 q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clk2g gate of sspd
xmpl1 l1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_q q vss 15f $ estimated wiring
xpfd fout vss up dn vdd vss pfd

* LOAD ON QB
xmnl2 l2 qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpl2 l2 qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_qb qb vss 5f $ estimated wiring

.options method=trap
.control
set num_threads=1
let fmax = 0
let broken = 0
let fail = 0
foreach f 4e9 5e9 6e9 6.5e9 7e9 7.5e9 8e9 8.5e9 9e9 10e9
  let per = 1 / $f
  let pw = per / 2 - 25e-12
  alter @vclk[pulse] = [ 0 1.8 0 25e-12 25e-12 $&pw $&per ]
  let tstep = per / 50
  let tstop = 60 * per
  let tset = 30 * per
  tran $&tstep $&tstop

  * division and levels
  let t1 = -1
  let t2 = -1
  let qmax = -1
  let qmin = 9
  let qbmax = -1
  let qbmin = 9
  meas tran t1 when v(q)=0.9 rise=1 td=$&tset
  meas tran t2 when v(q)=0.9 rise=11 td=$&tset
  meas tran qmax max v(q) from=$&tset to=$&tstop
  meas tran qmin min v(q) from=$&tset to=$&tstop
  meas tran qbmax max v(qb) from=$&tset to=$&tstop
  meas tran qbmin min v(qb) from=$&tset to=$&tstop
  let ratio = 0
  if t1 > 0 and t2 > t1
    let ratio = (t2 - t1) / 10 / per
  end
  let good = 0
  if abs(ratio - 2) < 0.01 and qmax > 1.62 and qmin < 0.18 and qbmax > 1.62 and qbmin < 0.18
    let good = 1
  end
  if good > 0 and broken = 0
    let fmax = $f
  else
    let broken = 1
  end

  * figures at 4 GHz
  if $f = 4e9
    let idd = 1
    let tq = -1
    let tqb = -1
    let tc1 = -1
    let tc2 = -1
    meas tran idd avg i(vdut) from=$&tset to=$&tstop
    meas tran tq when v(q)=0.9 rise=1 td=$&tset
    meas tran tqb when v(qb)=0.9 fall=1 td=$&tset
    meas tran tc1 when v(clk)=0.36 rise=1 td=$&tset
    meas tran tc2 when v(clk)=1.44 rise=1 td=$&tset
    if good = 0 or idd > 0 or tq < 0 or tqb < 0 or tc1 < 0 or tc2 < tc1
      echo measure failed at 4 GHz
      let fail = 1
    else
      let ratio4 = ratio
      let iua = -idd * 1e6
      let pmw = -idd * 1.8e3
      let skew = (tqb - tq) * 1e12
      let edge = (tc2 - tc1) * 1e12
      echo division_ratio_4ghz = $&ratio4
      echo q_high_v = $&qmax
      echo q_low_v = $&qmin
      echo qb_high_v = $&qbmax
      echo qb_low_v = $&qbmin
      echo q_qb_skew_ps = $&skew
      echo clk_edge_20_80_ps = $&edge
      echo supply_current_ua = $&iua
      echo power_mw = $&pmw
    end
  end
  let fg = $f / 1e9
  echo sweep_ghz = $&fg
  echo sweep_ratio = $&ratio
  echo sweep_ok = $&good
end

if fail > 0 or fmax = 0
  quit 1
end
let fmaxg = fmax / 1e9
echo fmax_ghz = $&fmaxg
.endc
.end
