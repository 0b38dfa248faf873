yarrow-duplex clock path: forwarded clock through the clock wire into clk_path, every delay code
.include $ROOT/spice/channel.spice
.include $ROOT/spice/clk_path.spice

* SUPPLY
vdd vdd 0 {vdd}

* FAR CLOCK
* The far driver rests at its quiet level (vdd/2) and then sends 1010 at 1.25 Gb/s
* through 50 ohm with 50 ps edges, so the AC-coupled receiver starts centred.
vfar far_s 0 pwl(0 {vdd/2} 0.5n {vdd/2} 0.525n {vdd} 1.3n {vdd} 1.35n 0 2.1n 0 2.15n {vdd} 2.9n {vdd}) r=1.3n
rfar far_s far 50
xwire far pad wire

* DELAY CODE
* Code 0 for the first 8 ns, then codes 0 to 63, one every 3.2 ns. The control
* section later holds the code found for half a UI.
.param hold=8n window=3.2n ui=0.8n
.csparam hold={hold}
.csparam window={window}
.csparam ui={ui}
vcode5 code5_s 0 pulse(0 {vdd} {hold + 32 * window - 25p} 50p 50p {32 * window - 50p} {64 * window})
vcode4 code4_s 0 pulse(0 {vdd} {hold + 16 * window - 25p} 50p 50p {16 * window - 50p} {32 * window})
vcode3 code3_s 0 pulse(0 {vdd} {hold + 8 * window - 25p} 50p 50p {8 * window - 50p} {16 * window})
vcode2 code2_s 0 pulse(0 {vdd} {hold + 4 * window - 25p} 50p 50p {4 * window - 50p} {8 * window})
vcode1 code1_s 0 pulse(0 {vdd} {hold + 2 * window - 25p} 50p 50p {2 * window - 50p} {4 * window})
vcode0 code0_s 0 pulse(0 {vdd} {hold + window - 25p} 50p 50p {window - 50p} {2 * window})
rcode5 code5_s code5 1k
rcode4 code4_s code4 1k
rcode3 code3_s code3 1k
rcode2 code2_s code2 1k
rcode1 code1_s code1 1k
rcode0 code0_s code0 1k

* PATH AND ITS LOADS
xpath pad code5 code4 code3 code2 code1 code0 ck0 ck1 ck2 ck3 wck vdd 0 clk_path
* slicer clock input on every phase, des4 clock pins on ck0 and ck2, core clock pin on wck
cslicer0 ck0 0 6f
cslicer1 ck1 0 6f
cslicer2 ck2 0 6f
cslicer3 ck3 0 6f
cdes0 ck0 0 10f
cdes2 ck2 0 10f
ccore wck 0 10f

.control
set num_threads=1

* CODE SWEEP
* Each code is read from the last even-phase edge of its window, which left the
* pad at least 0.5 ns after the code changed at every corner.
let stop = hold + 64 * window
tran 5p $&stop
let level = v(vdd)[0]
let half = level / 2
set level = "$&level"
set half = "$&half"
let failed = 0

* FIXED DELAY
* Code 0, every phase from the pad crossing before it (the whole path is under 1 UI).
let start = hold - 4 * ui
let fixed = 0
foreach phase 0 1 2 3
  let edge = -1
  let source = -1
  meas tran edge when v(ck$phase)=$half rise=last from=$&start to=$&hold > /dev/null
  let before = edge - ui
  meas tran source when v(pad)=$half cross=last from=$&before to=$&edge > /dev/null
  if edge < 0 or source < 0
    let failed = 1
  end
  let fixed = fixed + (edge - source) / 4
end

* DELAY AT EVERY CODE
* Pad crossings are one UI apart. Each code looks for its source crossing half a UI
* either side of where the previous code's delay puts it.
let delays = vector(64)
let last = fixed
let code = 0
while code < 64
  let stop = hold + (code + 1) * window
  let start = stop - window
  let even = -1
  let odd = -1
  let source = -1
  meas tran even when v(ck0)=$half rise=last from=$&start to=$&stop > /dev/null
  meas tran odd when v(ck2)=$half rise=last from=$&start to=$&stop > /dev/null
  let edge = even
  if odd > edge
    let edge = odd
  end
  let early = edge - last - ui / 2
  let late = edge - last + ui / 2
  meas tran source when v(pad)=$half cross=last from=$&early to=$&late > /dev/null
  if edge < 0 or source < 0
    let failed = 1
  end
  let delays[code] = edge - source
  let last = delays[code]
  let code = code + 1
