# yarrow-duplex

yarrow-duplex is one wire of a simultaneous bidirectional, single-ended die-to-die link in IHP
SG13G2 1.2 V CMOS (sg13_lv devices). Each wire carries 1.25 Gb/s NRZ in each direction at once
over a 25 mm organic-package trace, 2.5 Gb/s a pin, with no line code and no elastic buffer. The
own signal is cancelled at the receiver by a replica hybrid: a quarter-strength copy of the
source-series-terminated driver, fed from the same predriver net, works into a network that copies
four times the channel's input impedance, so pad minus reference carries only the far end's eye.
Each direction forwards a 625 MHz half-rate clock on its own wire.

The lane trains itself. `phy_ctrl`, synthesisable SystemVerilog, calibrates the driver and the
replica network against a precision resistor through a ZQ comparator, trims both input pairs of
every slicer with the far end quiet, sets the receive clock's delay line from an edge slicer on the
forwarded clock wire, aligns the words and checks PRBS7, all in fixed slots from reset. It then
tracks the clock's drift on the same edge votes during traffic and idle.

## Block diagram

```
                       this die                                   |  package  |   far die (bench)
 tx_data --> phy_ctrl gearbox --> d0..d3 --> ser4 --> predrv --pre--+--> sst_drv (8 x 400 ohm) --- pad ===== channel ===== Thevenin 50 ohm
             ck0..ck3 (the wire's own TX clk_div)                  |                                |       (3 coupled    PRBS7, quiet at VDD/2,
                                                                   +--> replica_seg (2 x 400 ohm) - ref      lines, NEXT   ideal hybrid and sampler
                                                                                    ref_net (zqt) --'  |       from both
                                                                                                       v       neighbours)
                      slicer x4 (pad against ref, trim_n, trim_p) --> q0..q3 --> des4 --> rq0..rq3 --> phy_ctrl (trims, PRBS7, alignment)
                           ^ ck0..ck3
 clock pad --> clk_rx --> dly_line --> clk_div --> clk_buf x4 ----------------------------- forwarded 625 MHz clock
     |                       ^ dly_code                  | ck0 (eight wires' clock pins)
     +--> edge slicer <-- clk_copy + dly_line (same code)    edge_q --> phy_ctrl (delay SAR, tracking)
            ^ edge_ref (VDD/2)
 zq_cal: sst_slice, ref_net leg, zq_cmp against the 400 ohm resistor --> zq_strong --> phy_ctrl (zqp, zqn, zqt)
```

## Results

Every figure below was printed by signoff, by the bench named in its row: the lane table by
`signoff sim` on 42ceca5 as its section says, the model and logic tables and the clock-path rows
by `signoff sim signoff/duplex.toml blocks --corner C` on 42ceca5, and the other rows by
`signoff run signoff/duplex.toml` in a clean clone in the CI run of 4c4a9ab (the CI run), where a
row names no other run. Figures marked schematic come from ngspice on the schematics (first-cut transistors with estimated wire loads), figures marked model from the
Python model on parameters that the block benches measured at the same corner in the same run,
and figures marked logic from phy_ctrl in Icarus on that model. None of these comes from an
extracted layout. The section Drawn cells gives the figures of the extracted cells, which moved
several of the rows below. The slice and clock-path rows were then read from benches of their
own, slice and clkpath. Their decks now run inside the blocks bench, whose rows read `blocks.*`,
and the two benches are kept in `corners/crossed.toml` for the crossed corners. The lane compares
128 bits each way in two transients side by side, 64 bits each way in each, the second starting
on every source's true PRBS7 history. That shows no low error rate, and ngspice's devices are
silent in transient, so no noise or jitter is in these runs.

### The lane on transistors, trained by the logic

The lane and model figures are from `signoff sim signoff/duplex.toml lane --corner C` at each
corner on 42ceca5 (schematic slicer and clock path, extracted sst_slice and ref_net), with the
link's eight-wire clock load on the receive phases and the wire's own ser4 alone on its transmit
clk_div's phases. Each data wire and the clock wire take their transmit phases from a clk_div of
their own, which drives one ser4. With the eight wires' ser4 on one clk_div the latency row fails
at ss_hot. Training comes up at all three corners, and every binding row of the lane is met.

