* trim drift: the code found at one temperature end, read at the other
.include bench/fixture.spice
.include bench/dut.spice
.include cells/tia.spice
iph 0 pdj dc 0
* operating-point aids, as in the dac_reach testbench
.option method=gear reltol=1e-4 itl1=300
* Newton from the starting guess never converges here, so the operating points go straight to gmin
* stepping. That halved the run time and gave the same figures.
.option noopiter
.nodeset v(xdut.xbias.hd1)=0.8 v(xdut.xbias.hd2)=1.6

* The search reads OUTP - OUTN at the operating point, keeping a trial bit while the output is
* still positive, in the SAR's order. The comparator is left out, so its offset is not in the figure.
.control
op
let logic_high = v(vdd_logic)
set high = "$&logic_high"
let vbe_corner_v = v(xdut.xbias.hd1)
print vbe_corner_v

* operating points met so far, 64 codes at -10 C then 64 at 100 C
* An operating point depends only on the code and the temperature, so each one is simulated once
* and read back from these vectors of the first plot when the search or a read meets it again.
let seen = vector(128) * 0
let seen_mv = vector(128) * 0
let seen_vbe = vector(128) * 0
* the operating point above, code 100000 at the corner's own temperature
set slot = -1
if $temp = -10
  set slot = 32
end
if $temp = 100
  set slot = 96
end
if $slot >= 0
  let op1.seen[$slot] = 1
  let op1.seen_mv[$slot] = (v(outp) - v(outn)) * 1e3
  let op1.seen_vbe[$slot] = v(xdut.xbias.hd1)
end

foreach first -10 100
  if $first < 0
    set second = 100
    set first_base = 0
    set second_base = 64
  else
    set second = -10
    set first_base = 64
    set second_base = 0
  end

  * search at the first end
  option temp=$first
  set code = 0
  foreach bit 32 16 8 4 2 1
    let trial = $code + $bit
    let slot = $first_base + trial
    set trial = "$&trial"
    set slot = "$&slot"
    if op1.seen[$slot] = 0
      alter vcode0 dc = $high * (floor($trial/1) - 2*floor($trial/2))
      alter vcode1 dc = $high * (floor($trial/2) - 2*floor($trial/4))
      alter vcode2 dc = $high * (floor($trial/4) - 2*floor($trial/8))
      alter vcode3 dc = $high * (floor($trial/8) - 2*floor($trial/16))
      alter vcode4 dc = $high * (floor($trial/16) - 2*floor($trial/32))
      alter vcode5 dc = $high * floor($trial/32)
      op
      let op1.seen[$slot] = 1
      let op1.seen_mv[$slot] = (v(outp) - v(outn)) * 1e3
      let op1.seen_vbe[$slot] = v(xdut.xbias.hd1)
    end
    if op1.seen_mv[$slot] > 0
      set code = $trial
    end
  end

  * the found code at both ends
  foreach base $first_base $second_base
    let slot = $base + $code
    set slot = "$&slot"
    if op1.seen[$slot] = 0
      if $base = $first_base
        option temp=$first
      else
        option temp=$second
      end
      alter vcode0 dc = $high * (floor($code/1) - 2*floor($code/2))
      alter vcode1 dc = $high * (floor($code/2) - 2*floor($code/4))
      alter vcode2 dc = $high * (floor($code/4) - 2*floor($code/8))
      alter vcode3 dc = $high * (floor($code/8) - 2*floor($code/16))
      alter vcode4 dc = $high * (floor($code/16) - 2*floor($code/32))
      alter vcode5 dc = $high * floor($code/32)
      op
      let op1.seen[$slot] = 1
      let op1.seen_mv[$slot] = (v(outp) - v(outn)) * 1e3
      let op1.seen_vbe[$slot] = v(xdut.xbias.hd1)
    end
  end
  let slot = $first_base + $code
  set slot = "$&slot"
  let trimmed = op1.seen_mv[$slot]
  let vbe_first = op1.seen_vbe[$slot]
  let slot = $second_base + $code
  set slot = "$&slot"
  let moved = op1.seen_mv[$slot]
  let vbe_second = op1.seen_vbe[$slot]
  set trimmed_mv = "$&trimmed"
  set moved_mv = "$&moved"
  set vbe_first_v = "$&vbe_first"
  set vbe_second_v = "$&vbe_second"
  if $first < 0
    set cold_code = $code
    set cold_trimmed_mv = $trimmed_mv
    set cold_trim_hot_read_mv = $moved_mv
    set vbe_cold_v = $vbe_first_v
    set vbe_hot_v = $vbe_second_v
  else
    set hot_code = $code
    set hot_trimmed_mv = $trimmed_mv
    set hot_trim_cold_read_mv = $moved_mv
  end
end

* figures
let code_cold_trim = $cold_code
let code_hot_trim = $hot_code
let offset_cold_trim_mv = $cold_trimmed_mv
let offset_hot_trim_mv = $hot_trimmed_mv
let offset_cold_trim_hot_mv = $cold_trim_hot_read_mv
let offset_hot_trim_cold_mv = $hot_trim_cold_read_mv
let vbe_cold_v = $vbe_cold_v
let vbe_hot_v = $vbe_hot_v
let drift_offset_mv = abs(offset_cold_trim_hot_mv)
if abs(offset_hot_trim_cold_mv) > drift_offset_mv
  let drift_offset_mv = abs(offset_hot_trim_cold_mv)
end
print vbe_cold_v vbe_hot_v code_cold_trim code_hot_trim offset_cold_trim_mv offset_hot_trim_mv
print offset_cold_trim_hot_mv offset_hot_trim_cold_mv drift_offset_mv
.endc
