# Logic testbench

The testbench runs two `phy_ctrl` ends in Icarus (`link_tb.sv`, end A and end B by the `end_a`
strap) and closes every loop between them through the model (`duplex.model`). The analog lane,
the ZQ comparator and the clock path are replaced by cocotb coroutines that answer with the
model's responses at the codes each end drives at that moment. Every case is a cocotb test that
checks itself, and `python3 -m tb.run` runs each case in its own simulator.

## How the ends are joined

Each end's transmit clocks come from cocotb (`tx_qclk` 3.2 ns, `tx_wclk` 12.8 ns, aligned), with
end B started a fraction of a cycle after end A. Everything else that an end receives is made from
the other end's outputs:

| port | made by the testbench from |
|---|---|
| `rx_qclk`, `rx_wclk` | the far end's transmit clocks, delayed by 156 ps of flight plus `d_clk_ps(dly_code, drift)` at the receiving end's code and the end's extra clock delay, held low when the far end is absent |
| `des_q` | the far end's `ser_d`, `pipeline_qclk` quarter clocks and the case's rotation later, each bit inverted with `bit_error_probability` at the receiving end's delay code and trims |
| `des_q`, far end quiet | a draw per slicer with `slicer_probability` for the own bit in force (pair n for a high bit, p for a low one) at that pair's trim, or 0.5 when both ends are quiet |
| `edge_q` | one vote per `rx_qclk` cycle, the clock pad's level at main plus copy delay after the launching falling crossing: from the measured votes where the parameter file carries them, otherwise low up to one UI, high to two, low to three and so on, each change spread by the vote jitter |
| `zq_strong` | `zq_strong` of the leg that `zq_sel` selects at its code, one `tx_wclk` cycle after the comparator saw that code, low while `zq_en` is low |
| `tx_data` | a seeded random word per wire and cycle, or zero while the case is idle |

Every draw comes from a generator seeded by the case, so a run repeats exactly. `des_q` and
`edge_q` change on the falling edge of `rx_qclk`, and the bench samples the ends' outputs on
falling edges, so no input moves at an edge that samples it. `rst_n` starts unknown and is driven
low at time zero, because a reset held low from the start of the simulation gives the asynchronous
flops no edge to reset on.

## Checks

A training case passes when both ends raise `link_up` within 1156 word cycles of their own reset
release (1152 cycles of slots and guards, and 4 for the reset synchroniser), never flag, and then
carry 96 random words each way with no word in error at one fixed latency. A failure case passes
when the faulty end sets a status of 2 or more by the end of the guard after the slot that must
catch the fault (plus the same 4 cycles), never drives the wire after its flag, never raises
`link_up`, and its partner never raises `link_up` either. In every case an output that is X or Z
at any word cycle after reset fails the case.

| case | wires | what it does |
|---|---|---|
| `corner_tt`, `corner_ss_hot`, `corner_ff_cold` | 8 | trains on the corner's parameters and carries traffic, with end B's clock path 500 ps slower at tt and end A's 134 ps slower at ss_hot |
| `reset_unknowns` | 8 | counts the outputs of both ends that are ever X or Z from reset to traffic; gives `reset_unknowns` |
| `resistor_open` | 2 | end A with no precision resistor; must flag in the ZQ slot |
| `resistor_triple` | 2 | end B with 1200 ohm; must flag in the ZQ slot |
| `iref_missing` | 2 | end A with no comparator bias; must flag in the ZQ slot |
| `far_absent_a`, `far_absent_b` | 2 | one end alone, with no far data and no forwarded clock; must flag in its own trim slot |
| `rotation_1` to `rotation_15` | 2 | B's word boundary lags A's by 1 to 15 bits beyond the pipeline, A's by 16 less that, and at odd rotations B's clock path is 500 ps slower |
| `reset_skew_a_first`, `reset_skew_b_first` | 2 | one end's reset released 8 word cycles after the other's |
| `drift_traffic`, `drift_idle` | 2 | after training at ff_cold, the delay table moves to its drifted values (ff, 105 C, 1.14 V) over 625 word cycles (8 us) with traffic or idle, then holds for 160 cycles |
| `registers` | 2 | reads every code through APB and compares it with the ports, and overrides ZQ (before training), delay and trims |

In the corner cases every code that an end trained is also checked against the model's own
answers at that end's conditions: each ZQ code must lie within one code of the comparator's flip,
each trim within two codes of the code where `slicer_probability` is nearest 0.5, and `dly_code`
within one code of the model's `trained_delay`. That is the code where `delay_loop` ended on the
measured votes in Icarus, or, for a parameter file without votes, the code where the ideal vote
turns late. An end with a slower clock path is held to the code where `delay_loop`'s SAR ends on
its own votes without jitter instead.

An end's clock path can be made slower than its corner's table (`Conditions.clock_extra_ps`, added
to main and copy at every code), as on a die at a slower corner or at the end of a longer clock
wire. The cases that use it put D_clk at code 0 past UI/2, so the end reads late at code 0 and must
train on the far-eye centre a UI on, not on the far data's crossing below it. Such a case needs a
corner whose table still holds that centre within codes 1 to 62, which rules out ff_cold, whose
line spans less than UI/2.

In the drift cases D_clk at the code in force, less whole UIs, must stay within two steps of UI/2
(one step of quantisation and one of tracking dither, the steps taken from the table at that
drift) at every word cycle after `link_up`, and traffic or the traffic after the idle spell must be
free of errors.

The corners, the reset test and training run at the product's 8 wires. The other cases exercise
logic that is the same for every wire, so they run at 2 wires to keep the whole bench at about
four CPU-minutes.

The corner cases read `duplex/data/CORNER.json` from the block benches. While a corner's file is
missing, the case runs on `tests/cases/corner_synthetic.json` (written by `python3 -m tb.synthetic`)
and says so in its log. The drift cases do the same while `duplex/data/ff_cold.json` has no
drifted delay table, and print the file they used as `drift_table`.

## Training trace

![Training of end A at tt](../doc/img/training_tt.png)

The trace shows end A's codes against time from its reset release, with the slot boundaries in
grey. It comes from `make training-plot`, which trains one link with `python3 -m tb.train` on
`duplex/data/tt.json` (the blocks bench on the schematics at tt) and plots it with
`tb/plot_training.py`. End A settles on zqp, zqn and zqt 11 and delay code 20, and raises
`link_up` 14.77 us after its reset release. The figure comes from the model, not from a transistor
run.

## Use

| command | what it does |
|---|---|
| `python3 -m tb.run [CASE ...]` | builds at each width, runs the cases two at a time and prints a line per case, `failures = N` and `reset_unknowns = N`; exits with 2 when the simulation can't run (no Icarus, a build error, a crash) |
| `python3 -m tb.train PARAMS [--out FILE] [--trace FILE]` | trains one link on that corner's parameters at 8 wires and prints each end's codes (trims of wire 0) and `train_us`, from reset release to `link_up` in simulation time; exits with 3 when the link did not train and with 2 when the simulation can't run or a case stopped on an exception |
| `make logic` | the whole bench |
| `make training-plot` | `doc/img/training_tt.png`, the codes of end A against time at tt |

Each case leaves its log and `result.json` in `build/tb/cases/CASE/`.
