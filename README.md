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

The macro benches simulate the drawn sense column from its extracted netlist (Magic's, through `signoff extract`, with the schematic's selft=0 on each npn13G2; see Sense column layout), the controller as routed by the stock OpenROAD flow with the flow's wiring capacitance (see Controller logic and flow), and the decoder and array from their schematics with the estimated wire loads marked in the SPICE. The extracted figures below come from the CI run of commit 874eddd (`.ci/run` on a clean clone with an empty HOME), which ended SIGNOFF OPEN for both configurations. The schematic figures come from the CI run of commit cb1315a, the last one before the drawn column entered the macro, with the synthesised controller. The model figures are the model's own, from the model bench in the same CI run.

| Row | Limit | Extracted column, worst | Schematic column, worst | Status |
|---|---|---|---|---|
| march_typical, bit errors | 0 | 0 of 384 at tt | 0 of 384 at tt | met |
| march_fast, bit errors | 0 | 0 of 384 at every corner | 0 of 384 at every corner | met |
| access_fast | 2.5 ns | 4.704 ns at ss_cold (tt 2.989, ff_hot 2.146, sf_hot 3.409, fs_cold 2.740) | 2.343 ns at ss_cold | not met |
| access_fast_stretch | 1.8 ns | 4.704 ns at ss_cold | 2.343 ns at ss_cold | missed (stretch) |
| march_lp, bit errors | 0 | 0 of 384 at every corner | 0 of 384 at every corner | met |
| access_lp | 5 ns | 7.970 ns at ss_cold (tt 5.465, ff_hot 4.121, sf_hot 5.995, fs_cold 5.221) | 4.994 ns at ss_cold | not met |
| split | 40 mV | 49.2 mV at ss_cold with mismatch over 14 of 15 runs (tt 79.3, ff_hot 114.4, sf_hot 65.5, fs_cold 89.9); fs_cold sample 3 without an operating point | 267.95 mV worst, without the drawn column (CI run of db49f5c) | not met (one run without a value) |
| offset_fast, sigma | 4 mV | 1.37 to 2.40 mV (tt 1.87, ss_cold 1.37, ff_hot 2.40, sf_hot 2.17, fs_cold 1.55); sf_hot sample 11 lost its operating point in one bisection step | 1.59 to 2.33 mV, 30 samples a corner | not met (one run without a value) |
| offset_lp, sigma | 4 mV | 1.82 to 3.40 mV (tt 2.20, ss_cold 2.06, ff_hot 3.40, sf_hot 2.53, fs_cold 1.82); the same run | 1.23 to 1.85 mV | not met (one run without a value) |
| supply_current | 0.5 mA | 0.533 mA at tt | 0.431 mA at tt | not met |
| supply_current_lp_stretch | 0.1 mA | no value: bit 3 read wrong in cycle 4 at tt; 0.159 mA with the synthesised controller (`signoff sim`) | 0.132 mA at tt (`signoff sim`, commit d2fcaf6) | missed (stretch) |
| standby_current | 1 uA | 1.179 uA at ff_hot | 1.170 uA | not met |
| bias_stability | 45 deg | 71.4 deg at ff_hot (tail bias schematic) | 71.4 deg | met |
| bias_startup | 100 ns | 79.2 ns at ss_cold (tail bias schematic) | 79.2 ns | met |
| model_agreement | 15 % | 5.68 % at ff_hot (tt 3.84, ss_cold 4.28, sf_hot 5.52, fs_cold 4.34); model against one transistor read | | met |
| logic_bench, failures | 0 | 0 (logic, model and controller RTL) | | met |
| logic_reset, unknown outputs | 0 | 0 (logic) | | met |
| flow_setup | 0 ns | 0.000 ns (latch inputs; 0.082 ns at the column select, slow corner) | | met |
| flow_hold | 0 ns | 0.061 ns | | met |
| flow_violations | 0 | 0 | | met |
| setup_hold_reads (own row) | 0 | 0 of 288 bits at ss_cold and fs_cold | 0 of 288 | met |
| mode_change_reads (own row) | 0 | 0 of 272 bits at sf_hot | 0 of 272 | met |
| sae_to_q (sense column alone) | 0.65 ns | see Sense column layout | | not met |

