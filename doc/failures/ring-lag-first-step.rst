Ring lag run short of periods at ss
===================================

Cause
-----
The loop bench's ring lag run first stepped vprop at 1.5 ns and read the
ring's rising edges from 0.5 ns. In the sign-off run on a clean clone of
commit 3574089 the ring at ss rose at 0.512, 0.712, ... 1.312 and 1.512 ns,
so one edge fell on the step and only three whole periods lay before it,
against the four that the lag fit needs. The bench stopped at ss, and every
loop row at ss gave no value. At tt and ff the same run read four and five
periods.

Fix
---
vprop now steps at 2.0 ns and back at 4.5 ns, and the run ends at 7.0 ns,
so at least six periods lie before the first step at every corner. The loop
bench at ss then read a lag of 95.6 ps from 33 edges
(``signoff sim signoff/tarvik.toml loop --corner ss`` on commit 361a7d1).
