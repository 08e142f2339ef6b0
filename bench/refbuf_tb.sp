refbuf testbench, 125 MHz sine reference into the detector, PFD and logic clock buffer
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/refbuf.spice
.include ../spice/sspd.spice
.include ../spice/pfd.spice
.include ../spice/clkbuf.spice
.include ../spice/tspc2.spice
.param vdd=1.8
.options method=trap

* SUPPLIES
* The loads run from their own supply so that i(vdd) is the buffer alone.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* REFERENCE SOURCE AND PAD
vref src 0 sin(0 0.4 125meg 0 0 0) ac 1
rsrc src refin 50
cpad refin 0 2p

xdut refin refclk refclkb vdd 0 refbuf

* DETECTOR
* Tank at rest, pump enabled at trim code 8 with no clk2g, vtune held.
xsspd vddl vddl refclk refclkb 0 vddl 0 0 0 vddl vtune vddl 0 sspd
vtune vtune 0 0.9
.ic v(xsspd.holdp_dummy)=0.4 v(xsspd.holdn_dummy)=0.4

* PFD AND LOGIC CLOCK
xpfd refclk 0 up dn vddl 0 pfd
xlbuf refclk lclk_clk vddl 0 clkbuf
xlclk lclk_clk lclk lclkb vddl 0 tspc2

* WIRING
cw_refclk refclk 0 50f $ estimated wiring
cw_refclkb refclkb 0 30f $ estimated wiring

.control
set num_threads=1
* The step is held at 4 ps, far below a fiftieth of the period, to resolve 30 ps edges.
tran 2p 200n 0 4p

* A failed measure keeps its old value, so every result starts at zero.
let rise_refclk = 0
let fall_refclk = 0
let rise_refclkb = 0
let fall_refclkb = 0
let fall_gate = 0
let fall_gate_dummy = 0
let t_up = 0
let t_down = 0
let t_next = 0
let tb_down = 0
let tb_up = 0
let tb_next = 0
let skew = 0
let gate_skew = 0
let vx_mid = 0
let t_x = 0
let slope_x = 0
let i_avg = 0

* LEVELS FROM THE SUPPLY
let rail = @vdd[dc]
let low = 0.2 * rail
let mid = 0.5 * rail
let high = 0.8 * rail

* EDGES AFTER THE COUPLING HAS SETTLED
meas tran rise_refclk trig v(refclk) val=$&low td=150n rise=1 targ v(refclk) val=$&high td=150n rise=1
meas tran fall_refclk trig v(refclk) val=$&high td=150n fall=1 targ v(refclk) val=$&low td=150n fall=1
meas tran rise_refclkb trig v(refclkb) val=$&low td=150n rise=1 targ v(refclkb) val=$&high td=150n rise=1
meas tran fall_refclkb trig v(refclkb) val=$&high td=150n fall=1 targ v(refclkb) val=$&low td=150n fall=1
meas tran fall_gate trig v(xsspd.track) val=$&high td=150n fall=1 targ v(xsspd.track) val=$&low td=150n fall=1
meas tran fall_gate_dummy trig v(xsspd.track_dummy) val=$&high td=150n fall=1 targ v(xsspd.track_dummy) val=$&low td=150n fall=1

* DUTY AND SKEW
meas tran t_up when v(refclk)=$&mid td=150n rise=1
meas tran t_down when v(refclk)=$&mid td=150n fall=1
meas tran t_next when v(refclk)=$&mid td=150n rise=2
meas tran tb_down when v(refclkb)=$&mid td=150n fall=1
meas tran tb_up when v(refclkb)=$&mid td=150n rise=1
meas tran tb_next when v(refclkb)=$&mid td=150n fall=2
meas tran skew trig v(refclk) val=$&mid td=150n rise=1 targ v(refclkb) val=$&mid td=150n fall=1
meas tran gate_skew trig v(refclk) val=$&mid td=150n rise=1 targ v(xsspd.track) val=$&mid td=150n fall=1

