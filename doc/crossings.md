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

The run recorded here was made on the rebuilt sense path with its shared bias, at commit 5d30c5d.

## Results

bias_loop breaks the loop at the tail gate. The specification's bias_stability row asks for 45 deg of phase margin in both settings.

| Crossing | Phase margin, fast (deg) | Phase margin, low-power (deg) | Crossover, fast (MHz) | Crossover, low-power (MHz) | Loop gain at 1 kHz, fast and low-power (dB) |
|---|---|---|---|---|---|
| ss_hot_low | 97.82 | 73.06 | 9.5 | 9.3 | 10.4, 34.9 |
| ff_hot_low | 68.98 | 61.35 | 20.4 | 13.3 | 19.5, 35.1 |
| ff_hot_passives_wcs | 58.73 | 63.79 | 21.0 | 11.1 | 34.0, 37.2 |
| ss_cold_passives_bcs | 107.7 | 82.22 | 8.5 | 9.4 | 8.7, 32.7 |

bias_startup times the tail current of four columns to within 5 % of its final value. The specification's bias_startup row asks for 100 ns after each event.

| Crossing | Supply ramp (ns) | Standby release (ns) | Fast to low-power (ns) | Low-power to fast (ns) |
|---|---|---|---|---|
| ss_hot_low | 88.50 | 54.88 | 60.62 | 63.04 |
| ff_hot_low | 70.50 | 42.38 | 26.55 | 45.08 |
| ff_hot_passives_wcs | 68.33 | 50.68 | 31.57 | 50.35 |
| ss_cold_passives_bcs | 68.39 | 47.39 | 60.50 | 63.15 |

offset runs the sense slice with a ramp on the data lines. Without mismatch the offset only shows that the latch decides and that the ramp search works, so no row judges it here. The gain is the bench's gain_fast and gain_lp, taken as the latch clock rises, since the tail stops once the latch decides.

| Crossing | offset_fast_mv | offset_lp_mv | gain_fast | gain_lp |
|---|---|---|---|---|
| ss_hot_low | 0.675 | 0.578 | 0.261 | 0.584 |
| ff_hot_low | 1.315 | 0.569 | 0.281 | 0.605 |
| ff_hot_passives_wcs | 2.557 | 1.061 | 0.299 | 0.662 |
| ss_cold_passives_bcs | 0.578 | 0.180 | 0.456 | 1.000 |

## Open

The first run of the crossings, at commit 3716179, found bias_startup missing its row at ss_hot_low, 101.29 ns after the standby release. The start-up's pull-up was switched by STBY, and its falling gate kicked the start-up node to -0.8 V, which delayed the start by 60 ns. The start-up is now held ready in standby (doc/failures.md), and every figure above holds at every crossing.

The crossings were not run on the drawn column (column_sae_q), on the macro benches, or with mismatch.