Every unmet row stands in `signoff/pending` with its figure and attempts. The drawn column reads every bit of both marches right at every corner, but it is slow: its latch clock comes 1.3 ns after SAE against 0.4 ns on the schematic, so both access times miss. With the routed controller, continuous low-power reads at tt in idd_lp read one bit wrong at the 0.5 ns print step and right under a 100 ps cap, so the solver still steps across the latch decision (doc/failures.md). The data-line keeper that mended the low-power reads keeps the pair at full current for the rest of SAE, and supply_current went from 0.480 to 0.524 mA with it, and to 0.533 mA with the routed controller. The split and offset rows miss only by runs that lose their operating point.

### Offset budget

A budget run at tt (schematic offset bench, commit b368651, the first ten mismatch samples, mismatch on the MOS devices of one group at a time) gave these sigmas. Every run keeps the mismatch of the npn13G2 devices and the resistors, so the first row is the floor under the others.

| Group with MOS mismatch | Fast (mV) | Low-power (mV) |
|---|---|---|
| none (npn13G2 pair, collector loads, bias resistors) | 0.37 | 1.02 |
| latch input pair | 1.27 | 1.29 |
| latch cross-coupled pair | 1.62 | 1.10 |
| latch resets, clock device and tail copy | 0.44 | 1.04 |
| all, 30 samples | 1.93 | 1.61 |

The latch still dominates in fast mode. Its input pair (6/0.4 um) and cross-coupled pair (2.5/0.35 um) were enlarged, and the collector loads lengthened 40 % so that the pair's gain of about 7 divides the latch's share, after the first latch gave 6.0 mV fast alone (doc/failures.md).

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

