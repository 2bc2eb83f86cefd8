Mismatch budget
===============

The well's spread before trim is the sum of three blocks' offsets, each
referred to the well. The comparator compares the tap against VSS, and the
tap moves by half the well's change, so an offset at the tap counts twice at
the well. VREF sets the depth one to one, because the tap sits at 0 V when the
depth equals VREF.

Each figure below is the sample standard deviation over 30 fixed mismatch
seeds at tt and 27 C, from the clean-clone run of ``.ci/run`` at 7723eac, on
the schematic (the whole generator with its pump core extracted). The block
benches are the project's own and run in CI.

.. list-table::
   :header-rows: 1
   :widths: 28 22 14 14 22

   * - Block
     - Bench
     - Budget at the well
     - Sigma at the well
     - Note
   * - Comparator alone
     - ``comp_mismatch``
     - 5 mV
     - 3.7 mV
     - 1.83 mV at the tap, falling trip on a 1 mV/us ramp
   * - Sense stack and comparator, VREF held at 0.60 V
     - ``sense_comp_mismatch``
     - 7.8 mV
     - 5.0 mV
     - well ramped at 2 mV/us through the stop
   * - Reference alone at code 13
     - ``ref_mismatch``
     - 10 mV
     - 9.86 mV
     - VREF from one operating point a sample
   * - Whole generator
     - ``mismatch``
     - 20 mV
     - 10.9 mV
     - level of the first pump stop after BOOST; the regulated mean that the
       row names is still open (``signoff/pending``, item mismatch-figure)

The first cut's comparator gave 7.9 mV at the tap on the same bench, 16 mV at
the well, because its first stage had a gain of about 2 and its small loads
reached the input. The present comparator puts two thirds of the pair current
into long sinks at low gm/Id, so the loads that set a gain of about 6 carry a
third of it. Before its core mirror and diode and the trim DAC's bit-4 base
unit were enlarged, the reference gave 18.2 mV, most of it in those devices.

Sense stack and comparator together (5.0 mV) and the reference (9.86 mV) add
to about 11.1 mV in quadrature, within the 13 mV of the plan, and the whole
generator shows 10.9 mV.
