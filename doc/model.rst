Model parameters
================

The Python model (``duplex/model.py``) and the logic bench run on one parameter file a corner,
``duplex/data/CORNER.json``. The blocks bench writes it from transistor runs of the blocks
(``make model-params``, which runs ``python3 -m duplex.blocks --params-only`` at each corner), and
in sign-off the same bench writes it afresh for the model rows of its corner. Every table in the
file comes from a block deck unless the file lists it under ``missing``, ``assumed`` or
``recorded``.

Measured tables
---------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - group
     - source in the blocks bench
   * - ``pulse``
     - pulse responses of the own driver, the far end and both neighbours at the ZQ codes
   * - ``hybrid``
     - pad and ref resting levels and their source resistances with the own driver high and low
   * - ``slicers``
     - threshold of every trim code, from the thresholds deck at the hybrid's resting levels
   * - ``zq``
     - leg resistance at every ZQ code and the comparator's offset, from ``zq_table.sp``
   * - ``slice_ohm``
     - slice resistance tables from ``slice.sp``
   * - ``clock``
     - main and copy delay at every code, duty-cycle and phase error, the edge vote at every code
       (``votes``), from ``clkpath.sp``, and the code that ``delay_loop`` returns on those votes
       in Icarus (``search_code``)
   * - ``timing``
     - transmit rise and fall delay and pad edge, from the pulse runs

Edge votes
----------

The logic bench draws ``edge_q`` from ``edge_late_probability``, the chance that the edge slicer
reads the clock pad high. The slicer samples the pad main + copy + a after the falling crossing
that launched ``ck0``, so the pad reads low below one UI, high from one to two UI, low again from
two to three UI, and so on. Low is early and high is late at every code, and ``delay_loop``'s
search ends on a low-to-high change, an eye centre UI/2 or 3 UI/2 after the launching crossing,
whichever level code 0 reads.

The slicer may decide a rising pad and a falling one at different offsets. Each change of the
measured votes belongs to the pad crossing nearest to it, a rising one at an odd number of UIs and
a falling one at an even number. Where the sweep saw crossings of both directions, each
direction's offset is the mean of its crossings' offsets, which must lie within half a UI.
Otherwise we fit one offset within half a UI for both, and of the offsets that leave the same
worst vote, the one farthest from every crossing is taken. A falling crossing lies on the far
data's crossing, where the search never ends, and there the votes may change more than once: at
ss, 1.14 V, -40 C the edge slicer reads a falling pad low 88 ps before its crossing, high again 59
ps before it and low from 6 ps before it (codes 22 to 26 of the clkcross run on 4b54319,
schematic). Such a crossing is placed
at the mean of its changes, and the votes between its first and last change stand as measured. A
rising crossing must change once. A file whose votes no offset reproduces outside 20 ps of a pad
crossing and outside those spans is refused.

