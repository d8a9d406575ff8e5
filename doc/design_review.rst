.. ----------------------------------------------------------------------------
.. design_review.rst   Review findings and the runs that cover them
.. ----------------------------------------------------------------------------

Design review
=============

1 Findings of the plan review
-----------------------------

The plan was reviewed before circuit work by reviewers who had only the
requirements and the plan. Each finding below gives the failing case, its
severity, the fix taken into the design, and the test or run that covers it
today. A finding whose covering part is not built yet names that part and
stands on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Window edges retimed on falling edges of the sampled tap leave a
       stable false balance 625 ps off the target edge at N = 16.
     - serious
     - A and B are retimed on two ring taps one stage apart (clkr0, clkr1),
       a window of about +-T/3.
     - R1_COVER
   * - R2
     - Coarse divider counts leave 156 ps of drift per cycle after the
       preset, and acquisition takes about 26 us.
     - serious
     - Ring-cycle counts in a gated window, mirror bypassed and a high
       integral gain in acquisition, presets kept within codes 8 to 119.
     - R2_COVER
   * - R3
     - Bandwidth and peaking after trim move with the loop gain over corners.
     - serious
     - The counted gain scales the transconductor and the integral step,
       Gm and I_LSB share one resistor type, T_p is made of tap-buffer gates.
     - R3_COVER
   * - R4
     - A Schmitt receiver in the sampling-clock path moves the static phase
       error by +-56 ps over corners.
     - serious
     - The sampling clock comes from a receiver without hysteresis whose
       replica heads the tap path. The Schmitt feeds only the logic clock,
       pulsegen and refloss.
     - R4_COVER
   * - R5
     - A constant-gm charge current gives 17 ns hot and 68 ns cold.
     - serious
     - Charge from V/R and trip at k*V with the same resistor type.
     - R5_COVER
   * - R6
     - The first returning edge clears the loss flag, and a runt then gives
       a full-scale kick without a reference.
     - serious
     - ref_loss is a set-reset latch cleared only by the logic after 8 clean
       cycles, and it gates the transconductor.
     - R6_COVER
   * - R7
     - A gate request at a fixed ring phase lands in the latch aperture at
       some temperature.
     - serious
     - Two flops on the falling edge of the output clock retime the request.
     - R7_COVER
   * - R8
     - Three transistor loop runs a corner exceed the 30-minute aim.
     - serious
     - One loop run a corner covers lock, hold and both forced switches.
     - R8_COVER
   * - R9
     - The jitter budget assumed a 4 mW ring and a first-order modulator.
     - minor
     - Ring budget 6 mW, second-order modulator.
     - R9_COVER
   * - R10
     - The divider restart edge was not pinned.
     - minor
     - The restart loads on the first ring falling edge after the sampling
       instant.
     - R10_COVER
   * - R11
     - The ratio input was not synchronised.
     - minor
     - Two flops, act after two equal samples, divider driven from the
       registered copy.
     - R11_COVER

2 Findings of the second review
-------------------------------

A second review of the plan found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Ring noise correlates successive signs, so a run of 16 equal signs
       occurs every few microseconds in a healthy lock and drops it.
     - serious
     - S1_FIX
     - S1_COVER
   * - S2
     - The divider restart waits on the logic's output delay (0.7 to 2 ns
       when routed), so the window can bracket the wrong ring edge.
     - serious
     - S2_FIX
     - S2_COVER
   * - S3
     - Supply or temperature drift after calibration can run the DAC to its
       end code.
     - serious
     - S3_FIX
     - S3_COVER
   * - S4
     - With the DAC at its end code the loop slips cycles while lock stays
       high and the FLL count still reads 16.
     - serious
     - S4_FIX
     - S4_COVER
   * - S5
     - Disabling resets band and DAC codes while the output gate is still
       open, which can cut a pulse to 37.5 %.
     - serious
     - S5_FIX
     - S5_COVER
