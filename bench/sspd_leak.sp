Sub-sampling detector and pump: leakage into vtune with ss_en low
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sspd.spice
.param vdd=1.8

* SUPPLY AND FILTER NODE
vdd vdd 0 {vdd}
vtune vtune 0 0.9

* TANK AT REST
vtank_p tank_p 0 {vdd}
vtank_n tank_n 0 {vdd}
rtank_p tank_p vcop 50
rtank_n tank_n vcon 50

* CLOCKS
* Held in the track phase, where the hold nodes have a DC path. A running clock only adds
* charge that cancels over each cycle, and a transient cannot resolve 1 pA against it.
vref ref 0 0
vrefb refb 0 {vdd}
rref ref refclk 100
rrefb refb refclkb 100
vclk2g clk 0 0
rclk2g clk clk2g 100

* CONTROLS
ven en 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}
ren en ss_en 1k
rt0 trim0 t0 1k
rt1 trim1 t1 1k
rt2 trim2 t2 1k
rt3 trim3 t3 1k

xsspd vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd 0 sspd

.control
set num_threads=1
dc vtune 0.5 1.3 0.2
if length(v(vtune)) < 5
  echo "dc sweep incomplete"
  quit 1
end

* Positive current flows from sspd into vtune.
let leak = i(vtune)*1e12
let worst = vecmax(abs(leak))
let point = leak[0]
echo "leak_pa_vtune_0p5 = $&point"
let point = leak[1]
echo "leak_pa_vtune_0p7 = $&point"
let point = leak[2]
echo "leak_pa_vtune_0p9 = $&point"
let point = leak[3]
echo "leak_pa_vtune_1p1 = $&point"
let point = leak[4]
echo "leak_pa_vtune_1p3 = $&point"
echo "leak_pa = $&worst"
.endc
.end
