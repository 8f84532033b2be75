.. scripts/offset_fresh.tcl wrote this file from the signoff sim runs in build/offset_fresh at commit 06318e5.

Offset run on fresh seeds
=========================

The offset bench ran at ss and tt on mismatch seeds 501 to 520 instead of its own 1 to 20 (``WURREL_OFFSET_SEEDS``, ``make offset-fresh``), on commit 06318e5. No recorded run of the project drew these seeds before, and the trims were not designed on them. Figures are the values that the bench printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - tt
   * - Samples
     - 20
     - 20
   * - Path offset sigma before trim
     - 44.9 mV
     - 53.7 mV
   * - Worst residual after trim (specification's limit 10 mV)
     - 8.33 mV
     - 15.03 mV
   * - Worst residual, even slicers
     - 7.55 mV
     - 15.03 mV
   * - Worst residual, odd slicers
     - 8.33 mV
     - 9.94 mV
   * - Worst residual, error slicers
     - 4.71 mV
     - 2.89 mV
   * - Seed of the worst residual
     - 507
     - 514
   * - Calibration time-outs
     - 0
     - 0
   * - Trim gain of the samples against nominal, least
     - 0.866
     - 0.866
   * - Trim gain of the samples against nominal, most
     - 1.237
     - 1.210
   * - Weakest sample's trim reach
     - 195.6 mV
     - 194.6 mV
   * - Weakest sample's trim reach against four sigma
     - 1.088
     - 0.906
   * - Largest trim step with a sample's own gain
     - 8.82 mV
     - 6.22 mV
   * - CPU minutes
     - 21.1
     - 20.4

The worst residual of each run, as the bench's log gives it, against the 10 mV limit of the specification:

- ss, met: sample 507, odd slicer, +8.327 mV at trim +8 with a trim gain of 1.010
- tt, missed: sample 514, even slicer, -15.034 mV at trim -4 with a trim gain of 0.905
