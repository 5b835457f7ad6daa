# hueco-bias

hueco-bias is the tuning bias generator for the continuous-time analog delay taps of a wireline receiver equalizer, on IHP SG13G2 with sg13_hv MOS only, from 3.0 to 3.6 V and -20 to 105 C. A first-order current-mode all-pass master section is phase-locked to a sine reference, so that its 90-degree frequency equals fref. A follower hands the tuning voltage to an identical slave section, whose 90-degree frequency then tracks fref from 5 to 20 MHz without trim.

The master is an all-pass rather than a low-pass or band-pass filter. Its gain stays at unity and its phase runs monotonically from 0 to -180 degrees over the whole tuning range, so the averaged product of its input and output has one sign on each side of lock and the loop captures from either rail.

## Block diagram

```
ref ────► ref_input ─► prefilter ─► mi ─┐   section_pair (drawn section_core, banks inside)
                                        ├─► master all-pass ─► mo ─► tap dummy + preamp
sig_in ─► sig_input ──────────────► si ─┼─► slave  all-pass  ─► so ─► tap dummy + replica preamp
                                        │        slave tap current ──────────────────────► sig_out
                                        │   converter (master)   converter (slave)  ◄── vtune ◄──┐
mi, mo ─► preamp x2 ─► multiplier (two Gilbert cells, x and y interchanged) ─► integrator ─► follower
band1, band0 ─► capacitor banks    ibias ─► bias (bench-current mirrors, constant-gm core) ─► every block
```

While vtune is below the converter's threshold, a small `acquisition` block raises the prefilter's poles, so that the reference still switches the multiplier during lock from the low rail. Each block is one hand-written SPICE subcircuit in `circuits/`. The datasheet, `doc/datasheet.rst`, gives the pins, the tuning law, the bands and every figure with its source. The mismatch contribution tables of the section pair and the detector are in `doc/contributions.rst`.

## Results

The figures below come from the clean-clone run of `.ci/run` on commit 48c918f. Every bench ran with the drawn core `section_core` as extracted from its layout (capacitance only) and every other block as schematic with estimated wire loads, over fixed-seed mismatch samples. The sign-off of the whole circuit took 47.1 minutes on 8 cores (362 core-minutes for its rows), the whole script 50.0 minutes, and it failed only on the rows listed in `signoff/pending`. The drawn core's own configuration, `signoff/section_core.toml`, passed: DRC, LVS, extraction, the pair diagnostic and its planted layout fault. The machine of that run is about 2.2 times slower per core than the one of the run on commit d0dd1d7, which took 18.3 minutes, and on 2 or 3 cores the script would pass CI's 120 minutes (listed in `signoff/pending`). The model is not built yet.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| tracking | within +-3 % | -1.21 % | fast_cold 20 MHz, sample 1 (-1.21 to +0.66 % over the 40 samples) | met, extracted core |
| lock_time | at most 40 us | 22.1 us | slow_hot 20 MHz from the low rail (5.4 to 13.6 us elsewhere) | met, extracted core |
| delay_ripple | at most 0.5 % | 0.055 % | slow_hot 5 MHz | met, extracted core |
| gain_flatness | at most 0.4 dB | 0.20 dB | fast_cold 20 MHz, sample 5 | met, extracted core |
| dynamic_range | at least 60 dB | 56.1 dB | fast_cold 20 MHz, 96 mV peak at so over 106 uV (57.6 to 60.0 dB at the other corners at 20 MHz, 62.5 to 65.6 dB at 5 MHz) | missed, extracted core |
| loop_phase_margin | at least 60 deg | 63.4 deg | fast_cold 20 MHz, crossover 190 kHz (56 to 67 kHz at slow_hot) | met, extracted core |
| follower_phase_margin | at least 60 deg | 91.3 deg | fast_cold (91.3 to 101.5 deg) | met, extracted core |
| power | at most 4 mW | 3.95 mW | typ 20 MHz | met, extracted core |
| function_typ | within +-3 % | +0.06 % | typ 20 MHz from the low rail | met, extracted core |
| function | within +-3 % | +0.13 % | slow_hot 20 MHz from the low rail (-0.12 to +0.13 % over the 16 points) | met, extracted core |
| startup | at most 40 us | 24.7 us | slow_hot 20 MHz (6.3 to 11.0 us at the other corners) | met, extracted core |
| model_agreement | at most 1 pp | not measured | model not built | open |
| lock_40mhz (stretch) | within +-3 % | +0.18 % | typ 40 MHz | stretch, gates nothing |
| pair_mismatch (own) | sigma at most 0.92 % | 0.75 % | fast_cold 5 MHz (0.42 to 0.75 % at the eight points) | met, extracted core |
| detector_zero (own) | within +-0.3 % | +0.044 % | typ 5 MHz | met, schematic (no drawn block) |
| core_mo_so (own) | at most 4 fF | 0.06 fF | extracted netlist of `section_core` | met, extracted core |
| core_mi_si (own) | at most 4 fF | 0.10 fF | extracted netlist of `section_core` | met, extracted core |
| dynamic_range_band3_bottom (own) | at least 60 dB | 53.6 dB | fast_cold 13.1 MHz (54.8 to 57.2 dB at the other corners) | missed, extracted core |
| tracking_harmonics (own) | within +-3 % | -0.14 % | slow_hot 5 MHz, 3rd at 117 and 5th at 34 degrees (-0.14 to +0.09 %) | met, extracted core |
| tap_gain (own) | within +-2 % | -1.49 % | fast_cold 20 MHz, tone at fref/5 (-1.49 to -0.95 % at the eight points) | met, extracted core |
| tap_thd (own) | at most 1 % | 0.94 % | slow_hot 20 MHz, tone at fref/5 (0.53 to 0.94 % at the eight points) | met, extracted core |
| band_bottoms (own) | within +-3 % | -0.41 % | fast_cold 13.1 MHz from the low rail (-0.41 to -0.09 % at 13.1, 8.3 and 5.3 MHz) | met, extracted core |
| band_tops (own) | within +-3 % | +0.11 % | slow_hot 13 MHz from the high rail (+0.03 to +0.11 % at 13, 8.2 and 5.2 MHz) | met, extracted core |
| pair_layout (drawn core) | within +-0.3 % | +0.10 % | slow_hot 20 MHz, no mismatch (-0.06 to +0.10 % over typ, slow_hot and fast_cold) | met, extracted core |

