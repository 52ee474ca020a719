Papavol: cases from the second reading of the plan
==================================================

The second reading of the plan and the specification (nothing simulated at the time) raised the cases
below. Each was run on the first-cut circuit; this page keeps those that held for the plan, in short,
with what now guards them. The project's review table for the first review (R1 to R12) is
``docs/review.md``.

Case 1: output common mode after a wake-up with the source at a rail
--------------------------------------------------------------------

In power-down, MUTE and SHORT are high and nothing drives the outputs, so the outputs and both amplifier
inputs sit at the source common mode, which the specification allows anywhere from VSS to VDD. When PD
falls, only one input pair conducts, at 4I, and pushes 2I into each side of the folding stage; with the
tap selector at SEL9 this is positive common-mode feedback, and a common-mode loop whose range only
cancels it (+-2I in the plan) leaves the outputs at the rail while the sequencer releases SHORT and
MUTE. The plan's wake bench held its source at VDD/2 and could not see it.

What held: the plan's +-2I range was not enough. The first-cut amplifier was built with a folding-source
range of 0 to 48 uA (+-3I per side), and its common-mode loop pulls the outputs back from either rail.

Guard: ``tests/cases/wake_source_rails.sp`` (two copies of the macro, sources at VSS and at VDD, PD
released at 10 us), figures ``ocm_err_vss_mv`` and ``ocm_err_vdd_mv``, the output common mode's
distance from VDD/2 once MUTE is released, as the project rows ``wake_cm_source_vss`` and
``wake_cm_source_vdd`` (at most 20 mV) of ``signoff/papavol.toml``. Sign-off run of 2026-12-23 00:04
UTC: no latch at any corner, but the output common mode settles 115 mV (source at VSS) and 111 mV
(source at VDD) from VDD/2 at ss, and 206 and 221 mV at ff, where the common-mode loop also oscillates
after MUTE's release (see ``docs/design-notes.md``). The common-mode loop's gain is too low and its
large-signal stability at ff is not yet there; both rows stay on ``signoff/pending`` with those figures.
