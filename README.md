# kudsa13

kudsa13 is a 256-bit (64 words of 4 bits) single-port synchronous 6T SRAM macro in IHP SG13G2, for the zero-wait scratchpad of a microcontroller. The array is 16 rows by 16 columns. A 4:1 column mux puts one bit-line pair of each column group on a data-line pair, and an npn13G2 emitter-coupled pair with its bases on the data lines resolves the read. The tail of each pair runs in triode under an enable switch, and one replica of a pair unit and of the tail, shared by the four columns, sets its gate. A SPEED pin selects fast sensing for 100 MHz or low-power sensing for 25 MHz, and a STBY pin powers the bias down and raises the array's source so that the cells keep their data at lower leakage. Every block is transistors in ngspice, and the cycle controller is synthesised onto sg13g2_stdcell, placed and routed by the kit's stock OpenROAD flow, and simulated as the kit's cell netlists with its routed wiring. A real-number SystemVerilog model of the macro, whose parameters come from block simulations at each corner, runs March C- over all 256 bits and carries the controller's logic bench. The datasheet is doc/datasheet.md.

```
 CLK RST_N CE WE A[5:0] D[3:0] SPEED STBY
  |    |    |  |    |     |      |     |
+-v----v----v--v----v-----v------v--+  |
| controller (kit cells)            |  |     row[3:0], wlen
| input latches, precharge, write   |--+-------------------> row decoder, 16 word-line drivers
| enable, column select, SAE chain  |  |                          | WL[15:0]
+---+--------+-------+--------+-----+  |                          v
    | pre_b  | col[3:0] din,wden | sae  |          16 x 16 6T array (BL/BLB[15:0])
    v        v       v        v      v                          |
+--------------------------------------------------------------+-+
| sense column x4: precharge and equaliser (4 BL pairs, DL),   |
| 4:1 mux, write driver and DL keeper, npn13G2 pair on DL/DLB, |
| switched rppd loads, triode NMOS tail under an enable switch,|
| StrongARM latch with a clocked tail, SR latch                |
+------------------------------+-------------------------------+
  tail bias, one for the four columns    Q[3:0]
  array footer, raises the cells' source in standby
```

## Results

The macro benches simulate the drawn sense column from its extracted netlist (Magic's, through `signoff extract`, with the schematic's selft=0 on each npn13G2; see Sense column layout), the shared tail bias from its schematic, the controller as routed by the stock OpenROAD flow with the flow's wiring capacitance (see Controller logic and flow), and the decoder, array and footer from their schematics with the estimated wire loads marked in the SPICE. The sense path was rebuilt in this version (tail enable switch, one bias for the four columns, clocked latch tail, latch clock through gates in fast mode, tails stopped at the decision), and the array got a retention footer. The low-power latch clock was then rebuilt from gates. The extracted figures come from the CI run of commit 81e8a56 (`.ci/run` on a clean clone with an empty HOME), the sense column's from the same run's column_sae_q, and the schematic figures from `signoff sim --schematic` runs of single benches at commit 5d30c5d. The tail bias's two rows come from `signoff sim` of bias_loop and bias_startup at every corner at commit 199b559, after its start-up was rebuilt.

