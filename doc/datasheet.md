# kudsa13 datasheet

kudsa13 is a 256-bit single-port synchronous SRAM, 64 words of 4 bits, in IHP SG13G2 at 1.08 to 1.32 V and -40 to 85 C. It is meant as the zero-wait scratchpad of a microcontroller. The array is 16 rows by 16 columns of 6T cells. A 4:1 column mux connects one bit-line pair of each column group to a data-line pair, and an npn13G2 emitter-coupled pair with its bases on the data lines resolves each read. You select fast sensing for 100 MHz or low-power sensing for 25 MHz with the SPEED pin, and STBY powers the sense bias down and lowers the array's leakage while it keeps its data.

Every figure in this datasheet names its source: the schematic, the extracted sense column in the macro, or the model. The figures marked CI come from the CI run of commit 81e8a56, which simulated the extracted sense column, the shared tail bias and the routed controller in the macro; other figures name their own `signoff sim` run. Figures marked as missed do not meet the specification's limit; they are listed under Results.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Inputs are captured at the rising edge. The word line is open while CLK is high. |
| RST_N | input | Asynchronous reset of the controller, active low. The macro is idle after reset and the array keeps its data. |
| CE | input | 1 starts an access in this cycle. |
| WE | input | 1 writes D, 0 reads. |
| A[5:0] | input | Word address. A[5:2] selects the row, A[1:0] the column in each group. |
| D[3:0] | input | Write data. |
| Q[3:0] | output | Read data. Q changes once per read, when the sense amplifier decides, and holds until the next read. |
| SPEED | input | 1 selects fast sensing (100 MHz), 0 low-power sensing (25 MHz). |
| STBY | input | 1 powers the tail bias down and blocks accesses. It acts with the clock stopped. |
| VDD, VSS | supply | 1.08 to 1.32 V. |

Q is specified into the D pin of an sg13g2_dfrbp_1 flip-flop and 10 fF of wire. The output latch has no reset, so Q is undefined after power-up until the first read, and RST_N does not change it.

## Operation

The input register is a bank of kit latches that are transparent while CLK is low, so the address is decoded during the low phase. When CLK rises, the latches hold, the selected word line opens one gate later, and the selected cell discharges one line of its data-line pair. A tapped chain of the kit's delay cells raises the sense enable (SAE), which closes a switch above each of the four pairs' tails, so the pairs carry their full current within about 0.1 ns. The collector split drives a clocked CMOS latch, fired from SAE through a few gates in fast mode and through four slower ones in low-power mode, and the latch sets or resets the SR latch that drives Q. Each tail switches off as soon as its latch has decided. When CLK falls, the word line and SAE fall, and the bit lines and data lines are precharged again from a delayed copy of the falling edge, once the word line has closed. A write drives one data line of each group low through the mux while CLK is high.

A cycle with CE low does nothing, and Q holds. Write and read cycles can follow each other in any order.

![Fast-mode read at tt: CLK, word line, SAE and Q](timing.png)

The timing diagram is drawn from a transistor run of one fast-mode read at tt, in the model bench's macro read (the extracted sense column, the routed controller and the schematic array and decoder).

## Timing

| Parameter | Fast mode (SPEED 1) | Low-power mode (SPEED 0) | Source |
|---|---|---|---|
| Clock frequency, at most | 100 MHz | 25 MHz | specification |
| Setup of every input before CLK rises | 1.0 ns | 1.0 ns | setup_hold bench, 0 bit errors at ss_cold and fs_cold |
| Hold of every input after CLK rises | 0.2 ns | 0.2 ns | setup_hold bench; flow hold slack 0.061 ns |
| Read access, CLK to Q, tt | 2.194 ns | 3.895 ns | extracted column, CI run of commit 81e8a56 |
| Read access, CLK to Q, ff_hot | 1.577 ns | 3.063 ns | extracted column, CI run of commit 81e8a56 |
| Read access, CLK to Q, worst corner (ss_cold) | 3.464 ns (missed, limit 2.5 ns) | 5.586 ns (missed, limit 5 ns) | extracted column, CI run of commit 81e8a56 |
| Read access, ss_cold, schematic column | 1.920 ns | 3.506 ns | schematic (`signoff sim --schematic`, commit 5d30c5d) |
| Read access, tt | 2.044 ns | | model, 6.4 % from the transistor read (CI run of commit 81e8a56) |

Both access times are missed on the extracted column at ss_cold and sf_hot, because the drawn sense column is more than twice as slow as its schematic (see Results). Allow for the worst-corner figure until a redrawn column meets the limit.

The address must be stable for the setup time before CLK rises, because the row and column are decoded through the transparent latches ahead of the edge. The flow times the column select with 0.082 ns to spare at the slow Liberty corner, and the wrong word line opened below 0.24 ns of setup in a sweep of the controller alone at ss_cold.

## Modes, standby and reset

Change SPEED or STBY only in a cycle in which CE was low at the rising edge and the previous access has ended, that is, no earlier than the falling edge of the cycle after the last access. After every change of SPEED or STBY, wait 100 ns before the next access. The tail bias settles within 86.6 ns at every corner in both modes, after the supply ramp, the standby release and either SPEED change, and within 79.2 ns at the four corner crossings (bias_startup, schematic tail bias, `signoff sim` and `make crossings` at commit 199b559). The slowest event is the standby release in low-power mode.

