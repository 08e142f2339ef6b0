pfd testbench: up, dn and reset widths against ref to div offset
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/pfd.spice
.temp 27
.param vdd=1.8

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0
vdut vddut 0 {vdd}

* STIMULUS
vref refsrc 0 pulse(0 {vdd} 2n 40p 40p 3.96n 8n)
rref refsrc ref 100
vdiv divsrc 0 pulse(0 {vdd} 2n 40p 40p 3.96n 8n)
rdiv divsrc div 100

* DUT AND PUMP INPUTS
xdut ref div up dn vddut vss pfd
cw_up up vss 10f $ estimated wiring
cw_dn dn vss 10f $ estimated wiring

.options method=trap
.control
set num_threads=1
let fail = 0
foreach offset 0 100e-12 -100e-12 500e-12 -500e-12
  let tdiv = 2e-9 + $offset
  alter @vdiv[pulse] = [ 0 1.8 $&tdiv 40e-12 40e-12 3.96e-9 8e-9 ]
  tran 2e-12 30e-9
  let upw = -1
  let dnw = -1
  let rstw = -1
  meas tran upw trig v(up) val=0.9 rise=3 targ v(up) val=0.9 fall=3
  meas tran dnw trig v(dn) val=0.9 rise=3 targ v(dn) val=0.9 fall=3
  meas tran rstw trig v(xdut.rstb) val=0.9 fall=3 targ v(xdut.rstb) val=0.9 rise=3
  let idd = 1
  meas tran idd avg i(vdut) from=10e-9 to=26e-9
  if upw < 0 or dnw < 0 or rstw < 0 or idd > 0
    echo measure failed at offset $offset
    let fail = 1
  else
    let ups = upw * 1e12
    let dns = dnw * 1e12
    let rsts = rstw * 1e12
    let offps = $offset * 1e12
    echo offset_ps = $&offps
    echo up_width_ps = $&ups
    echo dn_width_ps = $&dns
    echo reset_width_ps = $&rsts
    let iua = -idd * 1e6
    echo supply_current_ua = $&iua
  end
end
if fail > 0
  quit 1
end
.endc
.end
