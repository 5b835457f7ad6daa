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

All figures below come from the schematic (estimated wire loads, kit junction areas). Unless the row says otherwise they come from the clean-clone run of `.ci/run` on commit 7dae7a3, whose sign-off part ran every row's runs (schematic, fixed-seed mismatch samples) in 93.7 minutes on 8 cores. Apart from the rows listed in `signoff/pending`, that run failed only on `loop_phase_margin`, because the `loopgain` bench left the reference's AC drive on in its final analysis (failure note 6.11). The bench was mended in the next commit, and that row's figure comes from a `signoff sim` run of the mended bench at all eight points. The whole `.ci/run` was not repeated on the mended commit. No figure comes from an extracted layout yet, and the model is not built yet. Rows that miss are listed with their reasons in `signoff/pending`.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| tracking | within +-3 % | +1.26 % | fast_cold 5 MHz, sample 5 (-0.96 to +1.26 % over the 40 samples) | met on the schematic |
| lock_time | at most 40 us | 34.5 us | slow_hot 20 MHz from the low rail (5.3 to 23.2 us elsewhere) | met |
| delay_ripple | at most 0.5 % | 0.14 % | fast_cold 5 MHz | met |
| gain_flatness | at most 0.4 dB | 0.31 dB | slow_cold 20 MHz, sample 3 | met |
| dynamic_range | at least 60 dB | 56.1 dB | fast_cold 20 MHz (57.8 to 60.1 dB at the other corners) | missed |
| loop_phase_margin | at least 60 deg | 69.1 deg | fast_cold 20 MHz, crossover 147 kHz (41 to 43 kHz at slow_hot) | met (`signoff sim`, mended bench) |
| follower_phase_margin | at least 60 deg | 85.2 deg | fast_cold | met |
| power | at most 4 mW | 5.39 mW | typ 20 MHz | missed |
| function_typ | within +-3 % | +0.31 % | typ 20 MHz from the low rail | met |
| function | within +-3 % | -1.71 % | slow_hot 20 MHz from the low rail, still settling | met |
| startup | at most 40 us | 24.4 us | slow_hot 20 MHz (5.3 to 11.9 us at the other corners) | met |
| model_agreement | at most 1 pp | not measured | model not built | open |
| lock_40mhz (stretch) | within +-3 % | -4.22 % | typ 40 MHz | stretch, gates nothing |
| pair_mismatch (own) | sigma at most 0.92 % | 0.89 % | fast_cold 5 MHz (0.35 to 0.85 % at the other points) | met |
| detector_zero (own) | within +-0.3 % | +0.046 % | slow_hot 5 MHz | met |
| dynamic_range_band3_bottom (own) | at least 60 dB | 53.1 dB | fast_cold 13.1 MHz | missed |
| tracking_harmonics (own) | within +-3 % | +0.35 % | fast_cold 5 MHz, 3rd at 117 and 5th at 34 degrees (-0.16 to +0.35 %) | met |

Against the run on commit 47de8b9, the tracking spread fell from -0.83 to +2.61 % to -0.96 to +1.26 %. Two changes made that. Each preamp now takes its reference from its own input through a low-pass, which removed a component at fref on vctrl that had read as about +0.65 % at 5 MHz (failure note 6.9). The trim searches of the `loop` and `loopgain` benches no longer step 0.2 V away from a converged point, which had left 18 of the 48 locked-state runs still settling when tracking was read (failure note 6.10). The pair and the detector add about 0.35 to 0.9 % and 0.3 % sigma (`doc/contributions.rst`). The 40 tracking runs and the 16 runs from the rails still take most of the CI time, which is three times its 30-minute aim.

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