| Row | Limit | Extracted column | Schematic column | Status |
|---|---|---|---|---|
| march_typical and march_fast, bit errors | 0 | 0 of 384 at every corner | 0 of 384 at every corner | met |
| access_fast | 2.5 ns | 3.464 ns at ss_cold (sf_hot 2.764, tt 2.194, fs_cold 1.739, ff_hot 1.577) | 1.920 ns at ss_cold (sf_hot 1.627, tt 1.281, fs_cold 1.012, ff_hot 0.972) | not met |
| access_fast_stretch | 1.8 ns | 3.464 ns at ss_cold | 1.920 ns at ss_cold | missed (stretch) |
| march_lp, bit errors | 0 | 0 of 384 at every corner | 0 of 384 at every corner | met |
| access_lp | 5 ns | 5.586 ns at ss_cold (sf_hot 5.019, tt 3.895, ff_hot 3.063, fs_cold 2.987) | 3.506 ns at ss_cold (sf_hot 3.304, tt 2.555, ff_hot 2.095, fs_cold 1.963) | not met |
| split | 40 mV | 49.8 mV at ss_cold (sf_hot 64.5, tt 81.3, fs_cold 94.2, ff_hot 117.3), 3 samples a corner, every run with a value, with the step held short across SAE | 147.2 mV at ss_cold, 210.5 mV at sf_hot | met |
| offset_fast, sigma | 4 mV | 2.67 mV at ff_hot (sf_hot 2.42, tt 2.12, fs_cold 2.03, ss_cold 1.74), 30 samples a corner, every run with a value, means +1.4 to +3.9 mV | 3.81 mV at fs_cold, 3.78 at ff_hot (29 runs with a value at fs_cold) | met |
| offset_lp, sigma | 4 mV | 3.20 mV at ff_hot (fs_cold 2.78, tt 2.61, sf_hot 2.51, ss_cold 1.99), the same runs, means +1.1 to +4.0 mV | 5.66 mV at fs_cold, 3.26 at ff_hot | met on the extracted column |
| supply_current | 0.5 mA | 0.463 mA at tt | 0.306 mA at tt | met |
| supply_current_lp_stretch | 0.1 mA | 0.126 mA at tt, every bit read right | 0.088 mA at tt | missed (stretch) |
| standby_current | 1 uA | 1.175 uA at ff_hot | 1.183 uA at ff_hot | not met |
| bias_stability | 45 deg | 55.2 deg at ff_hot (tail bias schematic) | | met |
| bias_startup | 100 ns | 86.6 ns at fs_cold after the standby release in low-power mode (tt 80.5, sf_hot 75.9, ss_cold 67.3, ff_hot 67.3; tail bias schematic) | | met |
| model_agreement | 15 % | 6.71 % at ss_cold (fs_cold 6.52, tt 6.41, ff_hot 6.38, sf_hot 6.03) | | met |
| setup_hold_reads, mode_change_reads, retention_reads | 0 | 0 wrong bits at every corner named | 0 wrong bits at every corner named | met |
| sae_to_q (sense column alone) | 0.65 ns | 1.426 ns at tt, 2.311 at ss_cold, 0.982 at ff_hot | 0.599, 0.943 and 0.437 ns | not met |

The logic, flow and fault rows were met in the same CI run (logic 0 failures and 0 unknown outputs, flow within its slack with no violation, faults caught 3 of 3 and 1 of 1). The drawn column stays slow, because its script routes every net through one channel and the latch clock's small inverters drive its wiring, so both access rows miss on it while the schematic column meets both limits. The offset rows pass on the extracted column. Their sigmas fell from 3.11 and 3.98 mV at ff_hot in the CI run of commit 1362900 with the rebuilt start-up, which has one device fewer, so the fixed-seed draws of the devices that follow it are not the same; no run separates the two causes. The split is about 2 mV below the CI run of commit a8cb1a1 at every corner, because its bench now holds the step short across SAE, where it takes the split (doc/failures.md, split taken across a coarse step at SAE). The schematic gives 5.66 mV at fs_cold, where the low-power latch clock fires early (`lp_clock_tracking` in `signoff/pending`).

### Sense path budgets on the schematic

The sense-path issue set budgets for the schematic, which leave the layout its share. The figures below are from `signoff sim --schematic` runs of single benches at commit 5d30c5d (the circuit of this version; later commits change comments and documents only), with the decoder, array and footer from their schematics and their wire estimates, the controller as routed and the column from its schematic. The schematic data line carries the devices' own capacitance and the 8 fF bit-line wire estimate, the items of the plan's 45 fF.

