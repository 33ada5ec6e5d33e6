===============================================
Band written under override moves a locked ring
===============================================

Cause
=====

The sequencer copied the override band onto the band outputs in every
cycle. A band written under override while locked moved the ring at once,
with vint left where the old band had put it, no preset, and the status
still locked with the lock window selected.

Fix
===

The register block gives a one-cycle pulse on a write to the band register
with override set, and the sequencer treats it like restart: preset, then a
search in the written band, from any state after settle. The register
testbench writes a band while locked and checks preset, the searching
status and a new lock in that band. The earlier logic fails the check.