| Bench | Circuit | Prints | Corners in sign-off | Analysis time of one run |
|---|---|---|---|---|
| march_fast | macro, 64-cycle march at 100 MHz | bit_errors, bits_checked, access_ns, path times | all five | 19.5 to 20.7 min |
| march_lp | macro, the same march at 25 MHz | bit_errors, bits_checked, access_ns | all five | 31.9 to 38.8 min |
| split | macro, 16 reads of preset data, mismatch | split_mv for each read | all five, 3 samples | 2.6 to 6.2 min a sample |
| offset | whole sense column, ramp on the selected bit lines through the mux, mismatch | offset_fast_mv, offset_lp_mv, gain_fast, gain_lp | all five, 30 samples | 22 to 47 s a sample |
| idd_read | macro, reads at 100 MHz | idd_ma | tt | 3.4 min |
| idd_lp | macro, reads at 25 MHz | idd_ma | tt | 3.3 min |
| standby | macro, clock stopped, STBY high | istby_ua and each block's share | ff_hot | 2.0 min |
| setup_hold | macro, eight writes and their reads with inputs valid only for 1.0 ns setup and 0.2 ns hold | bit_errors, bits_checked | ss_cold, fs_cold | 4.7 to 5.2 min |
| mode_change | macro, reads around the earliest STBY and SPEED changes, 25 MHz | bit_errors, bits_checked | sf_hot | 4.7 min |
| bias_loop | tail bias, loop broken at the tail gate, both settings | phase_margin_deg | all five | under 1 s |
| bias_startup | four tail biases and tails: supply ramp, standby release, both SPEED changes | settle_ns | all five | 8 to 12 s |
| column_sae_q | drawn sense column, 40 mV on the selected bit lines, three reads | sae_q_ns, split_mv | tt, ss_cold, ff_hot | 3 to 4 s |
| model | block runs for the model's parameters, the model's March C-, one fast-mode read of the macro | access_error_pct, model_access_ns, transistor_access_ns, each parameter | all five | 2.1 to 2.8 min (CPU, loaded machine) |
| cell_sigma | 64 bitcells, read current under mismatch, no row | cell_current_sigma_pct | `signoff sim --samples 4` only | 2 s |
| logic | cocotb bench around the model and the Icarus reset test | failures, unknown_outputs | none (logic) | 3 s (CPU) |
| flow | controller through the stock OpenROAD flow | setup_slack_ns, hold_slack_ns, violations | none (the flow's own slow and fast corners) | 55 s (CPU), 70 s on 2 cores |
| ctrl_timing | controller alone, outside sign-off | level_errors, order_errors, path times | | |
| column_rw | one column group with the array, outside sign-off | | | |
| array_leak | array and decoder leakage, outside sign-off | ileak_ua, idec_ua | | |

The ngspice times are its own total analysis time of each single-threaded run in the CI run of commit 874eddd, with up to eight runs at a time on the 8-core machine. Each bench appends it to cpu.txt in its run folder, and `make test` prints the sum for each bench with `scripts/cpu_times.py` after sign-off. It is elapsed time, not CPU time: the same standby deck took 155 s in one earlier run and 77 s in the next, so the short benches' times are upper bounds, and no bench was timed on an idle machine. The model, logic and flow benches are commands and give no ngspice time, so their CPU times come from `/usr/bin/time` around one `signoff sim` while other runs shared the machine. The whole CI run took 483 CPU-minutes of user time (`.ci/run` under /usr/bin/time, 70.8 minutes on 8 cores) against the budget of 200, and the analysis times of all sign-off runs add up to 454 minutes, of which the two marches take 280, split 83 and offset 66 (`cpu_budget` in `signoff/pending`). The offset bench, whose circuit has not changed, took 66 minutes against 50 in the CI run of commit fc7f484 (320 CPU-minutes, 44 minutes), so that machine was faster. On a 2-core machine CI would take about four hours, beyond its 120-minute limit. No bench caps its step under 0.5 ns. The macro and column benches print at 0.5 ns or more; the offset bench prints at 10 ps under a 0.5 ns cap (`step_cap` in `signoff/pending`). The march benches set `minutes` to 30 and 60.

## Model

model/kudsa13_model.sv is a real-number SystemVerilog model of the macro with the ports of the transistor macro. The controller inside it is the RTL itself on the kit's Verilog cells, which have no delay, and the array, decoder and sense columns are modelled by these equations, each read timed from the rising CLK edge in the mode that the controller latched:

| Step | Equation |
|---|---|
| word line | opens at t_wl after CLK |
| data-line split | s(t) = i_cell (t - t_wl) / c_dl, at most VDD, times each cell's own draw of the cell current |
| pair and offset | margin = s(t_sae) - offset, with one seeded draw of the offset for each column and mode; a margin at or below zero reads the wrong bit |
| latch and Q | access = t_sae + t_sq + tau ln(40 mV / margin) |

The parameters come from block runs at the corner in the model bench (benches/model.py): 64 bitcells for the cell current, one bit line with its 16 cells and the extracted column for the line capacitance, the synthesised controller netlist (build/ctrl/kudsa13_ctrl.sp, not yet the routed one that the macro benches include) with the decoder and one row of cells for t_wl and t_sae, and the extracted column with splits of 40 and 10 mV for the pair's gain, t_sq and tau. The offset sigmas are those of the offset rows, and the cell-current sigma comes from the cell_sigma bench under mismatch (both typed into benches/model_sigmas.txt, which names the runs). model/kudsa13_tt.params is the parameter file of the typical corner, written by `make model-params`.

`make model` runs March C- over all 256 bits in fast mode at 100 MHz and in low-power mode at 25 MHz, prints each read's split, margin and access, and estimates read yield from offset as the share of cells whose split at SAE exceeds 3, 4 and 5 offset sigmas.

The model bench then reads one word in fast mode in the transistor macro at the same corner (a read of row 12 after a read of row 0 with the inverse word) and prints the model's access beside it (row model_agreement, at most 15 %). In the CI run of commit 874eddd the model gave 2.847 ns at tt against 2.960 ns on transistors, and 4.451 against 4.651 ns at ss_cold, an error of 3.8 to 5.7 % over the five corners. With the tt parameters and seed 13, `make model` reads all 640 reads of each mode right, with a smallest split of 155 mV in fast mode and a read yield of 100 % at 3, 4 and 5 sigma (model). The model's split at SAE is about 1.7 times the transistor's at every corner, because its linear discharge leaves out the word line's ramp and the data line's lag behind the bit line, so its split and yield figures are optimistic. The access agrees because the latch delay barely moves with the split once it exceeds 40 mV.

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
| Size | 282.4 x 61.1 um (17,260 um2) |
| Extracted wiring capacitance | 679 fF |
| LU.b (own script) | farthest N+ point 11.3 um from a tie |
| Wide-metal spacing (own script) | no violation on Metal1 to Metal5, no TopMetal2 |
| SAE to Q, schematic | 0.93 ns at tt, 1.42 ns at ss_cold, 0.70 ns at ff_hot |
| SAE to Q, extracted | 2.24 ns at tt, 3.66 ns at ss_cold, 1.58 ns at ff_hot |

The figures are from `signoff run signoff/sense_column.toml` on the column of commit fc7f484, unchanged since and giving the same figures in the CI run of commit 874eddd (the extracted netlist with selft=0 on each npn13G2) and, for the schematic, `signoff sim --schematic` of column_sae_q at commit b368651, before the data-line keeper, which stays off in that bench. The extracted column reads correctly at every corner but is more than twice as slow as the schematic. On the first drawn column the latch clock arrived 1.2 ns after SAE at tt instead of 0.37 ns, because the 47 kOhm rhigh and the small inverters of the delay path drive 4 to 17 fF of wiring on each net, and each SAE pulse pulled the bias line down by 0.09 V as it charged the tail gate's wiring. The latch enlarged for the offset has added to both. SAE to Q is listed in `signoff/pending`.

`make picture` redraws doc/sense_column.png from the GDS with the klayout package.

## Planted faults

Each planted fault is a patch under `tests/faults/` that signoff applies to a copy of the project, with the build that the patch needs, and the check named in its [[fault]] entry must then fail.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| startup_pullup_length | signoff/kudsa13.toml | start-up pull-up xmsc of the tail bias drawn 400 um long instead of 40 um | spec:bias_startup, 682 ns after the supply ramp at sf_hot against 100 ns (`signoff sim` on a patched copy) |
| sae_wire_estimate | signoff/kudsa13.toml | the SAE wire estimate of the macro's top level entered as 1.2 pF instead of 12 fF | spec:model_agreement: the transistor read's SAE comes 1.6 ns late, and the model, whose controller run carries the columns' own pin loads but not the top level's wire estimates, is 45 % off at tt (`signoff sim` on a patched copy) |
| read_ignores_standby | signoff/kudsa13.toml | the controller's read qualifier taken from CE and WE alone, so SAE fires on a read in standby | spec:logic_bench, 30 failures |
| open_pair_emitter | signoff/sense_column.toml | Via2 from one pair unit's emitter to the emitter line left out; `make -B layout` redraws the column | lvs, three npn13g2 groups in the layout against two |

The circuit faults rerun bias_startup (about a minute of CPU) and the model bench (about 12 CPU-minutes) at the five corners, and the logic fault reruns the logic bench. The layout fault redraws the column and reruns LVS in about 2 s.

## Corner crossings

`make crossings` runs bias_loop, bias_startup and offset once at four corners that cross the sign-off corners (ss and ff at 85 C and 1.08 V, and the passives against the transistors), outside CI. doc/crossings.md lists the figures of its last run, which was made on the sense latch before commit d2fcaf6. It has not been rerun on the present latch.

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
