..
   ============================================================================
   runtime.rst : CPU time of the whole-modulator benches
   ============================================================================

=================================
Run time of the whole modulator
=================================

1. Measurement
==============

The longest runs are ``modulator_dc`` and ``modulator_dc_negative``: the whole
transistor modulator (486 MOSFETs, 168 of them in 84 transmission gates)
from power-up over 320 cycles, 16 us of simulated time. Each was run by
``signoff sim signoff/hued.toml BENCH --corner CORNER --out ...`` on one
ngspice thread, four at a time on an 8-core machine with nothing else
running. The time below is from the run deck's creation to the waveform's
last write, so it is close to the CPU time of the one thread.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Time (s)
   * - modulator_dc
     - tt
     - 925
   * - modulator_dc
     - ss_cold
     - 943
   * - modulator_dc
     - ff_hot
     - 941
   * - modulator_dc_negative
     - tt
     - 936

Each run takes about 15.5 minutes, inside the 16 minutes that the plan
allowed. The benches use reltol = 1e-3, the KLU solver and a 0.25 ns step
limit (``doc/departures.rst``, section 2.3). With a 5 ns step limit the same
runs took about 9.5 minutes, but the comparators' decisions were wrong.

2. Effect on CI
===============

``signoff run`` starts the four long runs together, so on 8 cores they set
the time of the whole run. The whole ``signoff run signoff/hued.toml`` took
21.5 minutes on 8 cores (117 CPU minutes), with the long runs sharing the
machine with the quantizer benches. On a 2-core machine the long runs go two
at a time, and the whole-modulator part alone takes about 31 minutes.
