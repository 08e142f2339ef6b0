Rastank oscillator bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/vco.spice
.temp 27
.param vdd=1.8
.param kc=0.79 qc=11
.options method=trap

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib 0 ibias dc 50u

* OSCILLATOR
xvco outp outn vtune b0 b1 b2 a0 a1 a2 ibias vdd 0 vco k={kc} q={qc}

* CONTROLS
vtsrc vtsrc 0 dc 0.9
rtune vtsrc vtune 1k
vb0 b0src 0 dc 0
vb1 b1src 0 dc 0
vb2 b2src 0 dc 0
rb0 b0src b0 1k
rb1 b1src b1 1k
rb2 b2src b2 1k
va0 a0src 0 dc 0
va1 a1src 0 dc 0
va2 a2src 0 dc 1.8
ra0 a0src a0 1k
ra1 a1src a1 1k
ra2 a2src a2 1k

* TANK LOAD
xcmlp1 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ CML input gate, 30 fF inverted
xcmlp2 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcmln1 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcmln2 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cw_sspd_p outp 0 25f $ estimated wiring
cw_sspd_n outn 0 25f $ estimated wiring
cw_amp_p outp 0 10f $ estimated wiring
cw_amp_n outn 0 10f $ estimated wiring
cw_tank_p outp 0 20f $ estimated wiring
cw_tank_n outn 0 20f $ estimated wiring

* AC PROBE
iprobe_p 0 outp dc 0 ac 0.5
iprobe_n 0 outn dc 0 ac -0.5

.ic v(outp)={vdd+0.02} v(outn)={vdd-0.02}

.control
set num_threads=1
set fail = 0
let fres = vector(40)
let swres = vector(40)
let ires = vector(40)

* BAND AND VTUNE SWEEP
set idx = 0
foreach band 0 1 2 3 4 5 6 7
  let bit0 = 1.8*($band % 2)
  let bit1 = 1.8*(floor($band/2) % 2)
  let bit2 = 1.8*(floor($band/4) % 2)
  alter vb0 dc = bit0
  alter vb1 dc = bit1
  alter vb2 dc = bit2
  foreach tag 5 7 9 11 13
    let vt = $tag/10
    alter vtsrc dc = vt
    tran 5p 10n 0 5p
    let vd = v(outp)-v(outn)
    let ta = -1
    let tb = -1
    let vhi = -1
    let vlo = -1
    let idd = 1
    meas tran ta when vd=0 rise=1 td=6n
    meas tran tb when vd=0 rise=13 td=6n
    meas tran vhi max v(outp) from=6n to=10n
    meas tran vlo min v(outp) from=6n to=10n
    meas tran idd avg i(vdd) from=6n to=10n
    if ta < 0 | tb < 0 | vhi < 0 | vlo < 0 | idd > 0
      echo "measure failed at band $band vtune $&vt"
      set fail = 1
    else
      let f = 12/(tb-ta)
      let const.fres[$idx] = f
      let const.swres[$idx] = (vhi-vlo)/2
      let const.ires[$idx] = -idd
      if $tag < 10
        echo "f_b{$band}_v0{$tag} = $&f"
      else
        echo "f_b{$band}_v{$tag} = $&f"
      end
    end
    destroy all
    let idx = $idx + 1
    set idx = "$&idx"
  end
end

* TUNING FIGURES
if $fail = 0
  let spanmin = 100
  let kdevmax = 0
  let overlapmin = 100
  let stepmin = 100
  let stepmax = 0
  let best = 0
  let bestdist = 1e12
  let b = 0
  while b < 8
    let i0 = 5*b
    let f05 = fres[i0]
    let f09 = fres[i0+2]
    let f13 = fres[i0+4]
    let kmean = (f13-f05)/0.8
    let kdev = 0
    let j = 0
    while j < 4
      let kseg = (fres[i0+j+1]-fres[i0+j])/0.2
      let dev = abs(kseg/kmean-1)*100
      if dev > kdev
        let kdev = dev
      end
      let j = j + 1
    end
    let span = (f13-f05)/f09*100
    let kmhz = kmean/1e6
    let sw = swres[i0+2]
    echo "kvco_b{$&b}_mhz_per_v = $&kmhz"
    echo "kvco_dev_b{$&b}_pct = $&kdev"
    echo "span_b{$&b}_pct = $&span"
    echo "swing_b{$&b}_v = $&sw"
    if span < spanmin
      let spanmin = span
    end
    if kdev > kdevmax
      let kdevmax = kdev
    end
    if abs(f09-4e9) < bestdist
      let bestdist = abs(f09-4e9)
      let best = b
    end
    if b < 7
      let i1 = i0+5
      let step = (f09/fres[i1+2]-1)*100
      let narrow = f13-f05
      if fres[i1+4]-fres[i1] < narrow
        let narrow = fres[i1+4]-fres[i1]
      end
      let overlap = (fres[i1+4]-f05)/narrow*100
      if step < stepmin
        let stepmin = step
      end
      if step > stepmax
        let stepmax = step
      end
      if overlap < overlapmin
        let overlapmin = overlap
      end
    end
    let b = b + 1
  end
  let flow = vecmin(fres)/1e9
  let fhigh = vecmax(fres)/1e9
  echo "f_low_ghz = $&flow"
  echo "f_high_ghz = $&fhigh"
  echo "span_min_pct = $&spanmin"
  echo "kvco_dev_max_pct = $&kdevmax"
  echo "step_min_pct = $&stepmin"
  echo "step_max_pct = $&stepmax"
  echo "overlap_min_pct = $&overlapmin"