| Budget | Target | Schematic | Run |
|---|---|---|---|
| access_fast at ss_cold | 1.9 ns | 1.920 ns, missed (sf_hot 1.627, tt 1.281, fs_cold 1.012, ff_hot 0.972) | march_fast, every corner |
| SAE to Q at tt | 0.5 ns | 0.599 ns, missed | column_sae_q (sense_column.toml) |
| SAE to Q at ss_cold | 0.8 ns | 0.943 ns, missed | column_sae_q |
| access_lp at ss_cold | 4.0 ns | 3.506 ns, met (sf_hot 3.304, tt 2.555, ff_hot 2.095, fs_cold 1.963) | march_lp, every corner |
| split at ss_cold and sf_hot, 45 fF | 50 mV | 147.2 mV at ss_cold and 210.5 mV at sf_hot, met, 3 samples each | split |
| offset sigma, both modes, every corner, 30 samples | 3 mV | missed: fast 3.78 mV at ff_hot, 3.81 at fs_cold, 3.11 at tt, 2.86 at sf_hot, 2.55 at ss_cold; low-power 5.66 mV at fs_cold, 3.26 at ff_hot, 3.24 at tt, 2.96 at ss_cold, 2.58 at sf_hot; 149 of 150 runs gave a value (fs_cold sample 17 lost its operating point) | offset |
| supply_current at tt | 0.45 mA | 0.306 mA, met | idd_read |
| idd_lp at tt | 0.1 mA | 0.088 mA, met | idd_lp |
| march_fast and march_lp, bit errors | 0 | 0 of 384 at every corner in both, met | march_fast, march_lp |
| setup_hold at ss_cold and fs_cold | 0 | 0 of 288 at both, met | setup_hold |
| mode_change at sf_hot | 0 | 0 of 272, met | mode_change |
| retention at fs_cold and sf_hot | 0 | 0 of 384 at both, met; the cells' source at the start 0.270 V at fs_cold and 0.339 V at sf_hot | retention |
| standby at ff_hot | 0.8 uA | 1.183 uA, missed: controller 0.503, columns and bias 0.389, array 0.162, decoder 0.128 uA, source at 0.270 V | standby |

The budgets still missed are in `signoff/pending` (schematic_budgets, standby_schematic_budget, lp_clock_tracking) with their attempts in doc/failures.md. The low-power offset at fs_cold comes from the low-power latch clock, which fires early there (design review, row 40).

### Offset budget

Runs at ff_hot with the mismatch of some devices turned off (mm_ok=0 on copies of the netlists, six samples, schematic) show where the offset comes from.

| Mismatch on | Fast (mV) | Low-power (mV) |
|---|---|---|
| everything | 3.4 | 2.4 |
| npn13G2 pair, loads and bias only (every MOS of the sense amplifier and output latch matched) | 0.9 | 0.35 |
| everything but the sense latch's devices | | 0.3 |

The sense latch dominates, through the mismatch of its inner resets, which skews the start of the two sides' discharge. Larger input and cross-coupled pairs did not help, larger inner resets and a sharper clock did (doc/failures.md, sense offset over its schematic budget at ff_hot).

These runs need care. A device with mm_ok=0 takes no draw, so every device after it in the netlist takes another device's draw, and each row above is a different set of samples, not the same samples with some terms removed. Sample 19 at tt of this version shows it: 9.57 mV fast with every device drawn, 0.32 mV with the sense amplifier's MOS devices matched, but also -3.68 mV with only the two load switches matched. The table is therefore a rough split, and a budget by terms from paired runs has not been made (doc/failures.md, offset split by mm_ok runs).

## Setting up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, GNU make, Python 3 and the `signoff` command. The Python packages (numpy, matplotlib, pytest, gdstk, klayout, whose module draws the kit's PCells, and cocotb) are listed in requirements.txt. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the march at typical, which builds the controller through the flow, the array, the stimuli and the drawn column and prints bit_errors, bits_checked, access_ns and the path times:

    make march

Run the tests (the sizing tables, pytest, the whole sign-off and the pending list), as CI does:

    make test