Without jitter the model gives the measured vote at every code. Each change of the measured
votes is placed midway between its two codes in main + copy, and beyond the sweep the fitted
crossings are used. An end code within the guard that disagrees with the fit keeps its own vote,
and the crossing the fit put on the wrong side of it is moved half a step beyond it. The clock
jitter (``vote_jitter_ps``, the two clocks' rms jitter added in quadrature) spreads every change
as a Gaussian. The drifted tables of the logic bench's drift cases are read against the same
changes and crossings.

``trained_delay`` is the file's ``search_code``, the code where ``delay_loop`` ends on the
measured votes, and the timing budget runs at that code. There the measured votes already hold
the copy's error and the slicer's offset, so the budget's copy mismatch item is replaced by the
distance of D_clk less whole UIs from UI/2.

A file without ``votes`` and ``search_code`` still loads. The model then keeps the ideal levels
(pad crossings at whole UIs of main + copy), trains on the code where ``delay_loop``'s SAR ends
on them, just below a low-to-high change, and lists ``clock.votes`` among its assumptions. The
committed files in ``duplex/data`` were written before the votes were carried, so they run on the
ideal levels until the next ``make model-params``.

Sampling phase
--------------

The far eye is sampled D_clk plus the wire's skew after the far bit's boundary. ``pda``,
``eye_height`` and ``bit_error_probability`` take that phase less whole UIs, because a whole UI
later samples the next bit alike, so a code near 1200 ps gives the eye and error of one near
400 ps. The reduction is made after the skew is added, so a phase pushed past a bit boundary by
the skew samples the bit it has reached. The data-dependent jitter scan (``ddj_ps``) runs over
the full phase from -UI/2 to 3 UI/2, past both boundaries of one bit, and is not reduced.

Recorded slicer figures
-----------------------

Figures that need mismatch samples or a bench of their own cannot come from the blocks bench,
because benches share no results. They are recorded in ``duplex/data/slicer_measured.json`` by
``make slicer-measured`` (``duplex/slicer_measured.py``), each with the runs that made it, and the
blocks bench puts every recorded value in place of its assumption and lists its runs under
``recorded``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - key
     - how it is recorded
   * - ``slicers.residue_sigma``
     - root mean square of every ``offset_mv`` of the ``offset`` bench (both resting levels and
       mid-rail of each slicer and sample)
   * - ``slicers.residue_worst``
     - largest ``offset_mv`` of the ``offset`` bench
   * - ``slicers.offset_sigma_n``, ``slicers.offset_sigma_p``
     - spread of the thresholds that the parameter file's table gives each final trim code of the
       ``offset`` bench, over its slicers and samples
   * - ``slicers.noise_rms``
     - largest ``noise_rms_v`` of the ``slicer_cap`` bench over its three common modes
   * - ``timing.aperture_ps``
     - ``aperture_ps`` of the ``slicer`` bench

The untrimmed sigma is read through the threshold table rather than a mean step, because the
trim's step is not the same at every code. A final code at an end stop hides how far its offset
lies beyond the reach, so a pair with such a code is left out of the file with that reason, and
its assumption stays.

The generator takes the ``--out`` folders of ``signoff sim`` runs of ``offset`` (with its
samples), ``slicer`` and ``slicer_cap``, one run a bench and corner, and reads each run's corner
from its own header. A missing sample or run, a count of figures other than the bench prints, a
failure line or an unparsed figure fails that corner, and the other corners are still written.
Design runs made elsewhere are given as ``make slicer-measured MEASURED_RUNS="FOLDERS"
MEASURED_COMMIT=COMMIT``.

The threshold tables must belong to the slicer that the runs simulated. The target therefore
stops when the committed parameter files are older than ``xschem/slicer.sch`` or
``benches/thresholds.sp``. After a slicer change the order is ``make model-params`` and a commit,
then ``make slicer-measured``, then ``make model-params`` again to take the recorded figures in.

Assumed figures
---------------

``duplex/data/slicer_measured.json`` has not been generated, because no offset run has yet
converged on a slicer of the repository (``duplex:spec:offset`` in ``signoff/pending``). Until it
is, every figure below is assumed.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - key
     - value
     - reason
   * - ``slicers.offset_sigma_n``, ``slicers.offset_sigma_p``
     - 9 mV
     - mismatch estimate of design review finding R1, until the offset bench is recorded
   * - ``slicers.residue_sigma``, ``slicers.residue_worst``
     - 3.33 mV, 10 mV
     - the specification's 10 mV after trim, taken as three sigma, until the offset bench is
       recorded
   * - ``slicers.noise_rms``
     - 1 mV
     - until the ``slicer_cap`` bench is recorded
   * - ``timing.aperture_ps``
     - 10 ps
     - the timing budget's item, until the ``slicer`` bench is recorded
   * - ``clock.jitter_rms_ps``
     - 3 ps
     - the specification's random jitter a clock, because ngspice transients are noiseless and no
       bench gives jitter
   * - ``zq.cmp_sigma_v``
     - 2 mV
     - zq_cmp's 6 mV budget at three sigma. The ``zq`` bench measures that offset with mismatch,
       but the blocks bench has no samples, and no part of the model uses this figure yet.
   * - ``zq.cmp_offset_v``
     - 0 V
     - used only where the ZQ table deck gives no offset of zq_cal
   * - ``timing.pipeline_qclk``
     - 3
     - one word clock in ser4, one in des4 and the gearbox, and under one from pad to pad,
       counted from the design rather than measured

Note that the committed parameter files were written at 874b1ca, before the residue keys and the
present threshold deck, so they carry neither. The next ``make model-params`` rewrites them.

The residue after trim is carried in the file, but neither eye uses it yet (design review
finding G4).