| figure (bench, source) | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| PRBS7 errors both ways, far end, neighbours and own driver all active (lane, schematic) | 0 | 0 | 0 | 0 |
| bits compared each way (lane, schematic) | 128 | 128 | 128 | at least 127 |
| eye height, pad minus ref, worst slicer (lane, schematic) | 399 mV | 374 mV | 413 mV | at least 100 mV |
| model's eye on the lane's own bits (lane, model) | 390 mV | 370 mV | 410 mV |  |
| model against the lane's eye height (lane, model and schematic) | 2.33 % | 1.08 % | 0.69 % | at most 20 % |
| residual echo at the sampling instants, far end quiet, every own 5-bit history (lane, schematic) | 16.3 mV | 8.36 mV | 18.8 mV | at most 30 mV (stretch 15) |
| own edges from the sampling instants, worst (lane, schematic) | 7.32 ps | 7.77 ps | 5.99 ps | at most 10 ps |
| latency, select edge to pad plus far crossing to SR latch (lane, schematic) | 1.28 ns (0.40 + 0.87) | 1.43 ns (0.54 + 0.89) | 1.19 ns (0.30 + 0.89) | at most 1.5 ns |
| energy per bit of one wire, both directions, one PRBS7 period (lane, schematic) | 3.89 pJ | 3.43 pJ | 4.36 pJ | stretch, at most 3.0 pJ |

With both ends sending a 0 the pad sits within a few millivolts of ground and ref near 0.23 V,
where the slicer's NMOS pair is off and the PMOS pair decides alone. The slicer decides there
and at every other level of the lane, from the pad at ground to the pad at VDD. Its folding
nodes are reset by 0.4 x 0.5 um devices, so the cascodes that fold the PMOS pair onto ``da`` and
``db`` conduct from the clock edge (failure note Slicer 0 loses a bit at 0 V common mode). The
``slicer_lane`` bench reads no wrong decision of 143 at any corner, and clock to q with the pad
near ground takes at most 497.6, 505.0 and 536.9 ps at tt, ss_hot and ff_cold against 640, 559
and 795 ps (signoff sim on 42ceca5, schematic).

The lane ran on the codes that phy_ctrl found on the model of its corner (end A, wire 0). The
model's delay code is the one that delay_loop's search returns on the clock path's own votes, so
the lane and the timing margin run on the code the chip finds. At ss_hot the search returns code
56, D_clk 1205 ps, which puts the slicers' clock 405 ps after the far crossing one UI later than
at the other corners:

| corner | zqp / zqn / zqt | delay code | trim_n (slicers 0..3) | trim_p (slicers 0..3) |
|---|---|---|---|---|
| tt | 11 / 11 / 10 | 10 | 32 32 32 32 | 32 32 32 32 |
| ss_hot | 17 / 16 / 16 | 56 | 32 32 32 32 | 32 32 32 32 |
| ff_cold | 6 / 6 / 6 | 33 | 31 31 31 31 | 32 32 32 32 |

### Model and logic

| figure (bench, source) | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| driver impedance after ZQ at the logic's codes, pull-up / pull-down (blocks, schematic) | 50.7 / 49.7 ohm | 50.7 / 50.4 ohm | 50.0 / 50.2 ohm | 45 to 55 ohm |
| timing margin at an estimated 1e-12, left / right, on the delay code of the search on the clock path's votes (blocks, model) | 0.362 / 0.361 UI | 0.350 / 0.348 UI | 0.384 / 0.384 UI | at least 0.25 UI |
| training from reset to link up (blocks, logic on the model) | 14.77 us | 14.77 us | 14.77 us | at most 20 us |
| peak-distortion eye, worst (blocks, model) | 376 mV | 354 mV | 382 mV |  |
| cases failed in the logic bench (logic, logic on the model) | 0 (no corner) | | | 0 |
| outputs unknown after reset in Icarus (logic) | 0 (no corner) | | | 0 |

