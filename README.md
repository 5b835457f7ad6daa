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

All figures below come from the schematic (estimated wire loads, kit junction areas). They come from the clean-clone run of `.ci/run` on commit 416ad50, whose sign-off part ran every row's runs (schematic, fixed-seed mismatch samples) in 10.3 minutes on 8 cores (80 core-minutes, the whole script 11.3 minutes) and failed only on the rows listed in `signoff/pending`. No figure comes from an extracted layout yet, and the model is not built yet.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| tracking | within +-3 % | +1.54 % | slow_hot 20 MHz, sample 1 (-1.48 to +1.54 % over the 40 samples) | met on the schematic |
| lock_time | at most 40 us | 15.5 us | slow_hot 20 MHz from the low rail (5.4 to 15.2 us elsewhere) | met |
| delay_ripple | at most 0.5 % | 0.065 % | slow_hot 5 MHz | met |
| gain_flatness | at most 0.4 dB | 0.32 dB | typ 20 MHz, sample 5 | met |
| dynamic_range | at least 60 dB | 55.5 dB | fast_cold 20 MHz, 93 mV peak at so over 110 uV (57.6 to 59.9 dB at the other corners at 20 MHz, 62.4 to 66.0 dB at 5 MHz) | missed |
| loop_phase_margin | at least 60 deg | 67.5 deg | fast_cold 20 MHz, crossover 156 kHz (51 to 61 kHz at slow_hot) | met |
| follower_phase_margin | at least 60 deg | 91.3 deg | fast_cold (91.3 to 101.5 deg) | met |
| power | at most 4 mW | 3.90 mW | typ 20 MHz | met |
| function_typ | within +-3 % | -0.08 % | typ 20 MHz from the low rail | met |
| function | within +-3 % | -0.25 % | fast_cold 20 MHz from the high rail (-0.25 to +0.08 % over the 16 points) | met |
| startup | at most 40 us | 17.5 us | slow_hot 20 MHz (5.6 to 9.5 us at the other corners) | met |
| model_agreement | at most 1 pp | not measured | model not built | open |
| lock_40mhz (stretch) | within +-3 % | +0.39 % | typ 40 MHz | stretch, gates nothing |
| pair_mismatch (own) | sigma at most 0.92 % | 0.49 % | slow_hot 5 MHz (0.30 to 0.49 % at the eight points) | met |
| detector_zero (own) | within +-0.3 % | +0.044 % | typ 5 MHz | met |
| dynamic_range_band3_bottom (own) | at least 60 dB | 54.2 dB | fast_cold 13.1 MHz (54.7 to 57.1 dB at the other corners) | missed |
| tracking_harmonics (own) | within +-3 % | -0.27 % | fast_cold 20 MHz, 3rd at 117 and 5th at 34 degrees (-0.27 to +0.06 %) | met |
| tap_gain (own) | within +-2 % | -1.52 % | fast_cold 20 MHz (-1.52 to -0.94 % at the eight points) | met |
| tap_thd (own) | at most 1 % | 0.92 % | typ 20 MHz (0.39 to 0.92 % at the eight points) | met |

Against the run on commit cbd5b3d, power fell from 5.38 to 3.90 mW. The converters carry their V2 replica at half current, the preamps run at half current into twice the load, the references to the converters and the follower are 5 uA, the band-3 capacitor and the core's PMOS area are 5 % smaller, and the class-A input stage lost two thirds of its level-shift current. The tap current now follows the current into si within 1.5 % with 0.4 to 0.9 % THD, where it was 8 % low with 3.7 % THD. The dynamic range is still missed: the class-A input stage reaches 1 % THD first, and two class-AB versions were built and not adopted (`doc/failures.rst`, section 7). The loop and start-up runs are shorter, and the whole CI script took 11.3 minutes.

## Commands

The main job, the closed loop at the typical corner locked at 20 MHz from the low rail:

    make loop

The tests, which are what CI runs (`.ci/run` installs what they need and calls this):

    make test

`make test` runs the unit tests of the measurement scripts and design tools with pytest, prints `signoff/pending`, and then runs `signoff run` on each configuration in `signoff/`.

Design runs outside CI, each writing its result into `doc/`:

| Target | What it runs |
|--------|--------------|
| `make tables` | Mismatch contribution tables of the section pair and the detector at fast_cold 5 MHz and typ 20 MHz, and of the pair at slow_cold 20 MHz (`tools/contribution.py`) |
| `make crossings` | Each block's shortest bench at the crossings of the corner ranges (`tools/crossing.py`) |
| `make -k step` | A 1 % step of fref in the locked loop, beside the `loopgain` bench |
| `make plots` | The lock transients of the datasheet, from the loop runs of the last whole sign-off run |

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
