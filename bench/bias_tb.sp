bias testbench, four outputs into NMOS diodes, supply ramps and enable sequences
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.param vdd=1.8
.options method=trap

* EN AFTER THE SUPPLY
* en starts low, rises at 5 us, falls at 30 us and rises again at 40 us.
vdda vdda 0 {vdd}
vena ensrc_a 0 pwl(0 0 5u 0 5.00004u {vdd} 30u {vdd} 30.00004u 0 40u 0 40.00004u {vdd})
rena ensrc_a en_a 1k
xdut_a en_a oa1 oa2 oa3 oa4 vdda 0 bias

* SUPPLY RAMPS, EN TIED TO THE SUPPLY
vddb vddb 0 pwl(0 0 10n {vdd})
renb vddb en_b 1k
xdut_b en_b ob1 ob2 ob3 ob4 vddb 0 bias

vddc vddc 0 pwl(0 0 1u {vdd})
renc vddc en_c 1k
xdut_c en_c oc1 oc2 oc3 oc4 vddc 0 bias

vddd vddd 0 pwl(0 0 20u {vdd})
rend vddd en_d 1k
xdut_d en_d od1 od2 od3 od4 vddd 0 bias

* RUNNING REFERENCE
* The operating point holds vn above its running level, so this copy starts without the
* start-up circuit and gives the current that every start must reach.
vddr vddr 0 {vdd}
renr vddr en_r 1k
xdut_r en_r or1 or2 or3 or4 vddr 0 bias
.ic v(xdut_r.vn)=1.0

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
xld1 od1 diode_load
xld2 od2 diode_load
xld3 od3 diode_load
xld4 od4 diode_load
xlr1 or1 diode_load
xlr2 or2 diode_load
xlr3 or3 diode_load
xlr4 or4 diode_load

.control
set num_threads=1
tran 5n 60u 0 20n

* A failed measure keeps its old value, so every result starts at zero.
let i_ivco = 0
let i_icml1 = 0
let i_icml2 = 0
let i_ihelp = 0
let i_supply = 0
let v_diode = 0
let i_first = 0
let i_off_out = 0
let i_off_supply = 0
let i_reen = 0
let i_ramp10n = 0
let i_ramp1u = 0
let i_ramp20u = 0
let i_running = 0
let v_st_running = 0
let v_supply = 0
let i_off_first = 0
let t_start_en = 0
let t_start_10n = 0
let t_start_1u = 0
let t_start_20u = 0

* ENABLED
let i_out_a = i(v.xla1.vsense) + i(v.xla2.vsense) + i(v.xla3.vsense) + i(v.xla4.vsense)
meas tran i_ivco avg i(v.xla1.vsense) from=20u to=25u
meas tran i_icml1 avg i(v.xla2.vsense) from=20u to=25u
meas tran i_icml2 avg i(v.xla3.vsense) from=20u to=25u
meas tran i_ihelp avg i(v.xla4.vsense) from=20u to=25u
meas tran i_supply avg i(vdda) from=20u to=25u
meas tran v_diode avg v(oa1) from=20u to=25u
meas tran v_supply avg v(vdda) from=20u to=25u
meas tran i_first avg i_out_a from=20u to=25u

* EN LOW
meas tran i_off_first avg i_out_a from=2u to=4u
meas tran i_off_out avg i_out_a from=35u to=38u
meas tran i_off_supply avg i(vdda) from=35u to=38u

* EN HIGH AGAIN
meas tran i_reen avg i_out_a from=55u to=60u

* SUPPLY RAMPS
let i_out_b = i(v.xlb1.vsense) + i(v.xlb2.vsense) + i(v.xlb3.vsense) + i(v.xlb4.vsense)
let i_out_c = i(v.xlc1.vsense) + i(v.xlc2.vsense) + i(v.xlc3.vsense) + i(v.xlc4.vsense)
let i_out_d = i(v.xld1.vsense) + i(v.xld2.vsense) + i(v.xld3.vsense) + i(v.xld4.vsense)
meas tran i_ramp10n avg i_out_b from=55u to=60u
meas tran i_ramp1u avg i_out_c from=55u to=60u
meas tran i_ramp20u avg i_out_d from=55u to=60u

* RUNNING REFERENCE
let i_out_r = i(v.xlr1.vsense) + i(v.xlr2.vsense) + i(v.xlr3.vsense) + i(v.xlr4.vsense)
meas tran i_running avg i_out_r from=55u to=60u
meas tran v_st_running avg v(xdut_r.st) from=55u to=60u

