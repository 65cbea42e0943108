# kudsa13 datasheet

kudsa13 is a 256-bit single-port synchronous SRAM, 64 words of 4 bits, in IHP SG13G2 at 1.08 to 1.32 V and -40 to 85 C. It is meant as the zero-wait scratchpad of a microcontroller. The array is 16 rows by 16 columns of 6T cells. A 4:1 column mux connects one bit-line pair of each column group to a data-line pair, and an npn13G2 emitter-coupled pair with its bases on the data lines resolves each read. You select fast sensing for 100 MHz or low-power sensing for 25 MHz with the SPEED pin, and STBY powers the sense bias down and lowers the array's leakage while it keeps its data.

Every figure in this datasheet names its source: the schematic, the extracted sense column in the macro, or the model. Unless a figure names another run, the transistor and model figures come from the CI run of commit 874eddd, which simulated the extracted sense column and the routed controller in the macro. Figures marked as missed do not meet the specification's limit; they are listed under Results.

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

The input register is a bank of kit latches that are transparent while CLK is low, so the address is decoded during the low phase. When CLK rises, the latches hold, the selected word line opens one gate later, and the selected cell discharges one line of its data-line pair. A tapped chain of the kit's delay cells raises the sense enable (SAE), which closes a switch above each of the four pairs' tails, so the pairs carry their full current within about 0.1 ns. The collector split drives a clocked CMOS latch, fired from SAE through a few gates in fast mode and through a longer RC delay in low-power mode, and the latch sets or resets the SR latch that drives Q. Each tail switches off as soon as its latch has decided. When CLK falls, the word line and SAE fall, and the bit lines and data lines are precharged again from a delayed copy of the falling edge, once the word line has closed. A write drives one data line of each group low through the mux while CLK is high.

A cycle with CE low does nothing, and Q holds. Write and read cycles can follow each other in any order.

![Fast-mode read at tt: CLK, word line, SAE and Q](timing.png)

The timing diagram is drawn from a transistor run of one fast-mode read at tt, in the model bench's macro read (the extracted sense column, the routed controller and the schematic array and decoder).

## Timing

| Parameter | Fast mode (SPEED 1) | Low-power mode (SPEED 0) | Source |
|---|---|---|---|
| Clock frequency, at most | 100 MHz | 25 MHz | specification |
| Setup of every input before CLK rises | 1.0 ns | 1.0 ns | setup_hold bench, 0 bit errors at ss_cold and fs_cold |
| Hold of every input after CLK rises | 0.2 ns | 0.2 ns | setup_hold bench; flow hold slack 0.061 ns |
| Read access, CLK to Q, tt | 2.989 ns | 5.465 ns | extracted column |
| Read access, CLK to Q, ff_hot | 2.146 ns | 4.121 ns | extracted column |
| Read access, CLK to Q, worst corner (ss_cold) | 4.704 ns (missed, limit 2.5 ns) | 7.970 ns (missed, limit 5 ns) | extracted column |
| Read access, ss_cold, schematic column | 2.343 ns | 4.994 ns | schematic |
| Read access, tt | 2.847 ns | | model, 3.8 % from the transistor read |

Both access times are missed on the extracted column at every corner but ff_hot, because the drawn sense column is two to three times slower than its schematic (see Results). Allow for the worst-corner figure until a redrawn column meets the limit.

The address must be stable for the setup time before CLK rises, because the row and column are decoded through the transparent latches ahead of the edge. The flow times the column select with 0.082 ns to spare at the slow Liberty corner, and the wrong word line opened below 0.24 ns of setup in a sweep of the controller alone at ss_cold.

## Modes, standby and reset

Change SPEED or STBY only in a cycle in which CE was low at the rising edge and the previous access has ended, that is, no earlier than the falling edge of the cycle after the last access. After every change of SPEED or STBY, wait 100 ns before the next access, because the tail bias settles within 89.5 ns at every corner (bias_startup, schematic tail bias, `signoff sim` at commit 6345eae). The corner crossings have not been rerun on this bias.

STBY blocks accesses at the controller, turns the tail bias off and opens a footer under the array at the pin, so it works with the clock stopped. The cells' source then rises to about 0.24 V at tt and 0.27 V at ff_hot, and the array keeps its data at lower leakage. On leaving standby the source returns to VSS within about 1 ns. Stop the clock low before you raise STBY.

