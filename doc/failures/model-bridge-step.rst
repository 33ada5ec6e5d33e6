=============================================
Model static phase error set by the time step
=============================================

Cause
=====

The behavioural loop at tt with a maximum step of 2 ps settled to a static
phase error of 1.78 ps with 0.11 ps of ripple, and took 523 ns to settle
within 2 ps. An ``adc_bridge`` sees a threshold crossing at the first time
point after it, so each clock edge can be up to one step late, and with
2 ps steps this bias is nearly as large as the settling band.

Fix
===

The maximum step is 1 ps. The same run then gives −0.12 ps and 363 ns, and
a check at 0.5 ps gives −0.17 ps and 367 ns, so 1 ps is close to converged
for twice the CPU time of 2 ps (18 s against 9 s).