* START PEAKS
let p_first = 0
let p_reen = 0
let p_ramp10n = 0
let p_ramp1u = 0
let p_ramp20u = 0
meas tran p_first max i_out_a from=5u to=30u
meas tran p_reen max i_out_a from=40u to=60u
meas tran p_ramp10n max i_out_b from=0 to=60u
meas tran p_ramp1u max i_out_c from=0 to=60u
meas tran p_ramp20u max i_out_d from=0 to=60u

* START-UP TIMES TO 90 PERCENT OF THE RUNNING CURRENT
let i_target = 0.9 * i_running
meas tran t_start_en when i_out_a=i_target td=40u rise=1
meas tran t_start_10n when i_out_b=i_target rise=1
meas tran t_start_1u when i_out_c=i_target rise=1
meas tran t_start_20u when i_out_d=i_target rise=1

if i_ivco = 0 | i_icml1 = 0 | i_icml2 = 0 | i_ihelp = 0 | i_supply = 0 | v_diode = 0 | v_supply = 0 | i_first = 0
  echo "bias_tb: a measure failed"
  quit 1
end
if i_off_out = 0 | i_off_supply = 0 | i_reen = 0 | i_off_first = 0
  echo "bias_tb: a measure failed"
  quit 1
end
if i_ramp10n = 0 | i_ramp1u = 0 | i_ramp20u = 0 | i_running = 0 | v_st_running = 0
  echo "bias_tb: a measure failed"
  quit 1
end
if p_first = 0 | p_reen = 0 | p_ramp10n = 0 | p_ramp1u = 0 | p_ramp20u = 0
  echo "bias_tb: a measure failed"
  quit 1
end

* A reference whose start-up node is high did not run, so no start can be judged against it.
if v_st_running > 0.5 * v_supply
  echo "bias_tb: the running reference did not start"
  quit 1
end

* WORST START
let start_low = i_first
if i_reen < start_low
  let start_low = i_reen
end
if i_ramp10n < start_low
  let start_low = i_ramp10n
end
if i_ramp1u < start_low
  let start_low = i_ramp1u
end
if i_ramp20u < start_low
  let start_low = i_ramp20u
end
let start_ratio = start_low / i_running
let start_high = p_first
if p_reen > start_high
  let start_high = p_reen
end
if p_ramp10n > start_high
  let start_high = p_ramp10n
end
if p_ramp1u > start_high
  let start_high = p_ramp1u
end
if p_ramp20u > start_high
  let start_high = p_ramp20u
end
let start_peak_ratio = start_high / i_running

let ivco_ua = i_ivco * 1e6
let icml1_ua = i_icml1 * 1e6
let icml2_ua = i_icml2 * 1e6
let ihelp_ua = i_ihelp * 1e6
let diode_v = v_diode
let supply_ua = -i_supply * 1e6
let power_mw = supply_ua * v_supply * 1e-3
let off_first_out_na = i_off_first * 1e9
let off_out_na = i_off_out * 1e9
let off_supply_na = -i_off_supply * 1e9
let running_total_ua = i_running * 1e6
let first_enable_total_ua = i_first * 1e6
let reenable_total_ua = i_reen * 1e6
let ramp_10ns_total_ua = i_ramp10n * 1e6
let ramp_1us_total_ua = i_ramp1u * 1e6
let ramp_20us_total_ua = i_ramp20u * 1e6
let start_low_total_ua = start_low * 1e6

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
echo "running_total_ua = $&running_total_ua"
echo "first_enable_total_ua = $&first_enable_total_ua"
echo "reenable_total_ua = $&reenable_total_ua"
echo "ramp_10ns_total_ua = $&ramp_10ns_total_ua"
echo "ramp_1us_total_ua = $&ramp_1us_total_ua"
echo "ramp_20us_total_ua = $&ramp_20us_total_ua"
echo "start_low_total_ua = $&start_low_total_ua"
echo "start_ratio = $&start_ratio"
echo "start_peak_ratio = $&start_peak_ratio"

* Start times are printed only where the output reached 90% of the running current.
if t_start_en > 0
  let start_en_ns = (t_start_en - 40u) * 1e9
  echo "start_after_en_ns = $&start_en_ns"
end
if t_start_10n > 0
  let start_10ns_ramp_us = t_start_10n * 1e6
  echo "start_10ns_ramp_us = $&start_10ns_ramp_us"
end
if t_start_1u > 0
  let start_1us_ramp_us = t_start_1u * 1e6
  echo "start_1us_ramp_us = $&start_1us_ramp_us"
end
if t_start_20u > 0
  let start_20us_ramp_us = t_start_20u * 1e6
  echo "start_20us_ramp_us = $&start_20us_ramp_us"
end
.endc
.end