`.ci/run` installs the Python packages into build/venv and calls `make test`.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Inputs are captured at the rising edge. The word line is open while CLK is high. |
| RST_N | input | Asynchronous reset of the controller, active low. |
| CE | input | 1 starts an access in this cycle. |
| WE | input | 1 writes D, 0 reads. |
| A[5:0] | input | A[5:2] row, A[1:0] column select. |
| D[3:0] | input | Write data. |
| Q[3:0] | output | Read data. It changes once per read and holds until the next read decides. |
| SPEED | input | 1 fast sensing (100 MHz), 0 low-power sensing (25 MHz). |
| STBY | input | 1 powers the tail bias down and blocks accesses. Acts with the clock stopped. |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C. |

## Using the macro

The input latches are transparent while CLK is low and hold from the rising edge until a delayed copy of the falling edge, so the row and column are decoded before CLK rises. The address must therefore be stable long enough before the rising edge for the latch and the decode to settle. The controller timing bench measured 0.8 ns from A to the column select at ss_cold, and a sweep there opened the wrong word line below 0.24 ns of setup, so allow 1.0 ns of setup and 0.2 ns of hold on every input. The setup_hold bench drives every command, address and data pin to the opposite level outside that window through eight writes and their reads, at ss_cold and fs_cold.

SPEED and STBY must change only after a rising edge has captured CE low and the previous access has ended, that is, no earlier than the falling edge of the cycle after the last access. The first access after a change must wait for the bias to settle (bias_startup, 100 ns). The mode_change bench reads, raises and releases STBY, lowers and raises SPEED, each at the earliest falling edge allowed, and reads 140 ns after each change, at sf_hot.

## Benches

The benches are plain ngspice decks under `benches/`. Where a figure is measured in Python, the post step runs `python/kudsa13/measure.py`, which fails on truncated or garbled output, a march with fewer bits checked than it reads, a cell node between 10 and 90 % of VDD at the end, a ramp with no flip and a bias current that has not settled.

