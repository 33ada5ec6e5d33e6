=================================================
Model phase error read from the wrong clock state
=================================================

Cause
=====

In an early behavioural loop run at tt the error settled at −1280 ps,
exactly 0.4 Tref, although the loop had locked. The reference clock was taken
from the reference module's ring output, whose edges follow its ``phase``
state, while the error was read from its ``divphase`` state, which held the
phase step. The two states differed by the step and the initial offset.

Fix
===

The reference clock is the module's ``div`` output with a ratio of 1, so
the clock and the state that the error is read from are the same.
