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

Every figure below comes from the schematics (first-cut transistors with estimated wire loads),
none from a model or an extracted layout yet. Each was made by `signoff run signoff/duplex.toml`
in a clean clone of this commit (the CI run), by the bench named in the first column. The lane
compares 128 bits each way in one transient, which shows no low error rate. ngspice's devices
are silent in transient, so no noise or jitter is in these runs.

| figure (bench) | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| PRBS7 errors both ways, far end, neighbours and own driver all active (lane) | 0 | 0 | 0 | 0 |
| bits compared each way (lane) | 128 | 128 | 128 | at least 127 |
| eye height, pad minus ref, worst slicer (lane) | 415 mV | 393 mV | 436 mV | at least 100 mV |
| residual echo at the sampling instants, far end quiet (lane) | 19.7 mV | 25.4 mV | 22.7 mV | at most 30 mV (stretch 15) |
| latency, select edge to pad plus far crossing to SR latch (lane) | 0.99 ns | 1.18 ns | 0.85 ns | at most 1.5 ns |
| energy per bit of one wire, both directions (lane) | 2.59 pJ | 2.30 pJ | 2.86 pJ | stretch, at most 3.0 pJ |
| own edges from the sampling instants, worst (lane) | 46 ps | 75 ps | 28 ps | see `signoff/pending` |
| slice resistance at the ZQ code, up / down (slice) | 404 / 396 ohm | 396 / 403 ohm | 399 / 400 ohm | 360 to 440 ohm |
| slice resistance change from 0.2 to 0.5 V (slice) | 0.55 % | 1.01 % | 0.34 % | at most 1.5 % |
| pad edge 20-80 %, fastest / slowest (edges) | 73 / 77 ps | 90 / 91 ps | 65 / 70 ps | 55 to 100 ps |
| replica skew against the pad (edges) | 0.40 ps | 0.51 ps | 0.40 ps | at most 1 ps |
| replica and network power (edges) | 1.85 mW | 1.67 mW | 2.02 mW | at most 2.8 mW |
| 4 C_ref against C_pad (caps) | 1.2 % | 1.5 % | 1.1 % | at most 5 % |
| clock path delay at code 0 (clkpath) | 227 ps | 333 ps | 154 ps | at most 350 ps |
| delay line range / largest step (clkpath) | 524 / 11 ps | 795 / 18 ps | 327 / 6.5 ps | at least 300 / at most 20 ps |
| D_clk at the code nearest UI/2 (clkpath) | 399 ps | 400 ps | 405 ps | 390 to 410 ps |
| ser4 select edge to so (ser4) | 54 ps | 71 ps | 41 ps | at most 80 ps |
| des4 setup / hold margin with 250 mV slicer inputs (des4) | 578 / 1671 ps | 499 / 1697 ps | 633 / 1654 ps | at least 150 ps |

The codes behind the lane's figures, found by the bench itself (see below):

| corner | zqp / zqn / zqt | delay code | trim_n (slicers 0..3) | trim_p (slicers 0..3) |
|---|---|---|---|---|
| tt | 12 / 11 / 11 | 21 | 32 31 32 32 | 32 32 32 31 |
| ss_hot | 18 / 17 / 16 | 6 | 32 32 32 32 | 32 32 32 32 |
| ff_cold | 6 / 6 / 6 | 48 | 31 31 31 31 | 32 32 32 31 |

The replica network's R_b C_b follows the poly and MIM corners together, 163 ps at tt, 198 ps at
ss_hot and 135 ps at ff_cold (caps bench), a little under the 150 ps that the plan assumed at
ff_cold. The echo row holds at every corner with it.

Rows not met yet, and every part that is not built (the logic, the model, the offset bench, the
layouts, the faults, the eight-wire link and the datasheet), stand in `signoff/pending`, which CI
prints.

![Eye at tt](doc/img/eye_tt.png)

The eye above is pad minus ref folded on each slicer's clock in the lane at tt, PRBS7 both ways
with both neighbours, from the schematics (the CI run's lane at tt). `make lane` remakes it with `duplex/eyeplot.py`.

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
