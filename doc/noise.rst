..
   ============================================================================
   noise.rst : first amplifier noise, estimate from .noise
   ============================================================================

=====================================
First amplifier noise (estimate)
=====================================

1. Method
=========

ngspice has no periodic noise analysis and its devices are silent in
transient, so the first amplifier's noise is an estimate from ``.noise``. The
``ota_noise`` bench runs the amplifier alone with 1.5 pF on each output and
prints its differential input-referred noise. It integrates the density from
1 Hz to 78 kHz, takes the white density between 1 and 100 MHz, and subtracts
the white part from the in-band total to leave the flicker term. The same
deck closes the phase-2 integrator network around a second copy of the
amplifier and integrates abs(T/(1+T))^2 of the Tian loop gain to get the
closed-loop noise bandwidth. The sampled thermal noise folds into the band, so
its in-band estimate is the white density times that bandwidth divided by the
oversampling ratio of 128.

The amplifier's noise enters the loop unshaped at the first integrator's
input, so these figures compare directly with the budget lines of 0.7e-10 V^2
for flicker and 0.7e-10 V^2 for thermal noise.

2. Results
==========

The table lists the figures that ``signoff sim signoff/hued.toml ota_noise
--corner tt,ss_cold,ff_hot`` printed on the schematic. All are estimates.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - white density (V^2/Hz)
     - 1.74e-16
     - 1.15e-16
     - 2.57e-16
   * - density at 1 Hz (V^2/Hz)
     - 6.76e-12
     - 6.22e-12
     - 6.90e-12
   * - flicker, 1 Hz to 78 kHz (V^2)
     - 1.98e-10
     - 1.82e-10
     - 2.02e-10
   * - closed-loop noise bandwidth, phase 2 (MHz)
     - 93.4
     - 109.8
     - 94.4
   * - folded thermal in band (V^2)
     - 1.27e-10
     - 0.98e-10
     - 1.90e-10

3. Against the budget
=====================

Both terms are over budget. The flicker term is 2.8 times its 0.7e-10 V^2
line at tt and 2.9 times at ff_hot (4.5 and 4.6 dB over). The folded thermal
term is 1.8 times its line at tt and 2.7 times at ff_hot. A rough sum at
ff_hot with the other lines of the budget (kT/C 1.3e-10 V^2, quantization
1.7e-10 V^2) is 6.9e-10 V^2, or about 82.6 dB SNDR at -6 dBFS. That is above
the 78 dB limit and below the 84 dB stretch goal. The sum is a hand estimate,
not a model run.

A hand calculation, not a per-device breakdown, points at the L = 4 um NMOS
sinks as the larger flicker source (about 1.6 times the input pair). The
remedy that the plan names is chopping the first amplifier at fs/2, which
moves its flicker noise and offset out of band. That and a lower thermal
floor belong to the work on the model and the corners, and the ``sndr`` row
stands in ``signoff/pending`` until the model is built.
