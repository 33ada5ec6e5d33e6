tarvik_ctrl through d_cosim with a quiet loop
* ---------------------------------------------------------------------------
* cosim_harness.sp  Harness run with the divided clock held high
* ---------------------------------------------------------------------------

* The test writes the library path and sim_args in place of the two
* markers, and sets reset_low to 0.7 for a run without reset. fb high and
* both comparators low make every lock count run.

Vref   refa  0  PULSE(0 0.7 1n 10p 10p 1.59n 3.2n)
Vfb    fba   0  0.7
Vrst   rsta  0  PWL(0 {reset_low} 5n {reset_low} 5.01n 0.7)
Vquiet quiet 0  0

Ain    [rsta refa fba quiet quiet] [rst_d ref_d fb_d above_d below_d] bridge
.model bridge adc_bridge (in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)

.model ctrl d_cosim simulation="LIBRARY" delay=100p sim_args=[ARGS]
Actrl  [rst_d ref_d fb_d above_d below_d]
+      [b3 b2 b1 b0 r1 r0 p2 p1 p0 i2 i1 i0 preset wide settle locked searching failed
+       lost_lock search_failed] ctrl
Rload  refa 0 1k

.param reset_low=0
.tran 100p 1.2u 0 100p

.control
run
remcirc
echo tarvik_run_complete
.endc

.end
