# Notes: papavol_bias supply supervision and start-up (helper "bias")

Design failures met while reworking papavol_bias for review R17, each with its cause, its fix and the
run that showed it. Runs are `signoff sim signoff/papavol.toml BENCH --corner C --samples 0` unless
named as a scratch run (plain ngspice on the kit's header, device-level exploration).

## The amplifier's least working supply

- **The 0 dB gain at DC says nothing.** A slow VDD ramp with a DC input (first version of
  `bias_headroom.sp`, 2026-12-23) kept the DC output within 0.01 dB down to 1.02 V (tt) and 1.16 V
  (ss): the loop gain at DC is large even with devices in triode. Fix: the bench steps VDD and measures
  the 1 kHz gain (.ac at each step), where the loop gain is about 70 dB and falls as devices leave
  saturation.
- **The amplifier oscillates in common mode after a PD release at 1.98 V with MUTE and SHORT low**
  (tt, scratch run of the first `bias_headroom.sp`, 2026-12-23): the output common mode swings 0.48 to
  1.73 V until VDD falls under about 1.66 V. This is review R13's large-signal common-mode
  oscillation; it is the amplifier's, not the bias's. The bench no longer releases PD at full supply.
- **Operating points at ss fail under about 1.25 V** (scratch, op after alter at each VDD): each
  step fell back to a transient operating point and the sweep took over 10 minutes. The bench now
  runs only the .ac at each step (its own operating point); the steps under 1.25 V still fall back.
- Which devices set the limit in this worktree's amplifier (scratch .dc sweeps, 2026-12-23, 0.5 V
  differential output): the CMFB tail MCMT leaves saturation at 1.61 V (ff), 1.55 V (tt), 1.51 V (ss);
  at ss the loaded output stage's MNAB_P is already in triode at 1.67 V and the class-AB bias sink
  MABS_N leaves at 1.52 V. The input pairs (weak inversion in this worktree) keep saturation down to
  1.2 V. By the 1 kHz gain the amplifier works far lower (under 1.2 V at tt, 1.22 V at ss, 1.32 V at
  ff).

## Headroom detector

- **An input-stage replica alone trips too low at ff.** A replica of Vgs(nfet_01v8_lvt) +
  Vsg(pfet_01v8_lvt) + tail rises at 1.56 V (ss), 1.38 V (tt) and 1.23 V (ff) (scratch `trip` runs,
  2026-12-23), under the amplifier's least working supply at ff (1.32 V by the 1 kHz gain). Cause: the
  lvt devices' thresholds fall by about 0.4 V from ss, -40 C to ff, 85 C. A PTAT resistor term cannot
  make up for it (a PTAT voltage grows only 1.54 times from -40 to 85 C, so 0.24 V more at ff needs
  0.16 V more at ss, over 1.62 V). Fix: a second detector, a floor: a long pfet_01v8 diode (0.42/16) in
  strong inversion on the PTAT reference current, whose Vsg is 1.42, 1.44 and 1.45 V at ss, tt, ff
  (scratch diode characterisation); BOK needs both. H1's replica diodes are long and narrow (0.42/3.5
  and 0.42/4) for the same reason: at the PTAT current their spread over the corners is smaller.
- **The first replica (wide, short diodes) tripped at 1.1 V at ss.** The diodes were in weak
  inversion, far from the 0.12 V overdrive of the amplifier's pairs. Fix: 0.42-wide diodes at L 3.5 to
  4, sized by the ss trip: L 3 gave 1.53 V, L 4 gave 1.56 V (W 0.42; later W 0.84, below).
- **Re-arming.** The old latch re-armed only through PD. Fix: MQR pulls Q low while H (no headroom)
  is high. In a dip the detector says 'no headroom' while the reference still runs, Q goes low and
  stays low (MCQ), and on the return MSU pulls S up if the reference has stopped; a fast return is also
  caught by MCS. Bias-alone dips (1 us edges, 10 ns edges, 1 ms return) restart at tt, ss and ff
  (`bias_trip`, dip_restart_fail = 0).
- The detectors' PD paths: D1 and D2 to VDD, K1 and K2 to VSS; the bias draws 2.9 nA in PD at ff,
  1.98 V, 85 C (scratch, 2026-12-23).

## Cases on the whole macro

- **The macro's output oscillates in common mode at tt in the dip case, before the dip as well**
  (`wake_vdd_dip` at tt, 2026-12-23: over 40 to 60 us, before the dip, the output common mode swings
  0.47 to 1.55 V and the differential output 0.456 to 0.547 V). Cause: review R13's common-mode limit
  cycle of this worktree's papavol_amp, with the 20 pF from each output to VSS and the 100 Ohm sources
  that the cases use (the wake bench has neither). Not the bias's: BOK, the sequence and MUTE behave.
  The figure dip_pre_dev_pct shows the amplifier's state before the dip beside the after-dip figures.
- **A plain ngspice rerun of a sign-off deck settled where sign-off did not.** Rerunning
  `run.sp` in its folder left out the kit's `.spiceinit` (ngbehavior=hsa): without it the tt dip
  case settled at 0.4996 V by 110 us; with it, the common-mode oscillation above. Reruns for
  waveforms are made with the `.spiceinit` of the run beside them.

## Current detectors under mismatch

- **BOK never rose in one of 40 draws at tt** (`bias_trip --corner tt --samples 10`, 2026-12-23, the
  slow-ramp copy of sample 7: C1 at 0.46 V and C2 at 0.91 V with the reference settled). Cause: the
  replica MNR had 4 units, so fr = 0.79 of the settled current: 21% of margin against about 8% of
  current mismatch (sigma) between the 8/2 lvt PMOS mirrors in weak inversion. Fix: 3 units (fr = 0.70,
  30% of margin) and MPA, MPB, MPC at 16/4 (half the mismatch).
- **H1's rise spread 24 mV (sigma) at ss and reached 1.607 V in 10 draws** (`bias_trip --corner ss
  --samples 10`, 2026-12-23, 13 mV under 1.62 V). Cause: 0.42-wide replica diodes (0.42/3.5 and
  0.42/4) and their mirror. Fix: 0.84/7 and 0.84/8 (twice the area each), with L re-set by the ss rise
  (scratch: 0.84/6 gave 1.50 V, 0.84/7.5 gave 1.53 V): 1.506 to 1.558 V over 10 draws, sigma 17 mV.

## Fast supply falls

- **At ss, BOK stayed high through a 1 us fall to 0.6 V, and MUTE stayed low until the supply came
  back** (`wake_vdd_dip --corner ss`, 2026-12-23, commit 46417f7: dip_mute_unsafe = 1; MUTE low while
  VDD rose through 1.0 to 1.1 V on the return, BOK falling only at 81.45 us). Cause: K1 fell in time,
  but the NAND's pfet_01v8 pull-ups (threshold about 0.9 V at -40 C) left H at 0.35 to 0.55 V while
  VDD fell through 1.2 to 1.0 V, too low for the NOR's nfet_01v8, and under 0.9 V nothing of the
  standard-threshold logic (the bias's or the sequencer's) switches at ss. Fix: the NAND's PMOS, the
  NOR's NMOS on H, the re-arm device MQR and MI3's PMOS in lvt (L 1 for the PMOS, L 0.5 for the NMOS;
  each has zero Vds in PD). In a bias-alone 1 us dip BOK now falls at VDD = 1.13 V (ss), 0.98 V (tt),
  1.04 V (ff) (scratch, 2026-12-23).