* FIRST STAGE SLOPE AT ITS CROSSING
meas tran vx_mid avg v(xdut.x) from=152n to=192n
meas tran t_x when v(xdut.x)=vx_mid td=150n fall=1
let dvx = deriv(v(xdut.x))
meas tran slope_x find dvx at=t_x

* SUPPLY CURRENT OVER FIVE CYCLES
meas tran i_avg avg i(vdd) from=152n to=192n

let ok = 1
if rise_refclk = 0 | fall_refclk = 0 | rise_refclkb = 0 | fall_refclkb = 0 | fall_gate = 0 | fall_gate_dummy = 0
  let ok = 0
end
if t_up = 0 | t_down = 0 | t_next = 0 | tb_down = 0 | tb_up = 0 | tb_next = 0 | i_avg = 0
  let ok = 0
end
if vx_mid = 0 | t_x = 0 | slope_x = 0
  let ok = 0
end
if ok = 0
  echo "refbuf_tb: a measure failed"
  quit 1
end

let t_high = t_down - t_up
if t_high < 0
  let t_high = t_high + (t_next - t_up)
end
let duty_refclk = 100 * t_high / (t_next - t_up)
let tb_high = tb_up - tb_down
if tb_high > 0
  let duty_refclkb = 100 * (1 - tb_high / (tb_next - tb_down))
else
  let duty_refclkb = 100 * (-tb_high) / (tb_next - tb_down)
end

if abs(skew) > 1n | abs(gate_skew) > 1n
  echo "refbuf_tb: an edge pair lies apart"
  quit 1
end
let supply_current_ma = -i_avg * 1e3
let power_mw = supply_current_ma * rail
let rise_refclk_ps = rise_refclk * 1e12
let fall_refclk_ps = fall_refclk * 1e12
let rise_refclkb_ps = rise_refclkb * 1e12
let fall_refclkb_ps = fall_refclkb * 1e12
let fall_gate_ps = fall_gate * 1e12
let fall_gate_dummy_ps = fall_gate_dummy * 1e12
let skew_ps = skew * 1e12
let gate_skew_ps = gate_skew * 1e12
let slope_x_v_per_ns = -slope_x * 1e-9

echo "rise_refclk_ps = $&rise_refclk_ps"
echo "fall_refclk_ps = $&fall_refclk_ps"
echo "rise_refclkb_ps = $&rise_refclkb_ps"
echo "fall_refclkb_ps = $&fall_refclkb_ps"
echo "fall_gate_ps = $&fall_gate_ps"
echo "fall_gate_dummy_ps = $&fall_gate_dummy_ps"
echo "duty_refclk_pct = $&duty_refclk"
echo "duty_refclkb_pct = $&duty_refclkb"
echo "skew_ps = $&skew_ps"
echo "gate_skew_ps = $&gate_skew_ps"
echo "slope_x_v_per_ns = $&slope_x_v_per_ns"
echo "supply_current_ma = $&supply_current_ma"
echo "power_mw = $&power_mw"

* JITTER ESTIMATE AT THE FIRST CROSSING
* The sine has no offset, so the operating point is the self-biased trip point where the crossing happens.
* The 50 Ohm source noise belongs to the reference and is taken out of the added figure.
set slope_keep = "$&slope_x"
noise v(xdut.x) vref dec 20 100k 50g 1
let vn_added = sqrt(onoise_total^2 - onoise_total_rsrc^2)
let noise_x_added_uv = vn_added * 1e6
let jitter_added_fs = vn_added / abs($slope_keep) * 1e15
if vn_added = 0
  echo "refbuf_tb: a measure failed"
  quit 1
end
echo "noise_x_added_uv_rms = $&noise_x_added_uv"
echo "jitter_added_fs_rms_estimate = $&jitter_added_fs"
.endc
.end
