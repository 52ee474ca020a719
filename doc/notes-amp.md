# papavol_amp: notes of the repair (helper "amp")

Each design failure met while repairing papavol_amp (review R13 to R16, R18): what failed, its cause,
its fix, and the run that showed it. "Scratch" runs are plain ngspice on exploration decks with the
kit's corner models and `.spiceinit` (`ngbehavior=hsa`), as the brief allows for device-level work;
every figure of a row comes from `signoff sim` and names its command.

## Kit facts measured first

- **Threshold mismatch of the lvt devices** (scratch, 2026-12-23, tt, 200 seeded pairs each, W/L 4/2,
  1 uA, diode-connected, MC_MM_SWITCH=1): nfet_01v8_lvt sigma(dVgs) 2.73 mV, A(dVt) 7.7 mV um (5.45
  mV um per device; the model's sw_mm_vth0 is 5.456); pfet_01v8_lvt 4.66 mV, A(dVt) 13.2 mV um (9.3
  per device; model 10.89; W/L 20/0.5 gives 13.4). Standard devices: nfet_01v8 A(dVt) 5.3, pfet_01v8
  8.9 mV um. The models carry threshold mismatch only (no tox or mobility term), 1/sqrt(W L).
- **gm/Id of the lvt devices at ss, -40 C** (scratch, diode-connected): pfet_01v8_lvt reaches gm/Id 12
  only at about 1.4 uA per um of W at L 0.35 (W 2.8 at 4 uA, Vsg 0.62 V); at L 0.5 and above its
  threshold is 0.66 to 0.69 V, so the ss stack allows L 0.35 to 0.5 only. nfet_01v8_lvt gives gm/Id
  12.4 at W/L 1 (L 8: Vgs 0.64 V). pfet_01v8_lvt at ff, 85 C has a threshold of 0.12 V at L 0.35 and
  0.21 V at L 0.5: the p pair conducts with its gate above its source there.

## The gm/Id row (R16) against offset and iq

Offset needs an input-referred sigma of about 1.6 mV (10 mV at the output is 5 mV at the input, about
3 sigma over 30 samples). With both pairs on at VDD/2 their thresholds enter weighted by their gm. A p
pair at gm/Id 12 and L 0.35 to 0.5 has W/L of about 0.25 per uA of device current; the area it needs
(25 um2 for 2.1 mV per device) then needs about 100 uA per device. The iq row leaves about 16 uA
for both tails. So the p pair cannot be in strong inversion with the offset and iq rows met; the n
pair can (L 8). See the attempts below.

## Failures and fixes
