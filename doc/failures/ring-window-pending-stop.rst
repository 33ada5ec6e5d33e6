Ring window emptied by a stop left pending
==========================================

Cause
-----
At the crossings of ss with passives 0.8 (run at −40 °C) and ff with
passives 1.2 (run at 125 °C), the vco_range bench stopped with "lock04_2.dat
holds fewer than two points" and "lock01_2.dat holds fewer than two points",
run with ``signoff sim signoff/tarvik.toml vco_range --corner C --at
res_scale=S --at cap_scale=S`` on commit c13549b. In both, the band is swept
over the lock window at the other temperature extreme, and the window at
0.42 vdd holds one point. The model bench reaches the same deck through its
restarted runs, but on commit c13549b it ran through at both crossings, with
the figures that it gives after the fix.

Each restarted window stops at the first falling crossing of out after half
a slowest period before its end (``stop when`` on an elapsed-time source and
on out). The window before it, at 0.36 vdd, ran slower than it was sized
for (band 4 at ss, 0.6332 ns sized for 3.25 GHz, falling crossings at
0.3233 ns and at 0.6332 ns). Its falling crossing fell between the last two
time points, so the stop fell due on the transient's final point. ngspice
then ends that transient normally ("No. of Data Rows : 150") but keeps the
stop request, and the next transient stops after its first point. The
``delete all`` that follows each window removes the condition but not the
request. The single point is no "whole period", so the window was not
retried, and the bench stopped. The lock-window readings, Ki ratios, drift
margin and drift rows were then unknown at that crossing.

Fix
---
The early stop carries a third condition, elapsed time below the window's
end less 0.1 ps (STOP_GUARD_PS), so it cannot fall due on the final point.
A ring that reaches its falling crossing there runs to the end of its
window with no request left, and its window is read, or retried when it
holds no whole period. A ring that does not oscillate still fails after
its retries. The lock04 deck, edited in this way and run by hand, wrote
134 points in the window that held one. tests/test_bench_vco_range.py
runs the windows through a stand-in for ngspice that keeps a stop met on
a final point pending, on a synthetic ring whose falling crossing lies
between the last two points. The deck passes, the deck without the third
condition stops with "fewer than two points", and a dead ring fails. With
the fix (``make crossings`` on commit c1109ad), vco_range completes at both
crossings. At ss with passives 0.8 it gives a drift margin of 25.7 mV at
−40 °C and 29.2 mV at 125 °C and Ki ratios of 0.890 to 1.089. At ff with
passives 1.2 it gives 25.1 mV at 125 °C and 9.6 mV at −40 °C, which misses
its 15 mV row (band 12, which drifts by 0.356 GHz from −40 to 125 °C).
