yarrow-duplex slicer input capacitance at 1 GHz and input-referred noise
* The capacitances are echoed by the deck itself. duplex.slicer reads the noise spectra
* noise0.txt, noise1.txt and noise2.txt at 0.25, 0.6 and 0.95 V.

.include $ROOT/benches/slicer_trial.inc

vdd vdd 0 {vdd}

* SLICERS FOR THE CAPACITANCE
* One slicer with its pad input driven, one with its ref input driven, clocks from a
* static level that the control section sets to reset and to evaluation.
vcclk cclk 0 0
vccm ccm 0 0.6
vcinp cinp 0 dc 0.6 ac 1
vcinn cinn 0 dc 0.6 ac 1
icref1 vdd cref1 12.5u
icref2 vdd cref2 12.5u
xcp cinp ccm cclk vdd 0 0 0 0 0 vdd 0 0 0 0 0 cref1 cq1 cqb1 vdd 0 slicer
xcn ccm cinn cclk vdd 0 0 0 0 0 vdd 0 0 0 0 0 cref2 cq2 cqb2 vdd 0 slicer

* CLOCKED TRIALS FOR THE INTEGRATION WINDOW
* Trials 0, 1 and 2 at 0.25, 0.6 and 0.95 V with pad on ref.
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc loc_s ckl 50
xdiv ckl ck0 ck1 ck2 ck3 wck vdd 0 clk_div
xcw wck 0 cparasitic C=10f
xd0 ck0 vdd 0 des4_clock
xd2 ck2 vdd 0 des4_clock
xl3 ck3 vdd 0 slicer_clock
vmid32 code 0 32
vw0 w0 0 0.25
xt0 ck0 w0 w0 code code q0 qb0 vdd 0 trial
xq0 q0 vdd 0 des4_input
vw1 w1 0 0.6
xt1 ck1 w1 w1 code code q1 qb1 vdd 0 trial
xq1 q1 vdd 0 des4_input
vw2 w2 0 0.95
xt2 ck2 w2 w2 code code q2 qb2 vdd 0 trial
xq2 q2 vdd 0 des4_input

* FROZEN SLICER FOR THE NOISE
* Clock held high. The integrating nodes, the folding nodes and the latch outputs each hang
* on 1 kH from a source that the control section sets to its voltage half way through the
* window, so the operating point is that of mid-integration and the nodes integrate freely
* above 1 MHz.
vnck nck 0 {vdd}
vnp np_s 0 dc 0.6 ac 1
vnr nr_s 0 0.6
xn nck np_s nr_s code code nq nqb vdd 0 trial
vna na 0 0.6
vnb nb 0 0.6
vnc nc 0 0.6
vnd nd 0 0.6
vnoa noa 0 0
vnob nob 0 0
lna xn.xs.da na 1k
lnb xn.xs.db nb 1k
lnc xn.xs.fa nc 1k
lnd xn.xs.fb nd 1k
lnoa xn.xs.oa noa 1k
lnob xn.xs.ob nob 1k

.csparam supply={vdd}

.control
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames

* INPUT CAPACITANCE AT 1 GHZ
* Largest over reset and evaluation and over the three common modes, each input alone.
* Every ac run makes a new plot, so the running figures are kept in variables.
let level = supply
set rail = "$&level"
let windows = vector(3)*0
set windows_found = 0
let frozen = vector(18)*0
compose modes values 0.25 0.6 0.95
set worst_p = 0
set worst_n = 0
set failures = 0
foreach state 0 1
  let level = $state*$rail
  alter vcclk dc = $&level
  foreach mode 0.25 0.6 0.95
    alter vccm dc = $mode
    alter vcinp dc = $mode
    alter vcinn dc = $mode
    ac lin 1 1e9 1e9
    let cp = imag(-i(vcinp))/(2*pi*1e9)
    let cn = imag(-i(vcinn))/(2*pi*1e9)
    if cp le 0 or cn le 0
      let count = $failures + 1
      set failures = "$&count"
    end
    if cp gt $worst_p
      set worst_p = "$&cp"
    end
    if cn gt $worst_n
      set worst_n = "$&cn"
    end
  end
end
if $failures = 0
  let value = $worst_p*1e15
  echo "input_cap_inp_ff = $&value"
  let value = $worst_n*1e15
  echo "input_cap_inn_ff = $&value"
else
  echo "slicer: $failures input capacitance readings not positive"
end

* INTEGRATION WINDOW
* It opens at the clock's mid-rail crossing and closes when the common mode of da and db
* has fallen by half the supply. Both pairs sum onto da and db at every level.
* The frozen slicer's clamps are shorted for the transient, where 1 kH makes it stiff.
foreach clamp lna lnb lnc lnd lnoa lnob
  alter $clamp = 1e-12
end
tran 5p 6.6n 0 10p
let half = $rail/2
* A failed measure keeps its old value, so each starts from one that fails the window.
foreach k 0 1 2
  let middle = (v(xt{$k}.xs.da) + v(xt{$k}.xs.db))/2
  let opens = -1
  let start = -1
  let closes = -1
  meas tran opens when v(ck$k)=$&half rise=2
  meas tran start find middle at=$&opens
  let target = start - half
  meas tran closes when middle=$&target cross=1 from=$&opens
  if opens gt 0 and start gt half and closes gt opens
    let count = $windows_found + 1
    set windows_found = "$&count"
  end
  let windows[$k] = closes - opens
  let at = opens + windows[$k]/2
  let n = 0
  foreach node da db fa fb oa ob
    meas tran level find v(xt{$k}.xs.$node) at=$&at
    let frozen[6*$k + n] = level
    let n = n + 1
  end
end

* NOISE OF THE FROZEN SLICER
* ngspice gives the noise density at the pair's nodes referred to the pad source, which
* duplex.slicer integrates over the window's sinc-squared response. This estimates the
* decision's rms noise, because the real window does not sit at one operating point.
foreach clamp lna lnb lnc lnd lnoa lnob
  alter $clamp = 1e3
end
foreach k 0 1 2
  let level = modes[$k]
  alter vnp dc = $&level
  alter vnr dc = $&level
  let n = 0
  foreach source vna vnb vnc vnd vnoa vnob
    let level = frozen[6*$k + n]
    alter $source dc = $&level
    let n = n + 1
  end
  noise v(xn.xs.da,xn.xs.db) vnp dec 20 1e6 1e12
  * the spectrum's plot comes before the totals'
  setplot previous
  let span = inoise_spectrum*0 + windows[$k]
  if $windows_found = 3
    wrdata noise{$k}.txt inoise_spectrum span
  end
end
if $windows_found < 3
  echo "slicer: the integration window was not found at every level"
end
quit
.endc
.end
