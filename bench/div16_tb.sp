div16 testbench: output and fdiv frequency at 1.6, 2.0 and 2.5 GHz input, supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/div16.spice
.include ../spice/tspc2.spice
.include ../spice/pfd.spice
.temp 27
.param vdd=1.8

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0
vdut vddut 0 {vdd}

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 0 40p 40p 210p 500p)
rclk clksrc clk 100

* DUT
xdut clk q vddut vss div16

* LOAD: PFD DIV INPUT AND FDIV DIVIDER
xpfd refoff q up dn vdd vss pfd
rrefoff refoff vss 1k
xfdiv q fdiv fdivb vdd vss tspc2
cw_q q vss 10f $ estimated wiring

.options method=trap
.control
set num_threads=1
let fail = 0
foreach f 2e9 1.6e9 2.5e9
  let per = 1 / $f
  let pw = per / 2 - 40e-12
  alter @vclk[pulse] = [ 0 1.8 0 40e-12 40e-12 $&pw $&per ]
  let tstep = per / 50
  let tstop = 112 * per
  let tset = 32 * per
  tran $&tstep $&tstop

  let t1 = -1
  let t2 = -1
  let qmax = -1
  let qmin = 9
  let idd = 1
  let t3 = -1
  let t4 = -1
  meas tran t3 when v(fdiv)=0.9 rise=1 td=$&tset
  meas tran t4 when v(fdiv)=0.9 rise=3 td=$&tset
  meas tran t1 when v(q)=0.9 rise=1 td=$&tset
  meas tran t2 when v(q)=0.9 rise=5 td=$&tset
  meas tran qmax max v(q) from=$&tset to=$&tstop
  meas tran qmin min v(q) from=$&tset to=$&tstop
  meas tran idd avg i(vdut) from=$&t1 to=$&t2
  let fg = $f / 1e9
  if t1 < 0 or t2 <= t1 or t3 < 0 or t4 <= t3 or idd > 0
    echo measure failed at $&fg GHz
    let fail = 1
  else
    let fout = 4 / (t2 - t1) / 1e6
    let ratio = $f / (fout * 1e6)
    let ffdiv = 2 / (t4 - t3) / 1e6
    let iua = -idd * 1e6
    echo fin_ghz = $&fg
    echo fout_mhz = $&fout
    echo division_ratio = $&ratio
    echo fdiv_mhz = $&ffdiv
    echo q_high_v = $&qmax
    echo q_low_v = $&qmin
    echo supply_current_ua = $&iua
  end
end
if fail > 0
  quit 1
end
.endc
.end
