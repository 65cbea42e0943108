# kudsa13

kudsa13 is a 256-bit (64 words of 4 bits) single-port synchronous 6T SRAM macro in IHP SG13G2, for the zero-wait scratchpad of a microcontroller. The array is 16 rows by 16 columns. A 4:1 column mux puts one bit-line pair of each column group on a data-line pair, and an npn13G2 emitter-coupled pair with its bases on the data lines resolves the read. The tail of each pair runs in triode, and a replica of one pair unit and of the tail sets its gate. A SPEED pin selects fast sensing for 100 MHz or low-power sensing for 25 MHz, and a STBY pin powers the bias down. Every block is transistors in ngspice, and the cycle controller is synthesised onto sg13g2_stdcell and simulated as the kit's cell netlists.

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
| 4:1 mux, write driver, npn13G2 pair on DL/DLB, switched rppd |
| loads, CMOS latch, triode NMOS tail, replica bias, SR latch  |
+------------------------------+--------------------------------+
                               Q[3:0]
```

## Results

Every figure below comes from the schematic netlists (no block is drawn yet), with the estimated wire loads marked in the SPICE. The run is named beside each figure. Figures from `signoff sim` runs are at one corner; the whole `signoff run` covers every corner of each row.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| march_typical, bit errors | 0 | 0 of 384 bits checked | tt | `signoff sim ... march_fast --corner tt` |
| access_fast | 2.5 ns | 1.415 ns | tt | same run |
| access_fast_stretch | 1.8 ns | 1.415 ns | tt | same run |
| supply_current | 0.5 mA | 0.393 mA | tt | `signoff sim ... idd_read --corner tt` |
| standby_current | 1 uA | 1.196 uA (missed) | ff_hot | `signoff sim ... standby --corner ff_hot` |
| bias_stability | 45 deg | 53.6 deg | fs_cold, worst of five | `signoff sim ... bias_loop` at all corners |
| bias_startup | 100 ns | 80.7 ns | ss_cold, worst of five | `signoff sim ... bias_startup` at all corners |

The rows that are not met, and the parts of the specification that are not built yet, are listed in `signoff/pending`, each with its figure or reason.

March timing at tt, fast mode (march_fast, schematic), from CLK at 50 %: wlen 0.144 ns, word line 0.367 ns, SAE 0.812 ns, Q 1.415 ns.

## Setting up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys, GNU make, Python 3 and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the march at typical, which builds the controller netlist, the array and the stimuli and prints bit_errors, bits_checked, access_ns and the path times:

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

The input latches are transparent while CLK is low and hold from the rising edge until a delayed copy of the falling edge, so the row and column are decoded before CLK rises. The address must therefore be stable long enough before the rising edge for the latch and the decode to settle. The controller timing bench measured 0.8 ns from A to the column select at ss_cold, and a sweep there opened the wrong word line below 0.24 ns of setup, so allow 1.0 ns of setup and 0.2 ns of hold on every input. The macro benches change their inputs 0.3 ns after the rising edge and do not yet test these limits.

SPEED and STBY must change only after a rising edge has captured CE low and the previous access has ended, that is, no earlier than the falling edge of the cycle after the last access. The first access after a change must wait for the bias to settle (bias_startup, 100 ns). No bench yet runs a read followed by the earliest permitted standby entry.

## Benches

The benches are plain ngspice decks under `benches/`. Where a figure is measured in Python, the post step runs `python/kudsa13/measure.py`, which fails on truncated or garbled output, a march with fewer bits checked than it reads, a cell node between 10 and 90 % of VDD at the end, a ramp with no flip and a bias current that has not settled.

| Bench | Circuit | Prints | CPU time of one run |
|---|---|---|---|
| march_fast | macro, 64-cycle march at 100 MHz | bit_errors, bits_checked, access_ns, path times | 13.4 min (tt) |
| march_lp | macro, the same march at 25 MHz | bit_errors, bits_checked, access_ns | see below |
| split | macro, 16 reads of preset data, mismatch | split_mv for each read | see below |
| offset | sense amplifier, bias and output latch, ramp on the data lines, mismatch | offset_fast_mv, offset_lp_mv, gain_fast, gain_lp | 16 s a sample (ss_cold) |
| idd_read | macro, reads at 100 MHz | idd_ma | 3.2 min (tt) |
| idd_lp | macro, reads at 25 MHz | idd_ma | see below |
| standby | macro, clock stopped, STBY high | istby_ua | see below |
| bias_loop | tail bias, loop broken at the tail gate, both settings | phase_margin_deg | 2.5 s |
| bias_startup | four tail biases and tails: supply ramp, standby release, both SPEED changes | settle_ns | 4 s |
| ctrl_timing | controller alone, outside sign-off | level_errors, order_errors, path times | |
| column_rw | one column group with the array, outside sign-off | | |
| array_leak | array and decoder leakage, outside sign-off | ileak_ua, idec_ua | |

## Files

| Path | Content |
|---|---|
| spice/ | one subcircuit a file; spice/array.sp is typed out by spice/make_array.py |
| rtl/ | controller and SAE delay chain in SystemVerilog |
| scripts/ | synthesis script, netlist to SPICE, sizing tables |
| benches/ | ngspice decks; benches/stim/ is written by python/kudsa13/march.py |
| python/kudsa13/ | stimuli and measurements |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, failures, sizing plots |
