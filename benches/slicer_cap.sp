yarrow-duplex slicer input capacitance at 1 GHz
* The figures are echoed by the deck itself.

vdd vdd 0 {vdd}

* SLICERS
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

.csparam supply={vdd}

.control
option klu

* INPUT CAPACITANCE AT 1 GHZ
* Largest over reset and evaluation and over the three common modes, each input alone.
* Every ac run makes a new plot, so the running figures are kept in variables.
let level = supply
set rail = "$&level"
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
quit
.endc
.end
