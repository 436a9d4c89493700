* comparator: input-referred offset, hysteresis, decision delay, preamplifier Vbc and lv terminal voltages

* supplies and bias
vcc vcc 0 {vdd}
vlogic vlogic 0 {vdd_logic}
iref vcc ib 100u

* inputs at the output common mode, 25 ohm like the terminated outputs
* Each trial presets the latch with +vpre, decides -vpre, then decides vup
* after a low decision and vdown after a high one, each 3 ns after its step.
* Each decision is read 1.9 ns after its strobe, as the trim logic reads it.
.param vpre = 8
.param vup = 0
.param vdown = 0
vdiff diff 0 pwl(0 {vpre*1m} 2n {vpre*1m} 2.1n {-vpre*1m} 6n {-vpre*1m} 6.1n {vup*1m}
+ 10n {vup*1m} 10.1n {vpre*1m} 14n {vpre*1m} 14.1n {vdown*1m} 18n {vdown*1m} 18.1n {vpre*1m})
bsrcp srcp 0 v=v(vcc)-0.15+0.5*v(diff)
bsrcn srcn 0 v=v(vcc)-0.15-0.5*v(diff)
rsrcp srcp inp 25
rsrcn srcn inn 25

* strobe through 50 ohm, one every 4 ns
vclk clk 0 pulse(0 {vdd_logic} 1n 20p 20p 0.98n 4n)
rclk clk strobe 50

xcmp inp inn strobe dec vcc vlogic 0 ib comparator
xload decbuf dec vlogic 0 sg13g2_buf_1

* normalised logic levels for the measures
bstrobe strobe_n 0 v=v(strobe)/v(vlogic)
bdec dec_n 0 v=v(dec)/v(vlogic)

.option method=gear reltol=1e-4
.control

* preamplifier at the largest input of the search
* The DAC reaches about 70 mV either way of the balanced code (dac_range up
* to 140 mV), so no offset that the trim can act on puts more than that on
* the comparator. We take 100 mV of either sign.
* Loop state is kept in shell variables because every analysis opens a new plot.
set vbc = -9
alterparam vpre = 100
reset
op
  let probe = v(xcmp.bp) - v(xcmp.o1n)
  if probe > $vbc
    set vbc = "$&probe"
  end
  let probe = v(xcmp.bn) - v(xcmp.o1p)
  if probe > $vbc
    set vbc = "$&probe"
  end
  let probe = v(xcmp.o1p) - v(xcmp.o2n)
  if probe > $vbc
    set vbc = "$&probe"
  end
  let probe = v(xcmp.o1n) - v(xcmp.o2p)
  if probe > $vbc
    set vbc = "$&probe"
  end
  let probe = v(xcmp.o2p) - v(xcmp.o3n)
  if probe > $vbc
    set vbc = "$&probe"
  end
  let probe = v(xcmp.o2n) - v(xcmp.o3p)
  if probe > $vbc
    set vbc = "$&probe"
  end
  let probe = v(xcmp.o3p) - v(xcmp.o4n)
  if probe > $vbc
    set vbc = "$&probe"
  end
  let probe = v(xcmp.o3n) - v(xcmp.o4p)
  if probe > $vbc
    set vbc = "$&probe"
  end
alterparam vpre = -100
reset
op
  let probe = v(xcmp.bp) - v(xcmp.o1n)
  if probe > $vbc
    set vbc = "$&probe"
  end
  let probe = v(xcmp.bn) - v(xcmp.o1p)
  if probe > $vbc
    set vbc = "$&probe"
  end
  let probe = v(xcmp.o1p) - v(xcmp.o2n)
  if probe > $vbc
    set vbc = "$&probe"
  end
  let probe = v(xcmp.o1n) - v(xcmp.o2p)
  if probe > $vbc
    set vbc = "$&probe"
  end
  let probe = v(xcmp.o2p) - v(xcmp.o3n)
  if probe > $vbc
    set vbc = "$&probe"
  end
  let probe = v(xcmp.o2n) - v(xcmp.o3p)
  if probe > $vbc
    set vbc = "$&probe"
  end
  let probe = v(xcmp.o3p) - v(xcmp.o4n)
  if probe > $vbc
    set vbc = "$&probe"
  end
  let probe = v(xcmp.o3n) - v(xcmp.o4p)
  if probe > $vbc
    set vbc = "$&probe"
  end

