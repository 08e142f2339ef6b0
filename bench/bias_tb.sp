bias testbench, four outputs into NMOS diodes, supply ramps and enable
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.temp 27
.param vdd=1.8
.options method=trap

* STEADY SUPPLY WITH ENABLE TOGGLED
* en starts low, rises at 5 us, falls at 60 us and rises again at 80 us.
vdda vdda 0 {vdd}
vena ensrc_a 0 pwl(0 0 5u 0 5.00004u {vdd} 60u {vdd} 60.00004u 0 80u 0 80.00004u {vdd})
rena ensrc_a en_a 1k
xdut_a en_a oa1 oa2 oa3 oa4 vdda 0 bias

* SUPPLY RAMP IN 1 US
vddb vddb 0 pwl(0 0 1u {vdd})
renb vddb en_b 1k
xdut_b en_b ob1 ob2 ob3 ob4 vddb 0 bias

* SUPPLY RAMP IN 100 US
vddc vddc 0 pwl(0 0 100u {vdd})
renc vddc en_c 1k
xdut_c en_c oc1 oc2 oc3 oc4 vddc 0 bias

* RECEIVER DIODES
.subckt diode_load in
vsense in d 0
xd d d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends diode_load
xla1 oa1 diode_load
xla2 oa2 diode_load
xla3 oa3 diode_load
xla4 oa4 diode_load
xlb1 ob1 diode_load
xlb2 ob2 diode_load
xlb3 ob3 diode_load
xlb4 ob4 diode_load
xlc1 oc1 diode_load
xlc2 oc2 diode_load
xlc3 oc3 diode_load
xlc4 oc4 diode_load

.control
set num_threads=1
tran 5n 130u 0 20n

* A failed measure keeps its old value, so every result starts at zero.
let i_ivco = 0
let i_icml1 = 0
let i_icml2 = 0
let i_ihelp = 0
let i_supply = 0
let i_off_out = 0
let i_off_supply = 0
let i_reen = 0
let i_ramp1u = 0
let i_ramp100u = 0
let v_diode = 0
let i_off_first = 0
let t_start_en = 0
let t_start_1u = 0
let t_start_100u = 0

* ENABLED
meas tran i_ivco avg i(v.xla1.vsense) from=50u to=55u
meas tran i_icml1 avg i(v.xla2.vsense) from=50u to=55u
meas tran i_icml2 avg i(v.xla3.vsense) from=50u to=55u
meas tran i_ihelp avg i(v.xla4.vsense) from=50u to=55u
meas tran i_supply avg i(vdda) from=50u to=55u
meas tran v_diode avg v(oa1) from=50u to=55u

* EN LOW
let i_out_a = i(v.xla1.vsense) + i(v.xla2.vsense) + i(v.xla3.vsense) + i(v.xla4.vsense)
meas tran i_off_first avg i_out_a from=2u to=4u
meas tran i_off_out avg i_out_a from=70u to=75u
meas tran i_off_supply avg i(vdda) from=70u to=75u

* EN HIGH AGAIN
meas tran i_reen avg i_out_a from=120u to=125u

* SUPPLY RAMPS
let i_out_b = i(v.xlb1.vsense) + i(v.xlb2.vsense) + i(v.xlb3.vsense) + i(v.xlb4.vsense)
let i_out_c = i(v.xlc1.vsense) + i(v.xlc2.vsense) + i(v.xlc3.vsense) + i(v.xlc4.vsense)
meas tran i_ramp1u avg i_out_b from=20u to=25u
meas tran i_ramp100u avg i_out_c from=120u to=125u

* START-UP TIMES TO 90 PERCENT
let i_target = 0.9 * i_reen
meas tran t_start_en when i_out_a=i_target td=80u rise=1
meas tran t_start_1u when i_out_b=i_target rise=1
meas tran t_start_100u when i_out_c=i_target rise=1

if i_ivco = 0 | i_icml1 = 0 | i_icml2 = 0 | i_ihelp = 0 | i_supply = 0 | v_diode = 0
  echo "bias_tb: a measure failed"
  quit 1
end
if i_off_out = 0 | i_off_supply = 0 | i_reen = 0 | i_ramp1u = 0 | i_ramp100u = 0 | i_off_first = 0
  echo "bias_tb: a measure failed"
  quit 1
end
if t_start_en = 0 | t_start_1u = 0 | t_start_100u = 0
  echo "bias_tb: a measure failed"
  quit 1
end

let ivco_ua = i_ivco * 1e6
let icml1_ua = i_icml1 * 1e6
let icml2_ua = i_icml2 * 1e6
let ihelp_ua = i_ihelp * 1e6
let diode_v = v_diode
let supply_ua = -i_supply * 1e6
let power_mw = supply_ua * 1.8e-3
let off_first_out_na = i_off_first * 1e9
let off_out_na = i_off_out * 1e9
let off_supply_na = -i_off_supply * 1e9
let reenable_total_ua = i_reen * 1e6
let ramp_1us_total_ua = i_ramp1u * 1e6
let ramp_100us_total_ua = i_ramp100u * 1e6

echo "ivco_ua = $&ivco_ua"
echo "icml1_ua = $&icml1_ua"
echo "icml2_ua = $&icml2_ua"
echo "ihelp_ua = $&ihelp_ua"
echo "diode_v = $&diode_v"
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"
echo "en_low_at_start_out_na = $&off_first_out_na"
echo "en_low_out_na = $&off_out_na"
echo "en_low_supply_na = $&off_supply_na"
echo "reenable_total_ua = $&reenable_total_ua"
let start_en_ns = (t_start_en - 80u) * 1e9
let start_1us_ramp_us = t_start_1u * 1e6
let start_100us_ramp_us = t_start_100u * 1e6
echo "start_after_en_ns = $&start_en_ns"
echo "start_1us_ramp_us = $&start_1us_ramp_us"
echo "start_100us_ramp_us = $&start_100us_ramp_us"
echo "ramp_1us_total_ua = $&ramp_1us_total_ua"
echo "ramp_100us_total_ua = $&ramp_100us_total_ua"
.endc
.end
