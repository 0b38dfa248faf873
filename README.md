# yarrow-duplex

yarrow-duplex is one wire of a simultaneous bidirectional, single-ended die-to-die link in IHP
SG13G2 1.2 V CMOS (sg13_lv devices). Each wire carries 1.25 Gb/s NRZ in each direction at once
over a 25 mm organic-package trace, 2.5 Gb/s a pin, with no line code and no elastic buffer. The
own signal is cancelled at the receiver by a replica hybrid: a quarter-strength copy of the
source-series-terminated driver, fed from the same predriver net, works into a network that copies
four times the channel's input impedance, so pad minus reference carries only the far end's eye.
Each direction forwards a 625 MHz half-rate clock on its own wire.

## Block diagram

```
                       this die                                   |  package  |   far die (bench)
 d0..d3 --> ser4 --> predrv --pre--+--> sst_drv (8 x 400 ohm) ----- pad ===== channel ===== Thevenin 50 ohm
 ck0..ck3 (TX clk_div)             |                                  |       (3 coupled    PRBS7, quiet at VDD/2,
                                   +--> replica_seg (2 x 400 ohm) -- ref      lines, NEXT   ideal hybrid and sampler
                                                          ref_net --'  |       from both
                                                                       v       neighbours)
                      slicer x4 (pad against ref, trim_n, trim_p) --> q0..q3 --> des4 --> rq0..rq3
                           ^ ck0..ck3
 clock pad --> clk_rx --> dly_line --> clk_div ----------------------------- forwarded 625 MHz clock
```

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lane` | installs the Python packages, netlists the schematics, runs the transistor lane at tt through `signoff sim` and writes its eye plot to `doc/img/eye_tt.png` |
| `make check` | installs, netlists, runs the tests and `signoff run` on every configuration in `signoff/` |

The test command is `make test` (pytest on the netlists, the channel model and the lane's
measurements). CI runs it from `.ci/run` in a clean clone, then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

The tools are those of the machine: ngspice 45 with the kit's OSDI models, xschem, GNU make,
Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest (installed from
`requirements.txt`), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off
tool. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Codes used by the lane

The logic that trains the lane is not built yet. Until it is, the lane bench finds its codes by a
plain search at the corner inside the bench, and says so in its output:

- ZQ codes by comparing one slice, and one leg of the replica network, against the 400 ohm
  precision resistor (`benches/zq_search.sp`).
- The delay code by a sweep of the clock path for a sampling instant half a UI after the far
  clock edge (`benches/clkpath.sp`).
- The eight trim codes by a 6-step SAR, one decision a step, with the far end quiet and the own
  driver held high (trim_n) and then low (trim_p) (`benches/trim.sp`).

The codes that the logic will find on the model stand in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each |
| `spice/` | levels above the leaf cells, and the generated channel model |
| `benches/` | ngspice decks, and behavioural stand-ins used only while closing the lane |
| `duplex/` | the channel generator, the lane bench and its measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, failure notes and plots |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` |
