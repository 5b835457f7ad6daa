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

While vtune is below the converter's threshold, a small `acquisition` block raises the prefilter's poles, so that the reference still switches the multiplier during lock from the low rail. Each block is one hand-written SPICE subcircuit in `circuits/`. The datasheet, `doc/datasheet.rst`, gives the pins, the tuning law, the bands and every figure with its source. The mismatch contribution tables of the section pair and the detector are in `doc/contributions.rst`.

## Results

All figures below come from the schematic (estimated wire loads, kit junction areas). They come from the clean-clone run of `.ci/run` on commit cbd5b3d, whose sign-off part ran every row's runs (schematic, fixed-seed mismatch samples) in 90.0 minutes on 8 cores and failed only on the rows listed in `signoff/pending`. No figure comes from an extracted layout yet, and the model is not built yet.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| tracking | within +-3 % | +1.42 % | fast_cold 5 MHz, sample 4 (-1.34 to +1.42 % over the 40 samples) | met on the schematic |
| lock_time | at most 40 us | 18.4 us | slow_hot 20 MHz from the low rail (4.7 to 18.0 us elsewhere) | met |
| delay_ripple | at most 0.5 % | 0.14 % | fast_cold 5 MHz | met |
| gain_flatness | at most 0.4 dB | 0.31 dB | slow_cold 20 MHz, sample 3 | met |
| dynamic_range | at least 60 dB | 56.2 dB | fast_cold 20 MHz (57.9 to 60.1 dB at the other corners) | missed |
| loop_phase_margin | at least 60 deg | 69.0 deg | fast_cold 20 MHz, crossover 147 kHz (41 to 43 kHz at slow_hot) | met |
| follower_phase_margin | at least 60 deg | 85.2 deg | fast_cold | met |
| power | at most 4 mW | 5.38 mW | typ 20 MHz | missed |
| function_typ | within +-3 % | +0.27 % | typ 20 MHz from the low rail | met |
| function | within +-3 % | +0.37 % | slow_cold 5 MHz from the low rail (-0.13 to +0.37 %) | met |
| startup | at most 40 us | 19.6 us | slow_hot 20 MHz (5.1 to 9.7 us at the other corners) | met |
| model_agreement | at most 1 pp | not measured | model not built | open |
| lock_40mhz (stretch) | within +-3 % | -4.23 % | typ 40 MHz | stretch, gates nothing |
| pair_mismatch (own) | sigma at most 0.92 % | 0.86 % | slow_cold and fast_cold 5 MHz (0.64 to 0.81 % at the other points) | met |
| detector_zero (own) | within +-0.3 % | +0.046 % | slow_hot 5 MHz | met |
| dynamic_range_band3_bottom (own) | at least 60 dB | 53.4 dB | fast_cold 13.1 MHz | missed |
| tracking_harmonics (own) | within +-3 % | +0.33 % | slow_cold 5 MHz, 3rd at 117 and 5th at 34 degrees (-0.18 to +0.33 %) | met |

Against the run on commit 7dae7a3, lock from the low rail at slow_hot fell from 34.5 to 18.4 us. Below the converter's threshold the prefilter's poles had followed the master down to its floor, so mi fell to about 12 mV and the quads stopped switching. The new `acquisition` block lifts the prefilter until the converter conducts (failure note 6.12). Both converters' floors now share one gate line, which took the converter's share of the pair's tracking error from about 0.47 to 0.19 % sigma at fast_cold and 5 MHz (failure note 3.7, `doc/contributions.rst`). Those changes moved every mismatch draw, so the tracking samples are new draws: they spread from -1.34 to +1.42 %, against -0.96 to +1.26 % before. The 40 tracking runs and the 16 runs from the rails still take most of the CI time, which is three times its 30-minute aim.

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
| `make -k step` | A 1 % step of fref in the locked loop, beside the `loopgain` bench |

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
