Trim state's operating point lost after the trim step
=====================================================

Cause
-----
The transistor run's state is solved twice: once at the vint that the band
sweep predicts, for the trim run, and once at the vint after the trim step.
Both operating points started from the bias block's ramped state alone. With
the present ring and detector sizes at tt, the first (vint 0.339485 V) was
found, but the second (vint 0.338151 V, 1.3 mV lower) stopped with "timestep
too small, trouble with node vprop" after 2.7 minutes of CPU, and the bench
gave no figures.

Fix
---
Every state after the first is given the one before as .nodeset, with vint
and vprop left out because their sources hold them. The same tt deck then
solves in 0.15 s of CPU. Its bias nodes agree with the first state's to
within 3 nV and the ring's first node moves by 1.4 uV.