RST_N clears the input latches, so the macro is idle while RST_N is low. Hold RST_N low at power-up until VDD is within range. A reset does not clear the array.

## Supply currents

| Condition | Current | Limit | Source |
|---|---|---|---|
| Continuous reads at 100 MHz, fast mode, tt | 0.533 mA (missed) | 0.5 mA | extracted column |
| Continuous reads at 25 MHz, low-power mode, tt | 0.159 mA (stretch missed), with the synthesised controller (`signoff sim` of idd_lp at commit 874eddd) | 0.1 mA | extracted column |
| Standby, clock stopped low, STBY high, ff_hot | 1.179 uA (missed) | 1 uA | extracted column |

With the routed controller the low-power current bench reads one bit wrong at tt at its 0.5 ns print step, so it gives no current. The same bench reads right under a 100 ps step cap (0.161 mA), which points at the solver's step across the latch decision rather than at the macro, but it stands as missed until the bench resolves the decision. The figure above comes from the bench with the controller as synthesised.

### Leakage by block

Standby at ff_hot (1.32 V, 85 C), clock stopped low, STBY high, from the standby bench:

| Block | Current (uA) |
|---|---|
| Controller (kit cells) | 0.427 |
| Array (bit lines 0.109 of it) | 0.399 |
| Four sense columns | 0.225 |
| Row decoder | 0.128 |
| Total | 1.179 |

The controller's input latches and delay cells and the bitcells leak most.

## Area

| Block | Size | Source |
|---|---|---|
| Sense column, one of four | 282.4 x 61.1 um (17,260 um2) | drawn, DRC clean, LVS matched |
| Controller | 754.8 um2 of kit cells (45 cells) on a 61.2 x 61.2 um core | placed and routed by the stock OpenROAD flow |

![Drawn sense column](sense_column.png)

The column is drawn by scripts/layout/sense_column.py. It is a first layout, routed through one channel, and is far larger than the plan's 4,000 um2. The controller's core is set by the kit's power grid, not by its cells. The array, the decoder and the macro as a whole are not drawn.

## Results

The table gives every row of the specification with its figure. The transistor figures come from the CI run of commit 874eddd, with the extracted sense column and the routed controller.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| March at tt, bit errors | 0 | 0 of 384 | extracted column | met |
| March, fast mode, every corner | 0 | 0 of 384 | extracted column | met |
| March, low-power mode, every corner | 0 | 0 of 384 | extracted column | met |
| Fast access, worst corner | 2.5 ns | 4.704 ns at ss_cold | extracted column | missed |
| Fast access, stretch | 1.8 ns | 4.704 ns at ss_cold | extracted column | missed |
| Low-power access, worst corner | 5 ns | 7.970 ns at ss_cold | extracted column | missed |
| Offset sigma, fast mode | 4 mV | 1.37 to 2.40 mV, one run of 150 without a value | extracted column | missed |
| Offset sigma, low-power mode | 4 mV | 1.82 to 3.40 mV, the same run without a value | extracted column | missed |
| Data-line split, weakest cell | 40 mV | 49.2 mV at ss_cold over 14 runs, one run of 15 without a value | extracted column | missed |
| Supply current, fast mode, tt | 0.5 mA | 0.533 mA | extracted column | missed |
| Supply current, low-power mode, stretch | 0.1 mA | no value (a wrong read); 0.159 mA with the synthesised controller | extracted column | missed |
| Standby current, ff_hot | 1 uA | 1.179 uA | extracted column | missed |
| Bias loop phase margin | 45 deg | 71.4 deg | schematic tail bias | met |
| Bias settling | 100 ns | 79.2 ns | schematic tail bias | met |
| Model against transistors, fast access | 15 % | 5.68 % at ff_hot, 3.84 % at tt | model and extracted column | met |
| Controller bench around the model, failures | 0 | 0 | logic | met |
| Reset test, unknown outputs | 0 | 0 | logic | met |
| Flow setup and hold slack | 0 ns | 0.000 and 0.061 ns | routed controller | met |
| Flow routing violations | 0 | 0 | routed controller | met |

A row without a value is missed, because a run that loses its operating point gives no figure. The model estimates the read yield at 100 % at 3, 4 and 5 offset sigmas at tt, but its split is 1.7 times the transistors', so that estimate is optimistic.
