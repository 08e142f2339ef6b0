helpcp leakage testbench: current into a held vtune with help_en and preset low
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/helpcp.spice
.param vdd=1.8
.temp 125
.options method=trap

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 50u

* PFD OUTPUTS AT REST
vup up_src 0 0
vdn dn_src 0 0
rup up_src up 100
rdn dn_src dn 100

* PUMP AND PRESET OFF
vhelp help_src 0 0
rhelp help_src help_en 1k
vpreset preset_src 0 0
rpreset preset_src preset 1k

* HELD VTUNE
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
let worst = 0
let signed = 0
foreach tenths 5 7 9 11 13
  let level = $tenths / 10
  alter vhold dc=$&level
  op
  * current the block pushes into vtune
  let leak = i(vhold) * 1e12
  echo "leak_vtune_$tenths = $&leak"
  if abs(leak) > worst
    let worst = abs(leak)
    let signed = leak
  end
  destroy all
end
echo "leak_pa = $&worst"
echo "leak_signed_pa = $&signed"
.endc
.end
