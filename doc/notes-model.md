# Papavol model notes

The Python model (`model/papavol_model.py`), its command bench `model` (`model/model_bench.py`, block
decks in `benches/model/`), `make model`, `make longfft` (`model/longfft.py`) and the planted fault
`tests/faults/model_tap_transposed.patch`. Each failure met on the way: what failed, its cause, its fix,
and the run that showed it. "Scratch" runs are plain ngspice on a copy of a block deck with the corner
header and cells of a sign-off run and the kit's `.spiceinit` (ngbehavior=hsa), 2026-12-23.

## How the model is built

- Feedback network (`model_string.sp`): papavol_string with papavol_tapsel, the selected tap's VX held at
  VDD/2 by an ideal source (the amplifier's virtual ground), 1 V AC at IN in one copy and at OUT in the
  other. The currents into VX are y_in and y_f of each code at 1 Hz (resistances) and 1 kHz (gains),
  the tap switches' off conductance and the string's distributed capacitance included.
- Amplifier (`model_amp.sp`): papavol_amp with papavol_bias, open loop above a 1e-9 Hz DC loop, loaded as
  in the closed loop (the gains bench's load and each string from its output to the source). A0 and two
  poles are fitted to A(f) from 1 Hz to 1 MHz (within 0.011 dB over 100 Hz to 20 kHz at every corner);
  the operating point gives the input-referred offset, `.noise` the input-referred density.
- Gain of code k: G = Zf/Zin * 1/(1 + 1/(A beta)), Zin with the gains bench's 100 Ohm source in series,
  beta = Zin/(Zin + Zf). Offset: Vos_in * (1 + Rf/Rin). Noise: e_n * (1 + Rf/Rin) and each side's string,
  4kT Rf (1 + Rf/Rin), integrated over 20 Hz to 20 kHz.
- Distortion (`model_thd.sp`): papavol_amp closed at 0 dB by its strings (code 0000's taps wired to the
  inputs), the THD bench's source and load, one period after 0.25 ms. Harmonic k of the record times
  |1 + T(k f0)| is harmonic k of an output-referred curvature p(v) = b2 v^2 + ... + b7 v^7, solved
  exactly (triangular in the Chebyshev weights). Other codes and levels: p's harmonics at that level,
  divided by that code's |1 + T(k f0)|.
- Reference (`benches/gains.sp` itself, run by the command on papavol_core): the step errors the gains
  bench measures.

## Limits of the model

- Mismatch: each deck draws its own mismatch, so in a mismatch sample the model's strings are not the
  core's strings. The row model_agreement runs at nominal (it has no samples) and the bench is built
  for that; under `--samples` the agreement figure compares two different draws.
- Distortion phase: at 1 kHz the record's third harmonic, referred back through 1 + T(3 kHz), is not in
  phase with the fundamental (about -69 degrees at tt), so a memoryless polynomial cannot hold the
  phases. The model keeps the magnitudes (each sign from the in-phase part); THD needs no phase.
- Cf (1.5 pF inside papavol_amp, across each Rf) and the amplifier's input capacitance are not in the
  network's Zf and beta: at 1 kHz they move the gain by under 1e-4 dB.

## Failures and fixes

- **String deck: `ac lin 2 1 1k` gave a scalar** (scratch, tt: "indexing a scalar (vxa#branch)" for
  every code). Cause: ngspice made one point of a two-point linear sweep. Fix: two one-point `.ac` runs,
  1 Hz and 1 kHz.
- **String deck: the 1 Hz results vanished after the 1 kHz run** (scratch, tt: "&rin: no such
  variable"). Cause: vectors made after an analysis live in its plot, and the next analysis changes
  the current plot. Fix: each result printed before the next analysis.
- **Figures with six digits** (scratch, tt: rin0 = 201343). Cause: `echo "$&x"` ignores `numdgt`. The
  step error needs 1e-4 dB, which six digits barely give. Fix: the model's decks use `print` under
  `set numdgt=10`; the parser reads both forms. The reference (the gains bench) keeps its six digits:
  a resolution of 1e-4 dB on a 0.03 dB limit.
- **Amplifier deck: `.noise` aborted** (scratch, tt: "no data saved for Noise analysis; analysis not
  run"). Cause: a `save` line for four nodes left the noise analysis nothing to save. Fix: no `save` in
  that deck (the amplifier alone is small).
- **The reference failed in the command: "unknown subckt sky130_fd_sc_hd__nand2b_1"** (`signoff sim
  signoff/papavol.toml model --corner tt --samples 0 --out build/sim-model`, 09:50 UTC). Cause: a
  command bench gets only the listed cells in $SIGNOFF_NETLIST; for a deck bench, signoff adds the kit's
  standard cells itself. Fix: the command copies the standard cells that the deck's logic uses (found
  through its includes) from the kit's `sky130_fd_sc_hd.spice` into the run folder.
- **Test inputs not committed** (`git add tests/cases/model_string_missing.log`: ignored). Cause: the
  project ignores `*.log`. Fix: the garbled and incomplete deck outputs are `.txt`.
- **Model THD 0.12 dB under the record at ss** (`signoff sim signoff/papavol.toml model --corner ss,ff
  --samples 0 -j 2 --out build/sim-model-ssff`, 09:52 UTC: model -97.36 dB, record -97.24 dB; the
  record's 7th harmonic -113.8 dB). Cause: a polynomial to v^5 has no 7th harmonic. Fix: to v^7: the
  model's THD lies within 0.03 dB of the record at tt, ss and ff (refit of the same records).
- **Long records at 2 Vpp out at every code were not physical.** At -24 dB that needs a 32 Vpp source,
  far beyond the pins' range (VSS to VDD). Fix: `make longfft` uses the THD bench's source (2 Vpp
  differential) at every code, so the output falls with the gain and the record's THD at low codes
  lies in its noise floor, as a real long FFT shows; the model's closed-form THD stands beside it.
- **Model THD optimistic under the fit's level** (open). Transistors at tt with the THD bench's source:
  code 0001 (1.42 Vpp out) -102.51 dB and code 0010 (1.00 Vpp out) -106.36 dB (`signoff sim
  signoff/papavol.toml thd --corner tt --samples 0 --at c0=1`, and `--at c1=1`, 12:35 UTC); the model
  says -104.00 and -109.40 dB. A scratch run of `model_thd.sp` at code 0000 with 1.42 Vpp out gave
  -101.22 dB against the model's -102.64, while code 0001 at the same level gave -102.51: the loop-gain
  scaling between codes (1.3 dB measured, 1.37 dB in the model) holds, and the level dependence does
  not. Cause: the third harmonic falls by only 1.55 dB for 3 dB less level (a cubic term gives 3 dB),
  a behaviour of the class-AB output stage that a power series fitted at one level cannot follow.
  Tried: a least-squares fit at two levels (orders 5, 7 and 9, relative weights), and an exact fit of
  harmonics 2 to 5 (or 2 to 7) at both levels with orders 9 and 13: each missed the 2 Vpp THD by 0.3 to
  4 dB or raised the unfitted 7th and 9th harmonics; none was taken. The model keeps the one-level fit,
  exact at the specification's level (within 0.03 dB of the record at every corner), and
  doc/longfft.md says that under it the model's THD is optimistic. It does not touch THD+N there: the
  noise is 15 to 25 dB larger.

## Checks against the transistor benches

Model (the model bench in `make longfft`, `signoff sim signoff/papavol.toml model --corner tt,ss,ff
--samples 0 -j 2 --out build/sim/longfft`, 12:50 UTC, the run of doc/longfft.md; a run at 12:45 gave the same figures) against the benches' own runs:

| corner | model step error / gains bench, dB | model THD / thd bench, dB | model noise / noise bench, uVrms |
|---|---|---|---|
| tt | 0.02552 / 0.0255 | -99.57 / -99.57 (09:41 UTC) | 26.25 / 26.23 |
| ss | 0.02554 / 0.0255 | -97.26 / -97.23 | 24.30 / 24.48 |
| ff | 0.02562 / 0.0255 | -88.78 / -88.80 | 27.64 / 27.61 |

The gains bench's figure is the reference run inside the model bench; thd at ss and ff: `signoff sim
signoff/papavol.toml thd --corner ss,ff --samples 0 -j 2 --out build/sim-thd` (12:27 UTC); noise:
`signoff sim signoff/papavol.toml noise --corner tt,ss,ff --samples 0 -j 1 --out build/sim-noise`
(12:11 UTC). Offset is not compared: at nominal both are zero (model 1e-8 mV, offset bench 8e-8 mV at
tt); the model's offset means something only in a mismatch sample, which the model does not follow.

## The planted fault

`tests/faults/model_tap_transposed.patch` moves code 0100's tap from node 134 to node 143. On a copy
of the project with the patch and `make netlist`, model.step_err_max_db is 0.69996 dB at tt
(`signoff sim signoff/papavol.toml model --corner tt --samples 0 --out build/sim-fault`, 09:58 UTC) and
0.69995 / 0.69995 / 0.70011 dB at tt / ss / ff in signoff's own fault run of a scratch configuration
holding the proposed row model_step_error and the [[fault]] (`signoff run signoff/papavol.toml --only
faults -j 2`, 10:00 UTC): "fail model_step_error: 0.700105 dB (at most 0.1) at ff; 3 values ... 3
outside". model.step_agree_db stays at 5e-5 to 1.2e-4 dB, since the reference sees the same string.
That run's clean half ran every row of the configuration with its mismatch samples and stopped at
signoff's 60-minute time-out, so the fault check as a whole reported an error there.
