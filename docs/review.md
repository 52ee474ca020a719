# Papavol review table

Each finding of the design review (`design-review.md` in the shared plan, R1 to R12), the bench or
test that guards it, its status and the run. "Sign-off run" is `signoff run signoff/papavol.toml`
(schematic netlists, corners tt, ss, ff as the specification's table); `bench.py X --corner C` is
`python3 scripts/bench.py X --corner C`. The statuses are those of the sign-off run of 2026-12-23 00:04 UTC
(README, Results). The second reading's cases are in `doc/design_review.rst`.

| # | finding | guard | status |
|---|---|---|---|
| R1 | input stage dead zone at ss | `benches/gm.sp` prints both pairs' currents at VDD/2 (`npair_ua_mid`, `ppair_ua_mid`); project row `pair_current` (smaller pair current at least 2 uA) and locked row `gm_flatness` | met: both pairs conduct at VDD/2, smaller 5.52 uA at ss; gm flatness 12.2% worst (ss) |
| R2 | 4x current-switch hand-over bump | locked row `gm_flatness` (`gm.gm_dev_pct`, every corner); the datasheet plot of gm against common mode is not built yet | met: 12.2% worst (ss); the plot is pending with the datasheet |
| R3 | class-AB output stack at ss; output PMOS leakage | `thd` row at every corner, `ipd` row at ff; the operating-point table of papavol_amp at ss in `docs/design-notes.md` | THD met at every corner (-91.1 dB worst, ff), ipd 0.167 uA at ff; the class-AB bias stacks two Vgs and one Vdsat, a deviation noted in the design notes (22 mV of saturation margin on MNAB at ss) |
| R4 | tap switches off at ss mid-supply | `benches/cell/tapsel_ron.sp`, project row `switch_ron` (largest on-resistance over VX = VDD/4..3VDD/4 at most 10 kOhm, every corner) | met: 4.88 kOhm worst (ss) |
| R5 | stability only checked at beta = 1 | `benches/loop.sp`: small-step overshoot at the nine codes and mute, every corner, project row `loop_overshoot` (at most 8.8%, a two-pole loop's overshoot at 60 degrees) | met at every code and corner: 6.41% worst (mute, ff). Large-signal: the common-mode loop oscillates after wake-up at ff (wake_time pending) |
| R6 | loop gain at 3 kHz too low at ss | `thd` row at every corner; the longfft harmonic table is not built yet | THD -91.1 dB worst (ff); longfft pending |
| R7 | summing stage starved at an extreme source common mode | `tests/cases/gain_source_cm.sp`, project row `gain_source_cm` (0 dB gain change at 0.1 VDD and 0.9 VDD source common mode, at most 0.01 dB); `iq` row | met: 0.0062 dB worst (ff) |
| R8 | output short opened before the bias started | `benches/wake.sp`: `step_mv` (stretch row `wake_step`) and `pd_vd_mv`, the differential output during power-down, as the project row `pd_output` (at most 5 mV) | met: 0.48 mV in power-down, wake step 3.4 mV worst (ff) |
| R9 | supply ramp with PD low leaves the sequencer random | `tests/cases/wake_vdd_ramp.sp`: project rows `ramp_mute_early` (MUTE never low before BOK with VDD above 1 V) and `ramp_mute_count` (MUTE released at least 13 us after BOK); `benches/cell/bias_startup.sp` (BOK never high with a current under 80%) | met: never early; MUTE 13.16 us after BOK |
| R10 | power-down current of the clocked logic | `ipd` row at ff (1 ns clock edges), `iq` row; clock gating in `rtl/papavol_ctrl.sv` | met: 0.167 uA at ff, logic included |
| R11 | VOCTL applied combinationally | `tests/rtl/tb_papavol_logic.sv` (skewed 0111 to 1000 change, one-sample glitch), the command bench `rtl` and project row `rtl_bench` (no failed check) | met: 12 checks, 0 failures |
| R12 | amplifier noise with flicker | stretch row `noise` at every corner | missed: 30.7 uVrms worst (ff) against 25; pending |
