pn: ISF of the ideal tank off its cosine
========================================

Observed
--------

The end-to-end test of the ideal tank (parallel LCR at 1 GHz with a tanh
negative conductance) first gave an ISF whose samples scattered around the
expected cosine by up to 0.37 of its peak. Once the pulse and the start were
corrected, the samples at three times the charge still differed from those at
the first charge by up to 5.4% of the ISF's rms.

Cause
-----

Three faults added. The Gaussian pulse was 3 ps wide at a 10 ps step, so the
charge that the integration delivered depended on where the pulse fell
between grid points. The kick left the tank well below its final amplitude,
so the first charges met a smaller swing. And every charge moves the
oscillation, so a later charge in the same run no longer lands at the phase
planned from the reference run. After five charges near the peak of the ISF
the offset reached 0.1 rad, which moves a sample by a tenth of the ISF's
amplitude.

Fix
---

The pulse width follows the maximum step (at least one step), which keeps the
delivered charge within 1e-8 of its value. The test kicks the tank to its
describing-function amplitude. The phase at which each charge lands is read
from the phase shift just before it, and the ISF is resampled from the
landing phases onto the 16 planned phases through a 16-term Fourier series.
The ideal tank now matches the closed form within 0.01 dB.

Runs
----

``python3 -m unittest tests.test_phase_noise`` and plain ngspice runs of the
ideal tank at 0.5 and 2 fC with the tank at Q 63 and Q 13.