* Band and vtune that give 4.000 GHz, by linear interpolation in the nearest band
  let i0 = 5*best
  let vpre = -1
  let j = 0
  while j < 4
    if fres[i0+j] <= 4e9 & fres[i0+j+1] > 4e9
      let vpre = 0.5+0.2*j+0.2*(4e9-fres[i0+j])/(fres[i0+j+1]-fres[i0+j])
    end
    let j = j + 1
  end
  echo "preset_band = $&best"
  echo "preset_vtune_v = $&vpre"
  let swnom = swres[17]
  let iddnom = ires[17]*1e3
  echo "swing_v = $&swnom"
  echo "idd_ma = $&iddnom"
end

* TAIL TRIM ENDS, BAND 3 AT 0.9 V
alter vb0 dc = 1.8
alter vb1 dc = 1.8
alter vb2 dc = 0
alter vtsrc dc = 0.9
foreach code 0 7
  let a0v = 1.8*($code % 2)
  let a1v = 1.8*(floor($code/2) % 2)
  let a2v = 1.8*(floor($code/4) % 2)
  alter va0 dc = a0v
  alter va1 dc = a1v
  alter va2 dc = a2v
  tran 5p 10n 0 5p
  let vhi = -1
  let vlo = -1
  let idd = 1
  meas tran vhi max v(outp) from=6n to=10n
  meas tran vlo min v(outp) from=6n to=10n
  meas tran idd avg i(vdd) from=6n to=10n
  if vhi < 0 | vlo < 0 | idd > 0
    echo "measure failed at tail code $code"
    set fail = 1
  else
    let sw = (vhi-vlo)/2
    let iddma = -idd*1e3
    echo "swing_a{$code}_v = $&sw"
    echo "idd_a{$code}_ma = $&iddma"
  end
  destroy all
end

* COUPLING SWEEP, BAND 3 AT 0.9 V
foreach kk 0.65 0.5
  alterparam kc = $kk
  reset
  alter vb0 dc = 1.8
  alter vb1 dc = 1.8
  alter vb2 dc = 0
  alter vtsrc dc = 0.9
  alter va0 dc = 0
  alter va1 dc = 0
  alter va2 dc = 1.8
  tran 5p 10n 0 5p
  let vd = v(outp)-v(outn)
  let ta = -1
  let tb = -1
  let vhi = -1
  let vlo = -1
  meas tran ta when vd=0 rise=1 td=6n
  meas tran tb when vd=0 rise=13 td=6n
  meas tran vhi max v(outp) from=6n to=10n
  meas tran vlo min v(outp) from=6n to=10n
  if ta < 0 | tb < 0 | vhi < 0 | vlo < 0
    echo "measure failed at k $kk"
    set fail = 1
  else
    let f = 12/(tb-ta)
    let sw = (vhi-vlo)/2
    let kname = 100*$kk
    echo "f_k0{$&kname} = $&f"
    echo "swing_k0{$&kname}_v = $&sw"
  end
  destroy all
end

* TANK MODES WITH THE PAIR OFF
foreach kk 0.79 0.5 0.3
  alterparam kc = $kk
  reset
  alter iib dc = 0
  alter vb0 dc = 1.8
  alter vb1 dc = 1.8
  alter vb2 dc = 1.8
  alter vtsrc dc = 0.5
  ac lin 1401 2e9 16e9
  let zm = mag(v(outp)-v(outn))
  let flo = -1
  let zlo = -1
  meas ac flo max_at zm from=2e9 to=5.2e9
  meas ac zlo max zm from=2e9 to=5.2e9
  let fsplit = 1.1*flo
  let dz = deriv(zm)
  let fup = -1
  meas ac fup when dz=0 fall=1 from=$&fsplit to=16e9
  let zup = -1
  if fup > 0
    meas ac zup find zm at=$&fup
  end
  if flo < 0 | fup < 0 | zup < 0
    echo "measure failed in mode search at k $kk"
    set fail = 1
  else
    let kname = 100*$kk
    let fupg = fup/1e9
    let zratio = zlo/zup
    echo "f_upper_k0{$&kname}_ghz = $&fupg"
    echo "z_lower_over_upper_k0{$&kname} = $&zratio"
  end
  destroy all