STBY blocks accesses at the controller, turns the tail bias off and opens a footer under the array at the pin, so it works with the clock stopped. The cells' source then rises to about 0.24 V at tt and 0.27 V at ff_hot, and the array keeps its data at lower leakage. On leaving standby the source returns to VSS within about 1 ns. Stop the clock low before you raise STBY.

RST_N clears the input latches, so the macro is idle while RST_N is low. Hold RST_N low at power-up until VDD is within range. A reset does not clear the array.

## Supply currents

| Condition | Current | Limit | Source |
|---|---|---|---|
| Continuous reads at 100 MHz, fast mode, tt | 0.463 mA | 0.5 mA | extracted column, CI run of commit 81e8a56 |
| Continuous reads at 25 MHz, low-power mode, tt | 0.126 mA (stretch missed) | 0.1 mA | extracted column, CI run of commit 81e8a56 |
| Standby, clock stopped low, STBY high, ff_hot | 1.175 uA (missed) | 1 uA | extracted column, CI run of commit 81e8a56 |

The benches resolve every latch decision with solver breakpoints, and the low-power current bench reads every bit right. The shared bias draws 57 uA of the fast-mode current and 23.5 uA of the low-power current at tt (bias_startup's deck with a current probe on each copy's supply, schematic, commit 9690008), and each tail stops as soon as its latch has decided.

### Leakage by block

Standby at ff_hot (1.32 V, 85 C), clock stopped low, STBY high, from the standby bench:

| Block | Current (uA) |
|---|---|
| Controller (kit cells) | 0.503 |
| Four sense columns and the shared bias | 0.381 |
| Array (bit lines 0.001 of it), source at 0.270 V | 0.162 |
| Row decoder | 0.128 |
| Array footer | 0.001 |
| Total | 1.175 |

The controller's input latches and delay cells leak most. The footer has cut the array's share from 0.399 uA.

## Area

| Block | Size | Source |
|---|---|---|
| Sense column, one of four | 199.0 x 52.4 um (10,429 um2) | drawn, DRC clean, LVS matched |
| Controller | 754.8 um2 of kit cells (45 cells) on a 61.2 x 61.2 um core | placed and routed by the stock OpenROAD flow |

![Drawn sense column](sense_column.png)

The column is drawn by scripts/layout/sense_column.py. It is routed through one channel by the present script and is far larger than the plan's 4,000 um2. The shared tail bias sits beside the four columns and is not drawn. The controller's core is set by the kit's power grid, not by its cells. The array, the decoder and the macro as a whole are not drawn.

## Results

The table gives every row of the specification with its figure. The figures marked CI come from the CI run of commit 81e8a56, with the extracted sense column, the shared tail bias and the routed controller; the others name their `signoff sim` run.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| March at tt, bit errors | 0 | 0 of 384 | extracted column, CI | met |
| March, fast mode, every corner | 0 | 0 of 384 | extracted column, CI | met |
| March, low-power mode, every corner | 0 | 0 of 384 | extracted column, CI | met |
| Fast access, worst corner | 2.5 ns | 3.464 ns at ss_cold | extracted column, CI | missed |
| Fast access, stretch | 1.8 ns | 3.464 ns at ss_cold | extracted column, CI | missed |
| Low-power access, worst corner | 5 ns | 5.586 ns at ss_cold | extracted column, CI | missed |
| Offset sigma, fast mode | 4 mV | 2.67 mV at ff_hot, 30 samples a corner, every run with a value | extracted column, CI | met |
| Offset sigma, low-power mode | 4 mV | 3.20 mV at ff_hot | extracted column, CI | met |
| Data-line split, weakest cell | 40 mV | 49.8 mV at ss_cold, 3 samples a corner | extracted column, CI | met |
| Supply current, fast mode, tt | 0.5 mA | 0.463 mA | extracted column, CI | met |
| Supply current, low-power mode, stretch | 0.1 mA | 0.126 mA | extracted column, CI | missed |
| Standby current, ff_hot | 1 uA | 1.175 uA | extracted column, CI | missed |
| Bias loop phase margin | 45 deg | 55.2 deg at ff_hot | schematic tail bias, `signoff sim` at commit 199b559 | met |
| Bias settling | 100 ns | 86.6 ns at fs_cold, standby release in low-power mode | schematic tail bias, `signoff sim` at commit 199b559 | met |
| Model against transistors, fast access | 15 % | 6.71 % at ss_cold, 6.41 % at tt | model and extracted column, CI | met |
| Controller bench around the model, failures | 0 | 0 | logic, CI | met |
| Reset test, unknown outputs | 0 | 0 | logic, CI | met |
| Flow setup and hold slack | 0 ns | 0.000 and 0.061 ns | routed controller, CI | met |
| Flow routing violations | 0 | 0 | routed controller, CI | met |

The model estimates the read yield at 100 % at 3, 4 and 5 offset sigmas at tt, but its split is larger than the transistors', so that estimate is optimistic.
