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

The run recorded here was made at commit c5f0579 and took 47 s on 2 cores.

## Results

bias_loop breaks the loop at the tail gate. The specification's bias_stability row asks for 45 deg of phase margin in both settings.

| Crossing | Phase margin, fast (deg) | Phase margin, low-power (deg) | Crossover, fast (MHz) | Crossover, low-power (MHz) | Loop gain at 1 kHz, fast and low-power (dB) |
|---|---|---|---|---|---|
| ss_hot_low | 98.85 | 85.33 | 14.4 | 12.2 | 14.2, 35.6 |
| ff_hot_low | 83.20 | 78.96 | 32.4 | 19.2 | 21.3, 35.6 |
| ff_hot_passives_wcs | 76.05 | 80.44 | 32.1 | 15.2 | 34.6, 37.7 |
| ss_cold_passives_bcs | 99.03 | 90.30 | 14.2 | 12.4 | 17.7, 33.6 |

bias_startup times the tail current of four columns to within 5 % of its final value. The specification's bias_startup row asks for 100 ns after each event.

| Crossing | Supply ramp (ns) | Standby release (ns) | Fast to low-power (ns) | Low-power to fast (ns) |
|---|---|---|---|---|
| ss_hot_low | 85.50 | 45.58 | 66.13 | 57.83 |
| ff_hot_low | 59.50 | 24.91 | 51.83 | 43.40 |
| ff_hot_passives_wcs | 49.17 | 35.44 | 58.24 | 49.56 |
| ss_cold_passives_bcs | 58.76 | 43.72 | 58.80 | 56.31 |

offset runs the sense slice with a ramp on the data lines. Without mismatch the offset only shows that the latch decides and that the ramp search works, so no row judges it here. The gain is that of the pair and its loads.

| Crossing | offset_fast_mv | offset_lp_mv | gain_fast | gain_lp |
|---|---|---|---|---|
| ss_hot_low | 0.3236 | -0.0759 | 4.25 | 5.21 |
| ff_hot_low | 0.1732 | 0.3238 | 4.82 | 5.65 |
| ff_hot_passives_wcs | 0.5721 | 0.3231 | 4.96 | 5.85 |
| ss_cold_passives_bcs | 0.0741 | 0.0743 | 4.93 | 5.61 |

## Open

The first run of the crossings, at commit 3716179, found bias_startup missing its row at ss_hot_low, 101.29 ns after the standby release. The start-up's pull-up was switched by STBY, and its falling gate kicked the start-up node to -0.8 V, which delayed the start by 60 ns. The start-up is now held ready in standby (doc/failures.md), and every figure above holds at every crossing.

The crossings were not run on the drawn column (column_sae_q), on the macro benches, or with mismatch.