end

* SMALL-SIGNAL LOOP GAIN, Q 10
foreach band 3 7
  alterparam kc = 0.79
  alterparam qc = 10
  reset
  let bit0 = 1.8*($band % 2)
  let bit1 = 1.8*(floor($band/2) % 2)
  let bit2 = 1.8*(floor($band/4) % 2)
  alter vb0 dc = bit0
  alter vb1 dc = bit1
  alter vb2 dc = bit2
  alter vtsrc dc = 0.9
  alter va0 dc = 0
  alter va1 dc = 0
  alter va2 dc = 1.8
  ac lin 801 3e9 5e9
  let gm = @m.xvco.xm1.msky130_fd_pr__nfet_01v8[gm]
  let yd = 0.5/(v(outp)-v(outn))
  let yim = imag(yd)
  let yre = real(yd)
  let f0 = -1
  meas ac f0 when yim=0 cross=1
  if f0 < 0
    echo "measure failed in loop gain at band $band"
    set fail = 1
  else
    meas ac gnet find yre at=$&f0
    let gain = (gm/2)/(gnet+gm/2)
    let gmms = gm*1e3
    echo "gm_pair_ms = $&gmms"
    echo "loop_gain_q10_b{$band} = $&gain"
  end
  destroy all
end

* START-UP WITH Q 10, BAND 7
alterparam qc = 10
reset
alter vb0 dc = 1.8
alter vb1 dc = 1.8
alter vb2 dc = 1.8
alter vtsrc dc = 0.9
tran 5p 15n 0 5p
let vhi = -1
let vlo = -1
meas tran vhi max v(outp) from=11n to=15n
meas tran vlo min v(outp) from=11n to=15n
if vhi < 0 | vlo < 0
  echo "measure failed at start-up with q 10"
  set fail = 1
else
  let sw = (vhi-vlo)/2
  echo "swing_q10_b7_v = $&sw"
end
destroy all