| Bench | Circuit | Prints | Corners in sign-off | CPU of one run, this version |
|---|---|---|---|---|
| march_fast | macro, 64-cycle march at 100 MHz | bit_errors, bits_checked, access_ns, path times | all five | 1351 s (tt and ss_cold) |
| march_lp | macro, the same march at 25 MHz | bit_errors, bits_checked, access_ns | all five | 2173 s (ss_cold and ff_hot), trtol 2 |
| split | macro, 16 reads of preset data, mismatch | split_mv and split_slew_mv_ns for each read | all five, 3 samples | 475 s a sample (ss_cold) |
| offset | whole sense column, ramp on the selected bit lines through the mux, mismatch | offset_fast_mv, offset_lp_mv, gain_fast, gain_lp | all five, 30 samples | 53 to 63 s a sample |
| idd_read | macro, reads at 100 MHz | idd_ma | tt | 249 s with idd_lp, on average |
| idd_lp | macro, reads at 25 MHz | idd_ma | tt | 249 s with idd_read, on average |
| standby | macro, clock stopped, STBY high | istby_ua, each block's share, the footer's share and the array's source level | ff_hot | 131 s |
| retention | macro started in standby from its operating point, 16 reads of the preset words, 16 writes, 1 us of standby with the clock stopped, 16 reads | bit_errors, bits_checked, the source level at the start and after the 1 us | fs_cold, sf_hot | 1153 s (fs_cold) |
| setup_hold | macro, eight writes and their reads with inputs valid only for 1.0 ns setup and 0.2 ns hold | bit_errors, bits_checked | ss_cold, fs_cold | 391 s (fs_cold) |
| mode_change | macro, reads around the earliest STBY and SPEED changes, 25 MHz | bit_errors, bits_checked | sf_hot | 378 s |
| bias_loop | shared tail bias with four tail gates, loop broken at the replica tail, both settings | phase_margin_deg | all five | under 1 s |
| bias_startup | two copies of the shared tail bias with four column tails each, one with SPEED high and one with SPEED low through the supply ramp and the standby release, then both SPEED changes | settle_ns | all five | 7 s |
| column_sae_q | drawn sense column and the shared bias, 40 mV on the selected bit lines, three reads | sae_q_ns, split_mv | tt, ss_cold, ff_hot | 3 to 8 s |
| model | block runs for the model's parameters, the model's March C-, one fast-mode read of the macro | access_error_pct, model_access_ns, transistor_access_ns, each parameter | all five | 128 s (tt and ss_cold) |
| cell_sigma | 64 bitcells, read current under mismatch, no row | cell_current_sigma_pct | `signoff sim --samples 4` only | 2 s |
| logic | cocotb bench around the model and the Icarus reset test | failures, unknown_outputs | none (logic) | 3 s |
| flow | controller through the stock OpenROAD flow | setup_slack_ns, hold_slack_ns, violations | none (the flow's own slow and fast corners) | 55 s |
| ctrl_timing | controller alone, outside sign-off | level_errors, order_errors, path times | | |
| column_rw | one column group with the array, outside sign-off | | | |
| array_leak | array and decoder leakage, outside sign-off | ileak_ua, idec_ua | | |

The CPU times of the macro benches and the model bench are user time from `/usr/bin/time` around one `signoff sim` of the bench at the corners named, divided by its runs, with the decks of commit 81e8a56 on its circuit (the extracted column), while eight single-thread runs shared the 8-core machine. The offset time is from commit 5d30c5d, on the schematic column; the CI run of commit 81e8a56 spent 37 to 66 s of ngspice's analysis time on each of its samples. None was taken on an idle machine. The bias_startup time is from commit 9690008, taken while two other single-thread runs shared the 8 cores. The other benches' times are from earlier versions. Every bench that reads Q carries dangling PWL sources whose corners, 80 ps apart, are solver breakpoints across each read's latch decision (python/kudsa13/march.py), so the solver resolves it without a step cap on the whole run. There is one source for each supply of the corners, and the run's supply selects it. Its window runs from 0.15 ns before the earliest latch clock edge of that supply's two corners, in the schematic or the drawn column, to 0.7 ns after the latest. In low-power mode the column benches' windows run on to 4.4 ns after SAE, as before, from 0.6 ns (0.58 ns at 1.32 V). The split bench reads no Q, so it carries breakpoints 40 ps apart across the SAE edge instead, where it takes the split. Each macro bench presets only the high node of each cell, which shortens the operating point of the transient by about a third. With the single windows that came before, the breakpoints cost about 1.3 times the CPU of a run without them (doc/failures.md). No bench caps its step under 0.5 ns, and every sign-off bench prints at 0.5 ns or more; march_lp and retention let the step grow to 2 ns between events. Sign-off does not fit its budget of 200 CPU-minutes (`cpu_budget` in `signoff/pending`). Each bench also appends ngspice's own analysis time to cpu.txt in its run folder, and `make test` prints the sum for each bench with `scripts/cpu_times.py`; that time is elapsed, not CPU.

## Model

model/kudsa13_model.sv is a real-number SystemVerilog model of the macro with the ports of the transistor macro. The controller inside it is the RTL itself on the kit's Verilog cells, which have no delay, and the array, decoder and sense columns are modelled by these equations, each read timed from the rising CLK edge in the mode that the controller latched:

| Step | Equation |
|---|---|
| word line | opens at t_wl after CLK |
| data-line split | s(t) = i_cell (t - t_wl) / c_dl, at most VDD, times each cell's own draw of the cell current |
| pair and offset | margin = s(t_sae) - offset, with one seeded draw of the offset for each column and mode; a margin at or below zero reads the wrong bit |
| latch and Q | access = t_sae + t_sq + tau ln(40 mV / margin) |

The parameters come from block runs at the corner in the model bench (benches/model.py): 64 bitcells for the cell current, one bit line with its 16 cells and the extracted column for the line capacitance, the routed controller netlist (build/ctrl/kudsa13_ctrl_routed.sp, as the macro benches include it) with the decoder and one row of cells for t_wl and t_sae, and the extracted column with the shared bias and splits of 40 and 10 mV for the pair's gain (taken as the latch clock rises, since the tail stops once the latch decides), t_sq and tau. The offset sigmas are those of the offset rows, and the cell-current sigma comes from the cell_sigma bench under mismatch (both typed into benches/model_sigmas.txt, which names the runs). model/kudsa13_tt.params is the parameter file of the typical corner, written by `make model-params`.

`make model` runs March C- over all 256 bits in fast mode at 100 MHz and in low-power mode at 25 MHz, prints each read's split, margin and access, and estimates read yield from offset as the share of cells whose split at SAE exceeds 3, 4 and 5 offset sigmas.

The model bench then reads one word in fast mode in the transistor macro at the same corner (a read of row 12 after a read of row 0 with the inverse word) and prints the model's access beside it (row model_agreement, at most 15 %). In the CI run of commit 81e8a56 the model gave 2.044 ns at tt against 2.184 ns on transistors, and 3.210 against 3.440 ns at ss_cold, an error of 6.0 to 6.7 % over the five corners. With the tt parameters and seed 13, `make model` reads all 640 reads of each mode right, with a smallest split of 155 mV in fast mode and a read yield of 100 % at 3, 4 and 5 sigma (model). The model's split at SAE is about 1.7 times the transistor's at every corner, because its linear discharge leaves out the word line's ramp and the data line's lag behind the bit line, so its split and yield figures are optimistic. The access agrees because the latch delay barely moves with the split once it exceeds 40 mV.

## Controller logic and flow

The logic bench (benches/logic.py) runs a self-checking cocotb bench in Icarus around the model, so the controller RTL runs inside it. It writes and reads March C- over all 64 words in both modes, mixes back-to-back reads and writes with CE-low cycles, changes SPEED and enters and leaves standby at the earliest cycle that the rules allow, and asserts RST_N in the middle of the sequence. Q is checked against a reference memory at the end of every cycle. An Icarus reset test holds RST_N low with every other input unknown and counts unknown values on Q and on every controller output after reset (rows logic_bench and logic_reset). The kit's Verilog cells have no delay, so the logic bench cannot see the timing of the SAE taps, setup and hold, which the transistor benches cover.

`make flow` runs the controller through the stock OpenROAD flow of the kit (scripts/flow/run_flow.sh) with the slow and fast Liberty corners in one run, a 5 % derate, 10 ns clock, the datasheet's 1.0 ns setup and 0.2 ns hold on every input, row, column and write data settled before CLK rises, and pre_b high within 0.35 ns of CLK rising and not low within 0.3 ns of CLK falling. The delay chain, the hold gates, the clock gates and the input latches stay as instantiated, and scripts/flow/check_preserved.py fails the run if any of them is changed. Every clock net is within the kit's fanout limit of 8, so the flow builds no clock tree; its tree builder stops on the kept nets. The flow bench (benches/flow.py) reruns the flow in its own folder and prints the worst setup and hold slack over both corners and the routing violations (rows flow_setup, flow_hold and flow_violations).

The setup slack reads exactly 0 because the input latches are transparent when the address arrives, and OpenSTA passes the time on through them. The margin that matters is at the column select, 0.082 ns at the slow corner.

`make routed` turns the routed netlist into SPICE of kit cells with one capacitor for each net from the SPEF that the flow extracts from its routing (build/ctrl/kudsa13_ctrl_routed.sp, 203.8 fF over 61 nets), and every macro bench includes it. The routed controller has 45 cells (14 input latches, 6 chain cells, 8 clock gates, 10 gates and 7 repair buffers) in 754.8 um2 of cells, on a core of 61.2 x 61.2 um that the kit's power grid sets. With it, march_fast at tt read 0 of 384 bits wrong with an access of 2.989 ns (2.959 ns with the synthesised netlist in the same session, `signoff sim`).

## Sense column layout

One sense column is drawn by `scripts/layout/sense_column.py` with gdstk. It reads the column's SPICE files (spice/sense_column.sp and its leaves), so every device size comes from the schematic, and `make layout` after a size change redraws the column and writes build/gds/sense_column.gds. The kit's PCells (MOS devices, rppd, rhigh, cmim, taps and via stacks) are drawn one at a time by `scripts/layout/pcells.py` with the klayout package from PyPI, in the Python that `KLAYOUT_PYTHON` names (by default the one that runs make). The npn13G2 units are the kit's cell from sg13g2_pr.gds, because the KLayout deck accepts it.

The column has two device rows around one routing channel. NMOS devices, the pair, the resistors and the MIM capacitor sit below the channel, and the PMOS devices in one NWell above it. Every terminal is led on its own strap into the channel, Metal2 from below and Metal4 from above, onto one Metal3 track for each net. The ports are labelled on their Metal3 tracks. Substrate and well ties are placed at most 12 um apart along each row. The stages along the column (mux, pair with the precharges and write driver, loads, tail with its enable switch and keeper, latch clock, latch with the tail's enable gates, output latch) are listed in `STAGES` at the top of the script, and a device that the schematic adds is drawn in its block's stage without further edits.

The eight pair units form a cross-quad of two rows of four, with a dummy at each end of both rows and substrate ties at both ends and in the centre. The dummies have collector, base and emitter shorted to VSS. The collectors, bases and emitters are joined by Metal3 lines that cross the units of each row, and the two sides swap lines between the rows. The load resistors and their switches, the latch input pair (common-centroid, ml1, ml2, ml2, ml1, with the two fingers of the clocked tail ml0 at the centre) and the rest of the latch are drawn mirror-symmetric about their centres (`MATCHED`). The bias line, the data lines, the collectors and the latch nodes take the tracks nearest the lower row, each differential pair between neighbours that are alike or static (`TRACK_GROUPS`), because an unbalanced neighbour of a few fF decided every read of the first extraction the same way. The data lines have a VSS track between them and a free track outside each, and the pair's two base lines are 1.2 um apart, so the two lines share 6.8 fF instead of 21 fF. With 21 fF a low-power read, which pulls one line to 0 V, dragged the other below the pair's input range (doc/failures.md). The precharge clock has a free track on each side, because on a shared track it lifted one bit line by some 40 mV at the start of each read.

![Drawn sense column](doc/sense_column.png)

Build and check the column as follows:

    make layout
    make extracted
    make rules
    signoff run -j 2 signoff/sense_column.toml

`make extracted` has `signoff extract` write Magic's netlist of the column and `scripts/layout/npn_selft.py` copy it with selft=0 on each npn13G2, as the schematic sets on every one. The layout carries no simulation parameter, so Magic's netlist ran the kit's default, self-heating on, and the offset bench then lost its operating point with NaN on every node (doc/failures.md). Both configurations simulate that copy (`extracted` of the sense_column cell), after signoff has matched it to the schematic and compared its capacitance with Magic's. The macro benches use it for all four columns.

`make rules` runs `scripts/layout/check_rules.py`, which measures the latch-up rule LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the wide-metal spacing rules on the GDS. signoff/sense_column.toml is the column's configuration of kind analog, with the tt, ss_cold and ff_hot corners of the macro and one row on the column alone, SAE to Q (column_sae_q) against 0.65 ns.

| Check | Result |
|---|---|
| KLayout DRC (signoff) | no violation |
| LVS (signoff) | circuits match; the 5 fF data-line estimates left the schematic, since ideal capacitors fail LVS |
| Size | 199.0 x 52.4 um (10,429 um2) |
| Extracted wiring capacitance | 596 fF (data lines 49 and 50 fF, collectors 47 and 44 fF, emitter 35 fF, latch outputs 20 and 22 fF, latch clock 18 fF, bias line 2.5 fF), each coupling capacitor counted on both its nets |
| LU.b (own script) | farthest N+ point 11.3 um from a tie |
| Wide-metal spacing (own script) | no violation on Metal1 to Metal5, no TopMetal2 |
| SAE to Q, schematic | 0.599 ns at tt, 0.943 ns at ss_cold, 0.437 ns at ff_hot |
| SAE to Q, extracted | 1.417 ns at tt, 2.309 ns at ss_cold, 0.980 ns at ff_hot |

The size, DRC, LVS, rule and wiring figures are from `make layout extracted rules` and `signoff run signoff/sense_column.toml --only drc,lvs,pex` at commit 5d30c5d, with the wiring summed from Magic's netlist, and both SAE to Q rows from `signoff sim signoff/sense_column.toml column_sae_q`, with and without `--schematic`, at the same commit. The low-power latch clock's gates lengthened the column by 3 um and moved the channel's tracks, so the extracted SAE to Q rose by about 0.09 ns although the schematic's fell. The present script draws the rebuilt sense path without the tail bias, which now sits beside the four columns and is simulated from its schematic. The extracted column reads correctly but is more than twice as slow as the schematic: its latch clock comes 1.03 ns after SAE at tt against 0.36 ns, because each small inverter of the clock chain drives 5 to 7 fF of channel wiring and rd 15 fF, and the collectors share 26.5 fF. The compact hand-drawn column is the fix; SAE to Q is listed in `signoff/pending`.

`make picture` redraws doc/sense_column.png from the GDS with the klayout package.

## Planted faults

Each planted fault is a patch under `tests/faults/` that signoff applies to a copy of the project, with the build that the patch needs, and the check named in its [[fault]] entry must then fail.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| startup_pullup_length | signoff/kudsa13.toml | start-up pull-up xmsc of the tail bias drawn 60 um long instead of 6 um | spec:bias_startup, 131.4 ns after the standby release in low-power mode at ff_hot against 100 ns (`signoff sim` on a patched copy at commit 199b559) |
| sae_wire_estimate | signoff/kudsa13.toml | the SAE wire estimate of the macro's top level entered as 1.2 pF instead of 12 fF | spec:model_agreement: the transistor read's SAE comes 1.6 ns late, and the model, whose controller run carries the columns' own pin loads but not the top level's wire estimates, is 45 % off at tt (`signoff sim` on a patched copy) |
| read_ignores_standby | signoff/kudsa13.toml | the controller's read qualifier taken from CE and WE alone, so SAE fires on a read in standby | spec:logic_bench, 30 failures |
| open_pair_emitter | signoff/sense_column.toml | Via2 from one pair unit's emitter to the emitter line left out; `make -B layout` redraws the column | lvs, three npn13g2 groups in the layout against two |

The circuit faults rerun bias_startup (about a minute of CPU) and the model bench (about 12 CPU-minutes) at the five corners, and the logic fault reruns the logic bench. The layout fault redraws the column and reruns LVS in about 2 s.

## Corner crossings

`make crossings` runs bias_loop, bias_startup and offset once at four corners that cross the sign-off corners (ss and ff at 85 C and 1.08 V, and the passives against the transistors), outside CI. doc/crossings.md lists the figures of its last run, at commit 199b559.

## Files

| Path | Content |
|---|---|
| spice/ | one subcircuit a file; spice/array.sp is typed out by spice/make_array.py |
| rtl/ | controller and SAE delay chain in SystemVerilog |
| model/ | real-number model of the macro, its March C- testbench and runner, the parameters at tt (generated by `make model-params`) |
| scripts/flow/ | the controller's flow settings, constraints and the check of its kept cells |
| tests/logic/ | cocotb bench and Icarus reset test of the controller around the model |
| scripts/ | synthesis script, netlist to SPICE, sizing tables |
| scripts/layout/ | sense column layout, kit PCells, the extracted netlist's npn13G2 setting, latch-up and wide-metal rule script, column picture |
| scripts/crossings/ | configuration and script of the corner crossings |
| benches/ | ngspice decks; benches/stim/ is written by python/kudsa13/march.py |
| python/kudsa13/ | stimuli and measurements |
| tests/faults/ | planted faults, one patch each |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, failures, corner crossings, sizing plots, the read timing diagram, a picture of the drawn sense column |
