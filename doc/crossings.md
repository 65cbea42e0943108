# Corner crossings

The sign-off corners pair slow transistors with cold and fast ones with hot, and move the passives with the transistors. The block benches of the tail bias and the sense slice are also run once, outside CI, at four corners that cross those pairings. Every figure below is from the schematic netlists, in one run at each crossing without mismatch.

| Crossing | MOS | VDD (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| ss_hot_low | ss | 1.08 | 85 | wcs |
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ff_hot_passives_wcs | ff | 1.32 | 85 | wcs |
| ss_cold_passives_bcs | ss | 1.08 | -40 | bcs |

The passives are crossed at the supply and temperature of ff_hot and ss_cold.

## Running

Run the crossings as follows:

    make crossings

The target runs `scripts/crossings/run_crossings.py`, which calls `signoff sim` on `scripts/crossings/crossings.toml` for bias_loop, bias_startup and offset (with `--samples 0`) on 2 cores, prints each bench's figures at each crossing, and exits with 1 if a bench misses a row or gives no value. The configuration holds the four crossings, the three benches and the specification's rows bias_stability and bias_startup. It lies outside `signoff/`, so CI does not run it, and `make test` does not call it. The runs are left in `build/crossings/`.

The figures below come from the run at commit 199b559. The offset figures agree with those of the run at commit 5d30c5d, before the tail bias's start-up was rebuilt, to the third digit.

## Results

bias_loop breaks the loop at the tail gate. The specification's bias_stability row asks for 45 deg of phase margin in both settings.

| Crossing | Phase margin, fast (deg) | Phase margin, low-power (deg) | Crossover, fast (MHz) | Crossover, low-power (MHz) | Loop gain at 1 kHz, fast and low-power (dB) |
|---|---|---|---|---|---|
| ss_hot_low | 95.92 | 72.01 | 9.0 | 8.3 | 10.4, 34.9 |
| ff_hot_low | 69.12 | 62.51 | 18.5 | 11.9 | 19.4, 34.3 |
| ff_hot_passives_wcs | 58.99 | 64.41 | 19.0 | 10.0 | 33.8, 33.6 |
| ss_cold_passives_bcs | 105.4 | 79.52 | 8.2 | 8.5 | 8.7, 32.7 |

bias_startup times the tail current of four columns to within 5 % of its final value, in one slice that ramps and leaves standby with SPEED high and in one with SPEED low. The specification's bias_startup row asks for 100 ns after each event.

| Crossing | Supply ramp, fast and low-power (ns) | Standby release, fast and low-power (ns) | Fast to low-power (ns) | Low-power to fast (ns) |
|---|---|---|---|---|
| ss_hot_low | 1.50, 14.50 | 36.94, 78.94 | 30.34 | 50.34 |
| ff_hot_low | 0.00, 6.50 | 25.23, 79.22 | 50.50 | 33.50 |
| ff_hot_passives_wcs | 0.00, 11.50 | 46.35, 76.35 | 57.27 | 38.27 |
| ss_cold_passives_bcs | 5.50, 17.50 | 28.78, 39.78 | 37.49 | 52.49 |

The two slices give the same times for a SPEED change, because each change starts from the same settled state in both.

offset runs the sense slice with a ramp on the data lines. Without mismatch the offset only shows that the latch decides and that the ramp search works, so no row judges it here. The gain is the bench's gain_fast and gain_lp, taken as the latch clock rises, since the tail stops once the latch decides.

| Crossing | offset_fast_mv | offset_lp_mv | gain_fast | gain_lp |
|---|---|---|---|---|
| ss_hot_low | 0.675 | 0.578 | 0.261 | 0.584 |
| ff_hot_low | 1.315 | 0.569 | 0.281 | 0.605 |
| ff_hot_passives_wcs | 2.557 | 1.061 | 0.299 | 0.662 |
| ss_cold_passives_bcs | 0.578 | 0.180 | 0.456 | 1.000 |

## Open

The first run of the crossings, at commit 3716179, found bias_startup missing its row at ss_hot_low, 101.29 ns after the standby release. The start-up's pull-up was switched by STBY, and its falling gate kicked the start-up node to -0.8 V, which delayed the start by 60 ns. The start-up was then held ready in standby, and has since been rebuilt (doc/failures.md). Every figure above holds at every crossing.

The crossings were not run on the drawn column (column_sae_q), on the macro benches, or with mismatch.