* DEVICE STRESS AT 1.89 V, BAND 0, VTUNE 0.5, NOMINAL TAIL
alterparam qc = 11
alterparam vdd = 1.89
reset
alter vtsrc dc = 0.5
* Keep only 6 to 10 ns so that the start-up kick of the initial condition is not counted as stress
tran 5p 10n 6n 5p
let sv = vector(74)
let sv[0] = vecmax(abs(v(xvco.sec_n)-v(xvco.sec_p)))
let sv[1] = vecmax(abs(v(xvco.sec_p)))
let sv[2] = vecmax(abs(v(xvco.sec_n)))
let sv[3] = vecmax(abs(v(outn)-v(outp)))
let sv[4] = vecmax(abs(v(outp)-v(xvco.tail)))
let sv[5] = vecmax(abs(v(outn)-v(xvco.tail)))
let sv[6] = vecmax(abs(v(outp)-v(xvco.vg_p0)))
let sv[7] = vecmax(abs(v(vtune)-v(xvco.vg_p0)))
let sv[8] = vecmax(abs(v(xvco.vg_p0)))
let sv[9] = vecmax(abs(v(vtune)))
let sv[10] = vecmax(abs(v(xvco.tap8)-v(xvco.vg_p0)))
let sv[11] = vecmax(abs(v(xvco.tap8)))
let sv[12] = vecmax(abs(v(outn)-v(xvco.vg_n0)))
let sv[13] = vecmax(abs(v(vtune)-v(xvco.vg_n0)))
let sv[14] = vecmax(abs(v(xvco.vg_n0)))
let sv[15] = vecmax(abs(v(xvco.tap8)-v(xvco.vg_n0)))
let sv[16] = vecmax(abs(v(outp)-v(xvco.vg_p1)))
let sv[17] = vecmax(abs(v(vtune)-v(xvco.vg_p1)))
let sv[18] = vecmax(abs(v(xvco.vg_p1)))
let sv[19] = vecmax(abs(v(xvco.tap10)-v(xvco.vg_p1)))
let sv[20] = vecmax(abs(v(xvco.tap10)))
let sv[21] = vecmax(abs(v(outn)-v(xvco.vg_n1)))
let sv[22] = vecmax(abs(v(vtune)-v(xvco.vg_n1)))
let sv[23] = vecmax(abs(v(xvco.vg_n1)))
let sv[24] = vecmax(abs(v(xvco.tap10)-v(xvco.vg_n1)))
let sv[25] = vecmax(abs(v(outp)-v(xvco.vg_p2)))
let sv[26] = vecmax(abs(v(vtune)-v(xvco.vg_p2)))
let sv[27] = vecmax(abs(v(xvco.vg_p2)))
let sv[28] = vecmax(abs(v(xvco.tap12)-v(xvco.vg_p2)))
let sv[29] = vecmax(abs(v(xvco.tap12)))
let sv[30] = vecmax(abs(v(outn)-v(xvco.vg_n2)))
let sv[31] = vecmax(abs(v(vtune)-v(xvco.vg_n2)))
let sv[32] = vecmax(abs(v(xvco.vg_n2)))
let sv[33] = vecmax(abs(v(xvco.tap12)-v(xvco.vg_n2)))
let sv[34] = vecmax(abs(v(outp)-v(xvco.vg_p3)))
let sv[35] = vecmax(abs(v(vtune)-v(xvco.vg_p3)))
let sv[36] = vecmax(abs(v(xvco.vg_p3)))
let sv[37] = vecmax(abs(v(xvco.tap15)-v(xvco.vg_p3)))
let sv[38] = vecmax(abs(v(xvco.tap15)))
let sv[39] = vecmax(abs(v(outn)-v(xvco.vg_n3)))
let sv[40] = vecmax(abs(v(vtune)-v(xvco.vg_n3)))
let sv[41] = vecmax(abs(v(xvco.vg_n3)))
let sv[42] = vecmax(abs(v(xvco.tap15)-v(xvco.vg_n3)))
let sv[43] = vecmax(abs(v(outp)-v(xvco.bk_p0)))
let sv[44] = vecmax(abs(v(outn)-v(xvco.bk_n0)))
let sv[45] = vecmax(abs(v(b0)-v(xvco.bk_p0)))
let sv[46] = vecmax(abs(v(xvco.bk_n0)-v(xvco.bk_p0)))
let sv[47] = vecmax(abs(v(xvco.bk_p0)))
let sv[48] = vecmax(abs(v(b0)-v(xvco.bk_n0)))
let sv[49] = vecmax(abs(v(b0)))
let sv[50] = vecmax(abs(v(xvco.bk_n0)))
let sv[51] = vecmax(abs(v(xvco.bk_p0)-v(xvco.tap4)))
let sv[52] = vecmax(abs(v(xvco.tap4)))
let sv[53] = vecmax(abs(v(xvco.bk_n0)-v(xvco.tap4)))
let sv[54] = vecmax(abs(v(outp)-v(xvco.bk_p1)))
let sv[55] = vecmax(abs(v(outn)-v(xvco.bk_n1)))
let sv[56] = vecmax(abs(v(b1)-v(xvco.bk_p1)))
let sv[57] = vecmax(abs(v(xvco.bk_n1)-v(xvco.bk_p1)))
let sv[58] = vecmax(abs(v(xvco.bk_p1)))
let sv[59] = vecmax(abs(v(b1)-v(xvco.bk_n1)))
let sv[60] = vecmax(abs(v(b1)))
let sv[61] = vecmax(abs(v(xvco.bk_n1)))
let sv[62] = vecmax(abs(v(xvco.bk_p1)-v(xvco.tap4)))
let sv[63] = vecmax(abs(v(xvco.bk_n1)-v(xvco.tap4)))
let sv[64] = vecmax(abs(v(outp)-v(xvco.bk_p2)))
let sv[65] = vecmax(abs(v(outn)-v(xvco.bk_n2)))
let sv[66] = vecmax(abs(v(b2)-v(xvco.bk_p2)))
let sv[67] = vecmax(abs(v(xvco.bk_n2)-v(xvco.bk_p2)))
let sv[68] = vecmax(abs(v(xvco.bk_p2)))
let sv[69] = vecmax(abs(v(b2)-v(xvco.bk_n2)))
let sv[70] = vecmax(abs(v(b2)))
let sv[71] = vecmax(abs(v(xvco.bk_n2)))
let sv[72] = vecmax(abs(v(xvco.bk_p2)-v(xvco.tap4)))
let sv[73] = vecmax(abs(v(xvco.bk_n2)-v(xvco.tap4)))
let stressv = vecmax(sv)
let tailmin = -1
let vhi = -1
let vlo = -1
meas tran tailmin min v(xvco.tail) from=6n to=10n
meas tran vhi max v(outp) from=6n to=10n
meas tran vlo min v(outp) from=6n to=10n
if tailmin < 0 | vhi < 0
  echo "measure failed in stress run"
  set fail = 1
else
  let sw = (vhi-vlo)/2
  echo "stress_v = $&stressv"
  echo "tail_min_v = $&tailmin"
  echo "swing_stress_v = $&sw"
end

if $fail = 1
  echo "BENCH FAILED"
end
.endc
.end
