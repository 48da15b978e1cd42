Mid-code offset over 300 seeds
==============================

The locked ``offset_mid`` row judges the same 30 seeds at every corner. To
see how far the tail of the distribution reaches, you can run the transfer
bench over 300 fixed seeds at tt with::

    make offset300

which runs ``signoff sim signoff/aitstep.toml transfer --corner tt
--samples 300`` and summarises the ``offset_mid`` values with
``scripts/offset300.tcl``. The figure is vout at code 32 less 0.6 V,
untrimmed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - samples
     - 300
   * - mean
     - -0.457 mV
   * - sigma
     - 0.910 mV
   * - worst sample
     - -3.493 mV (sample 279), 3.33 sigma from the mean
   * - limit
     - within 8 mV

The run of 2026-12-23 simulated the schematic of every block with the
extracted string, with the output and reference followers of the second
circuit and the level shifters of the first, which carry no current at DC
and do not move the offset. It took 48 minutes of CPU (9.6 s a sample). The
design's budget is 6.3 mV at 3.6 sigma, and the measured sigma puts 3.6
sigma at 3.3 mV about the mean. The same run gave an INL of at most
0.045 LSB and a DNL of at most 0.013 LSB over the 300 seeds.