* threshold search
* Seven halvings of the +-8 mV bracket leave 0.125 mV, on the way up (latch
* last low) and on the way down (last high) at once.
set lo_up = -8
set hi_up = 8
set lo_down = -8
set hi_down = 8
set lv = 0
set bad = 0
alterparam vpre = 8
let trial = 0
repeat 7
  let vu = ($lo_up + $hi_up)/2
  let vd = ($lo_down + $hi_down)/2
  set vu = "$&vu"
  set vd = "$&vd"
  alterparam vup = $vu
  alterparam vdown = $vd
  reset
  save v(diff) v(strobe_n) v(dec_n) v(strobe) v(dec) v(vlogic) i(vcc) i(vlogic) v(xcmp.strobe_f) v(xcmp.vlatch)
  save v(xcmp.clk) v(xcmp.clkb) v(xcmp.ln) v(xcmp.lp) v(xcmp.o1) v(xcmp.o2) v(xcmp.q) v(xcmp.qb) v(xcmp.reset) v(xcmp.set) v(xcmp.tail) v(xcmp.x1) v(xcmp.x2)
  tran 10p 19n 0 100p

  meas tran preset_high find v(dec_n) at=2.9n
  meas tran preset_low find v(dec_n) at=6.9n
  meas tran decide_up find v(dec_n) at=10.9n
  meas tran preset_high2 find v(dec_n) at=14.9n
  meas tran decide_down find v(dec_n) at=18.9n
  if preset_high < 0.7
    set bad = 1
  end
  if preset_high2 < 0.7
    set bad = 1
  end
  if preset_low > 0.3
    set bad = 1
  end
  if decide_up > 0.5
    set hi_up = $vu
  else
    set lo_up = $vu
  end
  if decide_down > 0.5
    set hi_down = $vd
  else
    set lo_down = $vd
  end

  * first trial: delay at 8 mV and supply currents
  if $lv = 0
    meas tran tdelay trig v(strobe_n) val=0.5 rise=2 targ v(dec_n) val=0.5 fall=1
    meas tran ivcc avg i(vcc) from=1n to=17n
    meas tran ilogic avg i(vlogic) from=1n to=17n
    let cmp_delay_ps = tdelay*1e12
    let cmp_ivcc_ma = -ivcc*1e3
    let cmp_ilogic_ua = -ilogic*1e6
    set cmp_delay_ps = "$&cmp_delay_ps"
    set cmp_ivcc_ma = "$&cmp_ivcc_ma"
    set cmp_ilogic_ua = "$&cmp_ilogic_ua"
  end

  * largest voltage across any two terminals of an lv device
  let probe = vecmax(abs(v(xcmp.clkb) - v(xcmp.strobe_f)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.clkb)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.strobe_f)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.clkb) - v(xcmp.vlatch)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.strobe_f) - v(xcmp.vlatch)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.clk) - v(xcmp.clkb)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.clk)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.clk) - v(xcmp.vlatch)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.clk) - v(xcmp.tail)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.tail)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.lp) - v(xcmp.x1)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.tail) - v(xcmp.x1)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.x1)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.lp) - v(xcmp.tail)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.lp)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.ln) - v(xcmp.x2)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.tail) - v(xcmp.x2)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.x2)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.ln) - v(xcmp.tail)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.ln)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.x1) - v(xcmp.vlatch)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.clk) - v(xcmp.x1)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.x2) - v(xcmp.vlatch)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.clk) - v(xcmp.x2)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.o1) - v(xcmp.o2)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.o1) - v(xcmp.x1)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.o1)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.o2) - v(xcmp.x1)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.o2)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.o2) - v(xcmp.x2)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.o1) - v(xcmp.x2)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.o1) - v(xcmp.vlatch)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.o2) - v(xcmp.vlatch)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.clk) - v(xcmp.o1)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.clk) - v(xcmp.o2)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.o1) - v(xcmp.set)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.set)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.set) - v(xcmp.vlatch)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.o2) - v(xcmp.reset)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.reset)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.reset) - v(xcmp.vlatch)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.qb) - v(xcmp.set)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.qb)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.q) - v(xcmp.reset)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.q)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.q) - v(xcmp.qb)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.q) - v(xcmp.vlatch)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(xcmp.qb) - v(xcmp.vlatch)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(dec) - v(xcmp.qb)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(dec)))
  if probe > $lv
    set lv = "$&probe"
  end
  let probe = vecmax(abs(v(dec) - v(xcmp.vlatch)))
  if probe > $lv
    set lv = "$&probe"
  end
end

* a threshold outside +-8 mV or a missed preset leaves no figure
if $bad = 0
  let vthreshold_up = ($lo_up + $hi_up)/2
  let vthreshold_down = ($lo_down + $hi_down)/2
  let cmp_offset_mv = 0.5*(vthreshold_up + vthreshold_down)
  let cmp_offset_abs_mv = abs(cmp_offset_mv)
  let cmp_hysteresis_mv = vthreshold_up - vthreshold_down
  echo "cmp_offset_mv = $&cmp_offset_mv"
  echo "cmp_offset_abs_mv = $&cmp_offset_abs_mv"
  echo "cmp_hysteresis_mv = $&cmp_hysteresis_mv"
  echo "cmp_delay_ps = $cmp_delay_ps"
  echo "cmp_ivcc_ma = $cmp_ivcc_ma"
  echo "cmp_ilogic_ua = $cmp_ilogic_ua"
  echo "cmp_lv_max_v = $lv"
  echo "cmp_vbc_max_v = $vbc"
else
  echo "comparator: a preset strobe gave the wrong decision, so the threshold lies outside the search"
end
.endc
.end