The logic bench runs two phy_ctrl ends in Icarus, joined through the model, over 29 cases: the
model of each corner, the precision resistor open and three times too large, iref missing, the far
end absent, word rotations 1 to 15, resets 8 cycles apart, the delay table drifting from its
ff_cold values to ff, 105 C, 1.14 V during traffic and idle, and register reads and overrides.
It runs on the parameter files in `duplex/data/`, which `make model-params` generates from the
schematics (last at commit 874b1ca).

### Blocks

| figure (bench, source) | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| ser4 select edge to so, clk_div's phases (ser4), schematic | 108 ps | 150 ps | 79.7 ps | at most 80 ps |
| transmit rise minus fall, select edge to pad (ser4), schematic | 3.49 ps | 1.34 ps | 3.84 ps | at most 8 ps |
| slice resistance at the ZQ code, pull-up (slice deck), schematic | 404 ohm | 396 ohm | 399 ohm | 360 to 440 ohm |
| slice resistance at the ZQ code, pull-down (slice deck), schematic | 396 ohm | 403 ohm | 400 ohm | 360 to 440 ohm |
| slice resistance change from 0.2 to 0.5 V (slice deck), schematic | 0.547 % | 1.01 % | 0.345 % | at most 1.5 % |
| fastest pad edge 20-80 % (edges), schematic | 76.2 ps | 96.2 ps | 66.0 ps | at least 55 ps |
| slowest pad edge 20-80 % (edges), schematic | 78.1 ps | 96.2 ps | 67.7 ps | at most 100 ps |
| replica skew against the pad (edges), schematic | 0.337 ps | 0.329 ps | 0.511 ps | at most 1 ps |
| replica and network power (edges), schematic | 1.84 mW | 1.66 mW | 2.01 mW | at most 2.8 mW |
| 4 C_ref against C_pad (caps), schematic | 1.15 % | 1.51 % | 1.14 % | at most 5 % |
| clock path delay at code 0, eight wires' clock load (blocks), schematic | 334 ps | 480 ps | 233 ps |  |
| delay line range (blocks), schematic | 530 ps | 804 ps | 331 ps | at least 300 ps |
| largest delay step (blocks), schematic | 10.5 ps | 18.3 ps | 6.19 ps | at most 20 ps |
| D_clk less whole UIs at the code nearest UI/2 plus whole UIs (blocks), schematic | 403 ps (code 9) | 404 ps (code 56) | 400 ps (code 32) | 390 to 410 ps |
| D_clk less whole UIs at the code that delay_loop returns on the clock path's votes (blocks), schematic | 407 ps (code 10) | 405 ps (code 56, D_clk 1205 ps) | 404 ps (code 33) | 380 to 420 ps |
| clk_copy against the main path, worst code (blocks), schematic | 14.7 ps | 10.6 ps | 15.5 ps | at most 20 ps |
| main-path D_clk less whole UIs where the edge votes turn from low to high (blocks), schematic | 412 ps | 410 ps | 405 ps | 380 to 420 ps |
| codes whose edge vote disagrees with the delay tables (blocks), schematic | 1, missed | 1, missed | 0 | 0 |
| ZQ comparator offset, 3 sigma over 30 samples (zq), schematic | 3.54 mV | 3.81 mV | 3.53 mV | at most 6 mV |
| ZQ decision time on the word clock (zq_table deck in the blocks bench), schematic | 1.56 ns | 1.99 ns | 1.00 ns | at most 6.4 ns |
| des4 setup margin with 250 mV slicer inputs (des4 by signoff sim on 42ceca5), schematic | 360 ps | 290 ps | 404 ps | at least 150 ps |
| des4 hold margin with 250 mV slicer inputs (des4 by signoff sim on 42ceca5), schematic | 1689 ps | 1726 ps | 1664 ps | at least 150 ps |

