wt_bank: band below 2400 MHz at the centre code
==============================================

Observed
--------

With the fixed capacitance of the first bank (0.99 pF across the tank), the
whole circuit oscillated at 2326 MHz at tt, code 4 and vtune 0.6 V (amp bench
waveforms), about 4.7% below the band centre that the tank bench had
predicted.

Cause
-----

The tank bench had assumed 190 fF a side for the core and 200 fF of wiring.
Lengthening the pair to L = 0.3 um raised the core to about 340 fF a side
(frequency model, c_core_ff), and the detector and buffer inputs added about
85 fF (c_loads_ff).

Fix
---

The fixed capacitance was cut to 0.79 pF (two 16.2 um cap_cmim in
antiparallel). With the drawn core and bank the estimated tank wiring in the
top level fell from 200 fF to 100 fF a node, because their own wiring now
comes from the extraction. The whole circuit then runs at 2443 MHz at tt, code
4 and vtune 0.6 V on the extracted blocks (model bench, f_transistor_mhz).
