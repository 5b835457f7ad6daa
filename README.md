# hueco-bias

hueco-bias is the tuning bias generator for the continuous-time analog delay taps of a wireline receiver equalizer, on IHP SG13G2 with sg13_hv MOS only, from 3.0 to 3.6 V and -20 to 105 C. A first-order current-mode all-pass master section is phase-locked to a sine reference, so that its 90-degree frequency equals fref. A follower hands the tuning voltage to an identical slave section, whose 90-degree frequency then tracks fref from 5 to 20 MHz without trim.

The master is an all-pass rather than a low-pass or band-pass filter. Its gain stays at unity and its phase runs monotonically from 0 to -180 degrees over the whole tuning range, so the averaged product of its input and output has one sign on each side of lock and the loop captures from either rail.

## Block diagram

```
ref ────► ref_input ─► prefilter ─► mi ─┐   section_pair (band capacitors switched inside)
                                        ├─► master all-pass ─► mo ─► tap dummy + preamp
sig_in ─► sig_input ──────────────► si ─┼─► slave  all-pass  ─► so ─► tap dummy + replica preamp
                                        │        slave tap current ──────────────────────► sig_out
                                        │   converter (master)   converter (slave)  ◄── vtune ◄──┐
mi, mo ─► preamp x2 ─► multiplier (two Gilbert cells, x and y interchanged) ─► integrator ─► follower
band1, band0 ─► capacitor banks    ibias ─► bias (bench-current mirrors, constant-gm core) ─► every block
```

Each block is one hand-written SPICE subcircuit in `circuits/`. The datasheet, `doc/datasheet.rst`, gives the pins, the tuning law, the bands and every figure with its source. The mismatch contribution tables of the section pair and the detector are in `doc/contributions.rst`.

## Results

All figures below come from the schematic (estimated wire loads, kit junction areas), from the whole sign-off run `signoff run signoff/hueco_bias.toml` on commit cbecd93, and are summarized from that run's `spec/table.md`. No figure comes from an extracted layout yet, and the model is not built yet. `.ci/run` on a clean clone of commit dc3f2aa, which has the same circuits and benches, gave the same figures and ended SIGNOFF OPEN (exit 0) in 62 minutes on 8 cores: everything that fails is listed, with its reason, in `signoff/pending`.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| tracking | within +-3 % | -100 % | slow_hot 20 MHz, sample 3 (mismatch samples reach -9.9 % elsewhere) | missed |
| lock_time | at most 40 us | 50 us (not settled) | slow_hot 20 MHz from either rail; 7.3 to 35.7 us at every other point | missed |
| delay_ripple | at most 0.5 % | 0.073 % | slow_hot 5 MHz | met |
| gain_flatness | at most 0.4 dB | 0.479 dB | fast_cold 5 MHz, sample 5 | missed |
| dynamic_range | at least 60 dB | 40.5 dB | fast_cold 20 MHz | missed |
| loop_phase_margin | at least 60 deg | 61.2 deg | slow_cold 5 MHz | met |
| follower_phase_margin | at least 60 deg | 94.9 deg | fast_cold | met |
| power | at most 4 mW | 3.05 mW | typ 20 MHz | met |
| function_typ | within +-3 % | +0.030 % | typ 20 MHz from vss | met |
| function | within +-3 % | -37.2 % | slow_hot 20 MHz; within +-1.0 % at every other point | missed |
| startup | at most 40 us | 48.2 us | slow_hot 20 MHz; 9.5 to 20 us elsewhere | missed |
| model_agreement | at most 1 pp | not measured | model not built | open |
| lock_40mhz (stretch) | within +-3 % | not measured | the ripple probe at 32 MHz falls outside the all-pass range | stretch, gates nothing |
| detector_zero (own) | within +-0.3 % | -0.030 % | slow_cold 5 MHz | met |
| dynamic_range_band2_bottom (own) | at least 60 dB | 39.9 dB | fast_cold 12.5 MHz | missed |
| tracking_harmonics (own) | within +-3 % | -37.2 % | slow_hot 20 MHz; -0.01 to +0.08 % at typ | missed |

## Commands

The main job, the closed loop at the typical corner locked at 20 MHz from the low rail:

    make loop

The tests, which are what CI runs (`.ci/run` installs what they need and calls this):

    make test

`make test` runs the unit tests of the measurement scripts and design tools with pytest, prints `signoff/pending`, and then runs `signoff run` on each configuration in `signoff/`.

Design runs outside CI, each writing its result into `doc/`:

| Target | What it runs |
|--------|--------------|
| `make tables` | Mismatch contribution tables of the section pair and the detector at fast_cold 5 MHz and typ 20 MHz (`tools/contribution.py`) |
| `make crossings` | Each block's shortest bench at the crossings of the corner ranges (`tools/crossing.py`) |
| `make step` | A 1 % step of fref in the locked loop, beside the `loopgain` bench |

## Required tools

| Tool | Use |
|------|-----|
| `signoff` | The project's sign-off. It runs every bench at every corner and mismatch sample and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with the OSDI PSP models | All simulation |
| IHP SG13G2 PDK under `$PDK_ROOT` | Device models |
| Python 3 with numpy, pytest and matplotlib | Measurement scripts, their tests and the datasheet plots |

## Layout of the repository

| Folder | Contents |
|--------|----------|
| `circuits/` | One subcircuit a block, with the reason for each size beside the device |
| `benches/` | Plain ngspice decks and the measurement scripts they call |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests of the measurement scripts and tools, planted faults, test cases |
| `doc/` | Datasheet, design review, design failures and plots |
| `tools/` | Plot generator for the datasheet, the contribution-table and crossing tools |