The clock-path rows come from the blocks bench on 42ceca5, with the link's eight-wire clock
load, not from the CI run named above. At ss_hot the path takes 480 ps at code 0, more than UI/2,
so the search passes the far eye's first centre and returns code 56, one UI on. The delay at code
0 has no limit of its own, because the search takes a low vote as early at every code. At
ss_hot the vote at code 24 already reads low with main plus copy at 1573 ps, 27 ps short of the
pad's fall at two UI in the tables, so one vote disagrees. At tt one vote disagrees at the same
fall (failure note Edge slicer late at cold). The search ends on the rising change, between codes
56 and 57 at ss_hot, and does not use the falling one.

Rows not met, and every part that is not built yet (the slicer's layout in the lane, the logic's
OpenROAD flow, the eight-wire link, return loss and the datasheet), stand in
`signoff/pending` with their best figures, and CI prints that list. The crossed corners
(slow and cold, fast and hot, fs, sf, passives against transistors) were run once outside CI, and
the note Crossed corners gives their figures.

### Drawn cells

sst_slice, ref_net and slicer are drawn in Magic, each by its own script in `layout/`, and each
has a sign-off configuration of its own. The figures below were printed by `signoff run
signoff/CELL.toml` on the integrated tree of commit 7df1f38 (design runs outside CI), on the
extracted cells. sst_slice was run again after its predrivers were resized, and only its area
moved.

| cell | area | DRC | LVS | row (bench) | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|---|---|
| sst_slice | 11041 um2 | clean | match | slice_ohm up / down at the ZQ code (slice) | 394.6 / 396.8 ohm | 396.6 / 394.5 ohm | 399.7 / 400.9 ohm | 360 to 440 ohm |
| ref_net | 13919 um2 | clean | match | z_error_pct, worst of DC and 625 MHz (net) | 7.54 % | 9.84 % | 5.89 % | at most 10 % |
| slicer | 23107 um2 | clean | does not match (the drawn cell is the earlier slicer) | offset_sys_mv (slicer) | no value | no value | no value | at most 15 mV |

sst_slice and ref_net run extracted in every bench of `signoff/duplex.toml`. The slicer does
not. Its drawn cell is the slicer before the folded-summing one, so it does not match the
schematic, and the extracted drawn cell reads q high for every input of its configuration's
staircase (-18 to +18 mV at tt, `signoff run signoff/slicer.toml` on b74fe36), so it decides
nothing. The lane simulates the folded-summing slicer's schematic with estimated wire loads. The drawn slice nearly
doubled the pad's capacitance, and its predrivers and predrv were resized against the extracted
cell. With the four-stage predrv of commit e90075f, runs of `signoff sim
signoff/duplex.toml edges`, one corner a run on the extracted sst_slice and ref_net, gave the
slowest pad edge as 94.39 / 99.38 / 92.22 ps and the edge at ref as 89.50 / 96.13 / 87.91 ps at
tt / ss_hot / ff_cold, within their rows. The predriver delay (182.6 / 241.2 / 140.4 ps against
140 ps) and the replica skew at ff_cold (1.180 ps against 1 ps) missed in those runs.
`signoff/pending` lists each miss, and the failure notes Latch resolving before the pairs and The
drawn slice slows the pad give the causes and what was tried.

The lane with the extracted sst_slice and ref_net (slicer on its schematic) gave the figures
below. tt is from the lane of the CI run of commit 9361184, ss_hot and ff_cold from design runs of
`signoff sim signoff/duplex.toml lane` on commit 7df1f38, whose lane differs only in how it finds
the transmit divider's start state.

| figure (lane) | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| PRBS7 errors both ways / bits compared each way | 0 / 128 | 0 / 128 | 0 / 128 | 0 / at least 127 |
| eye height, pad minus ref, worst slicer | 396 mV | 373 mV | 412 mV | at least 100 mV |
| model against the lane's eye height | 2.21 % | 2.18 % | 0.65 % | at most 20 % |
| residual echo at the sampling instants | 16.2 mV | 9.35 mV | 19.2 mV | at most 30 mV (stretch 15) |
| own edges from the sampling instants, worst | 13.1 ps | 19.1 ps | 11.3 ps | at most 10 ps |
| latency | 1.05 ns | 1.28 ns | 0.892 ns | at most 1.5 ns |
| energy per bit of one wire | 2.84 pJ | 2.51 pJ | 3.14 pJ | stretch, at most 3.0 pJ |

