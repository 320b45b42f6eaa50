wt_bias: slow and low outputs at ss_cold
========================================

Observed
--------

The first bias cell switched its nMOS gate bus from the ``iref`` diode through
an nMOS pass device with its gate on ``en``. At ss_cold every output was about
13% low at 300 ns after enable, and ``ipre`` took 118 ns from the 50% point of
``en`` to reach 90% of its value, longer than the core's pre-bias pulse. The
figures of the bias testbench are listed in the following table.

================  =========  =========
Figure            tt         ss_cold
================  =========  =========
ipre_ns           28.5       118.3
ipre_ua           461.6      356.1
iota_ua           5.23       4.34
================  =========  =========

Cause
-----

The pass device has to pass the diode voltage, 0.58 V at ss_cold, with its gate
at 1.08 V. Body effect and the cold threshold leave it in weak inversion, so the
gate bus charged through a resistance of megohms and was still 8 mV below the
diode after 600 ns.

Fix
---

The diode now sits on the gate bus itself. While ``en`` is low an nMOS pull-down
holds the bus at vss and takes the ``iref`` current, so no device has to pass an
analog level. At ss_cold ``ipre_ns`` is now 26.9 ns, and ``ipre_ua`` and
``iota_ua`` read 402 and 5.05 between 250 and 300 ns.

Runs
----

``signoff sim signoff/wigtone.toml bias --corner ss_cold`` showed the fault and
the fix.