end

* RANGE, STEPS AND THE CODE NEAREST HALF A UI
let steps = delays[1,63] - delays[0,62]
let span = delays[63] - delays[0]
let largest = vecmax(steps)
let smallest = vecmin(steps)
let distance = abs(delays - 400e-12)
let nearest = vecmin(distance)
let chosen = 0
let code = 0
while code < 64
  if distance[code] = nearest
    let chosen = code
  end
  let shown = delays[code] * 1e12
  echo "code $&code: delay $&shown ps"
  let code = code + 1
end
let fixed = fixed * 1e12
let span = span * 1e12
let largest = largest * 1e12
let smallest = smallest * 1e12
set sweep_failed = "$&failed"
set fixed = "$&fixed"
set span = "$&span"
set largest = "$&largest"
set smallest = "$&smallest"
set chosen = "$&chosen"

* TARGET CODE, STEADY
let weight = 2^vector(6)
let value = (floor(chosen / weight) - 2 * floor(chosen / (2 * weight))) * level
let value0 = value[0]
let value1 = value[1]
let value2 = value[2]
let value3 = value[3]
let value4 = value[4]
let value5 = value[5]
alter @vcode0[pulse] = [ $&value0 $&value0 0 50p 50p 1n 2n ]
alter @vcode1[pulse] = [ $&value1 $&value1 0 50p 50p 1n 2n ]
alter @vcode2[pulse] = [ $&value2 $&value2 0 50p 50p 1n 2n ]
alter @vcode3[pulse] = [ $&value3 $&value3 0 50p 50p 1n 2n ]
alter @vcode4[pulse] = [ $&value4 $&value4 0 50p 50p 1n 2n ]
alter @vcode5[pulse] = [ $&value5 $&value5 0 50p 50p 1n 2n ]
tran 5p 32n
let failed = 0

* DELAY, PHASES AND DUTY CYCLE AT THE TARGET CODE
let stop = 32e-9
let start = stop - 3.2e-9
let times = vector(4)
let dclk = 0
foreach phase 0 1 2 3
  let edge = -1
  let source = -1
  meas tran edge when v(ck$phase)=$half rise=last from=$&start to=$&stop > /dev/null
  let before = edge - ui
  meas tran source when v(pad)=$half cross=last from=$&before to=$&edge > /dev/null
  if edge < 0 or source < 0
    let failed = 1
  end
  let times[$phase] = edge
  let dclk = dclk + (edge - source) / 4
end
let offsets = times - times[0]
let offsets = offsets - 3.2e-9 * floor(offsets / 3.2e-9)
let phase_err = vecmax(abs(offsets - vector(4) * ui))

* duty cycle of ck at the divider input
let rise = -1
let fall = -1
let late = stop - 1.6e-9
meas tran rise when v(xpath.ck)=$half rise=last from=$&start to=$&late > /dev/null
meas tran fall when v(xpath.ck)=$half fall=1 from=$&rise to=$&stop > /dev/null
let dcd = abs(fall - rise - ui) / (2 * ui) * 100

* ck0 must keep 3.2 ns and wck 12.8 ns
let ck0_last = -1
let ck0_before = -1
let word_last = -1
let word_before = -1
meas tran ck0_last when v(ck0)=$half rise=last from=$&start to=$&stop > /dev/null
let early = ck0_last - 1n
meas tran ck0_before when v(ck0)=$half rise=last from=8n to=$&early > /dev/null
meas tran word_last when v(wck)=$half rise=last from=16n to=$&stop > /dev/null
let early = word_last - 1n
meas tran word_before when v(wck)=$half rise=last from=2n to=$&early > /dev/null
if rise < 0 or fall < 0 or ck0_before < 0 or word_before < 0
  let failed = 1
end
if abs(ck0_last - ck0_before - 3.2e-9) > 10e-12
  let failed = 1
end

* FIGURES
let dclk = dclk * 1e12
let phase_err = phase_err * 1e12
let word_period = (word_last - word_before) * 1e9
if failed = 0 and $sweep_failed = 0
  echo "fixed_delay_ps = $fixed"
  echo "range_ps = $span"
  echo "step_max_ps = $largest"
  echo "step_min_ps = $smallest"
  echo "code_for_400 = $chosen"
  echo "dclk_ps = $&dclk"
  echo "dcd_pct = $&dcd"
  echo "phase_err_ps = $&phase_err"
  echo "wck_period_ns = $&word_period"
else
  echo "clock path bench: a measurement failed, no figures"
end
.endc
.end