![sst_slice layout](doc/img/layout_sst_slice.png)
![ref_net layout](doc/img/layout_ref_net.png)
![slicer layout](doc/img/layout_slicer.png)

![Eye at tt](doc/img/eye_tt.png)

The eye above is pad minus ref folded on each slicer's clock in the lane at tt, PRBS7 both ways
with both neighbours, from the schematics (the CI run's lane at tt). `make lane` remakes it.

![Timing bathtub at tt](doc/img/bathtub_tt.png)

The timing bathtub at tt is from the model, on the block benches' parameters of the schematics
in `duplex/data/tt.json` as written at commit 4c4a9ab, with 3 ps rms of random jitter per clock
and plus or minus 15 ps of wire skew. `make bathtub` remakes it.

![Training at tt](doc/img/training_tt.png)

The codes of end A against time from reset at tt are from the logic, phy_ctrl in Icarus on the
model with the parameters in `duplex/data/tt.json` as written at commit 4c4a9ab. `make
training-plot` remakes it.

## Use

| command | what it does |
|---|---|
| `make test` | installs the Python packages, netlists the schematics and runs pytest on each test file, as many files at a time as there are cores. The tests also elaborate phy_ctrl in Yosys (read_slang) and Icarus |
| `make layout` | builds the GDS of every drawn cell from its Magic script in `layout/` |
| `make layout-png` | the layout plots in `doc/img/`, from the built GDS |
| `make check` | `make test`, then `signoff run` on every configuration in `signoff/` |
| `make lane` | the transistor lane at tt through `signoff sim`, and its eye plot |
| `make logic` | the logic bench in Icarus on the model |
| `make model-params` | the model's parameter files for the three corners, from the block benches |
| `make bathtub`, `make training-plot` | the bathtub and training plots |
| `make slicer-measured` | the model's recorded slicer figures from offset, slicer and slicer_cap runs (note Model parameters) |
| `make clock-drift` | the clock path's delay table at ff, 105 C, 1.14 V for the logic bench's drift cases |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI |
| `make rtl-check`, `make rtl-synth` | phy_ctrl through Yosys and Icarus, and its generic cell count |

The test command is `make test`. CI runs it from `.ci/run` in a clean clone, then `make layout` and
`signoff run` on every configuration in `signoff/` at once, and prints the CPU time of each bench at each
corner (from `duplex/cpu_time.py`, which reads `/proc` while signoff runs) and `signoff/pending`.

The tools are those of the machine: ngspice 45 with the kit's OSDI models, xschem, Magic, netgen,
KLayout, Icarus Verilog 13, Yosys with read_slang, GNU make, Python 3.11 with numpy, scipy,
scikit-rf, matplotlib, pytest, cocotb 2.1.0 and the klayout module (installed from
`requirements.txt`), the IHP SG13G2 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. The last line that `signoff run` prints is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each |
| `spice/` | levels above the leaf cells, and the generated channel model |
| `layout/` | one Magic script for each drawn cell, the GDS finishing step and the layout plot |
| `benches/` | ngspice decks, and behavioural stand-ins used only while closing the lane |
| `rtl/` | phy_ctrl, one module a file |
| `tb/` | the cocotb logic bench and the training command |
| `duplex/` | the channel generator, the model, the blocks and lane benches and their measurements, the model's parameter files, CI's CPU table |
| `signoff/` | the sign-off configurations (the lane, and each drawn cell on its own), the locked limits and the pending list |
| `corners/` | the crossed corners for design runs outside CI |
| `doc/` | design review, failure notes, engineering notes and plots |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` and deliberate test bugs in `tests/faults/` |

