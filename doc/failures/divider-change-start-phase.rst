Divider change run at ff with single wire loads
===============================================

Cause
-----
In the wire-load sweep the divider bench stopped at ff with wire_scale 1
("no high time at N = [16]"). Its change run reported N = 16 as counted
wrong and not settled. The waveform shows a correct counter. div2 powered up
in its other state, so the first fb edges came at 2.77, 10.77 and 18.77
input periods after the clock started, one period later than at every other
run (1.85 to 2.13 at tt, ss and ff with wire_scale 2). The change from N = 8
to N = 16 at 24.125 periods then met the counter before its terminal count,
and the counter ran on to the new terminal count. fb rose 10.6 input periods
after the change, then at 16-period intervals (34.77, 50.77, 66.77). The
segment ends after 2 N + 8 = 40 periods, at 65.6, so it held two rising
edges where the check needs three. The schedule places every change at a
fixed phase of the input clock and relies on the counter's state at that
time, which only holds for one of div2's two start states.

Fix
---
Proposed for the divider bench, not applied here: give each segment
3 N + 4 input periods, the bound of N + 4 periods to the first fb edge with
two whole periods after it, so that the check holds for either start state.
The alternative is to start the ratio schedule from the first fb edge of a
run, which keeps the run's length. The divider design is unchanged.