The core is drawn as a common-centroid pair by a KLayout script (`layout/`). Its first drawn version passed DRC and LVS but put the slave 55 % off the master in the locked loop, because master and slave wires ran side by side and both sections carry fref. The master's and the slave's wiring now run in separate channels and shielded capacitor columns, with 0.32 fF between them in all. The drawn wiring also added about a third to the band-3 capacitor node, so the band-3 capacitor is 3 units in place of 5, which holds the power at 3.95 mW. Section 6 of the datasheet gives the drawn core, and section 8 of the design failures the three failures met on the way. The dynamic range is still missed: the class-A input stage reaches 1 % THD first (design failures, section 7).

The band is selected from fref by the band table of the datasheet (section 3.3). Every band reaches its rows of that table at every corner, with at least 12 % to either end of its tuning range, and the own rows `band_bottoms` and `band_tops` run the whole loop at the table's edges. The converter's floor sets the bottom of each band. It is 6.6 uA at typ, low enough for the band bottoms at fast_cold and high enough for lock from the low rail at slow_hot in 22.1 us (design failures, section 9).

## Commands

The main job, the closed loop at the typical corner locked at 20 MHz from the low rail:

    make loop

The tests, which are what CI runs (`.ci/run` installs what they need and calls this):

    make test

`make test` runs the unit tests of the measurement scripts and design tools with pytest, draws the layout of the core (`make gds`), prints `signoff/pending`, and then runs `signoff run` on each configuration in `signoff/`: `hueco_bias.toml` for the whole circuit with the extracted core in place, and `section_core.toml` for the drawn core alone (DRC, LVS, extraction and the pair diagnostic).

Design runs outside CI, each writing its result into `doc/`:

| Target | What it runs |
|--------|--------------|
| `make tables` | Mismatch contribution tables of the section pair and the detector at fast_cold 5 MHz and typ 20 MHz, and of the pair at slow_cold 20 MHz (`tools/contribution.py`) |
| `make crossings` | Each block's shortest bench at the crossings of the corner ranges (`tools/crossing.py`) |
| `make bands` | The master's 90-degree frequency in each band with vctrl at either rail, at the four corners, into `doc/results/bands.txt` |
| `make -k step` | A 1 % step of fref in the locked loop, beside the `loopgain` bench |
| `make plots` | The lock transients of the datasheet, from the loop runs of the last whole sign-off run |
| `make layout_plot` | The picture of the drawn core in `doc/plots/` |

## Required tools

| Tool | Use |
|------|-----|
| `signoff` | The project's sign-off. It runs every bench at every corner and mismatch sample and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with the OSDI PSP models | All simulation |
| KLayout 0.30 with the PDK's PCells | Draws the layout of `section_core` and its picture |
| Magic and Netgen | Extraction and LVS, run by `signoff` |
| IHP SG13G2 PDK under `$PDK_ROOT` | Device models |
| Python 3 with numpy, pytest and matplotlib | Measurement scripts, their tests and the datasheet plots |

## Layout of the repository

| Folder | Contents |
|--------|----------|
| `circuits/` | One subcircuit a block, with the reason for each size beside the device |
| `benches/` | Plain ngspice decks and the measurement scripts they call |
| `layout/` | The KLayout script that draws `section_core`, with its rows and banks |
| `signoff/` | The two sign-off configurations, the locked limits and the pending list |
| `tests/` | Unit tests of the measurement scripts and tools, planted faults, test cases |
| `doc/` | Datasheet, design review, design failures and plots |
| `tools/` | Plot generator for the datasheet, the contribution-table and crossing tools |
