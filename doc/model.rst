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
     - main and copy delay at every code, duty-cycle and phase error, from ``clkpath.sp``
   * - ``timing``
     - transmit rise and fall delay and pad edge, from the pulse runs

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
