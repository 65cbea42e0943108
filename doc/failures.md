# Design failures

Each entry is a failure met while the macro was built, with its cause and the fix. Figures are from schematic runs of `signoff sim` at the corner named.

## Precharge restarted into a closing word line

Precharge restarting one gate after CLK fell overlapped the closing word line and pulled a just-written 0 back up. The cause was a precharge timed from CLK itself. pre_b now falls from a copy of the falling edge delayed past the word line's close at every corner (controller timing bench, reopen margin 0.17 ns at fs_cold).

## Neighbour column written while the word line closed

The input latches reopened as soon as wlen fell, so the next column select reached the mux while WL[0] was still closing after a write, and the cell beside the written one could take the data line's 0. The latches now reopen from the same delayed falling edge as the precharge. The march post step compares all 256 cells with their expected contents at the end of the run, so a lost neighbour counts as a bit error.

## Offset bench presets on a port node

The offset bench preset `xlatch.q`, which is the output latch's port and has no node of that name inside, so every one of 30 samples failed with "IC on non-existent node". The preset now names the top-level net `q` and the inner `xlatch.qb`.

## Bias loop operating point did not converge

The operating point of the tail bias failed on 2 of 8 mismatch draws at tt, and took over 3,000 Newton iterations or failed at ss_cold. The first-stage output y of the error amplifier floats during Newton steps with both halves of the first stage cut off, and the kit's resistor and PSP internal nodes then give a singular matrix. The mismatch benches (offset, split) set `rshunt=3e7`, which draws at most 44 nA from any node. A shunt at y alone fixed it in a test. A weak pull-up at y (xmy, about 60 nA) went into the circuit, but the benches still needed the shunts. The bias has since been redesigned (below), and no bench sets them.

## Standby release took 290 ns

After STBY fell, the tail current took 290 ns to come within 5 % at tt, against 100 ns. The first stage of the error amplifier ran at about 100 nA into a 150 fF Miller capacitor, so the bias line slewed at about 1 V/us, and the start-up path let go at a bias of 0.4 V, where the loop gain is still small.

| Attempt | Change | Release settling, tt |
|---|---|---|
| 1 | 37 to 96 fF from stby_b onto the amplifier bias node | 287 to 291 ns, no effect |
| 2 | amplifier bias PMOS L from 12 to 2 um, Miller capacitor from 10 to 8 um square | 115 ns, phase margin 62 deg |
| 3 | as 2, start-up pull-down 0.3/0.5 um, start-up sense L from 0.4 to 6 um | 35 ns, phase margin 61 deg |

Attempt 3 is in the design. Over the five corners bias_startup gives 80.7 ns at worst (ss_cold, supply ramp) and bias_loop 53.6 deg at worst (fs_cold).

## Bias start-up bench counted the sense latch

The first bias start-up bench took the tail current from the sense amplifiers' supply. With both data lines at exactly the same voltage the sense latches sat at their balanced point and drew about 35 uA each, so the low-power current at fs_cold read 209 uA instead of 50 uA. The bench now sums the drain currents of the four tail devices.

## Low-power latch undecided in the offset bench

At ss_cold, sample 1, the low-power latch had not decided 3.4 ns after SAE, so every bisection step read zero and the search ran to the end of its range. The decision is now sampled 5.5 ns after SAE in low-power mode, and a bisection step whose latch is within 0.3 V of balance voids the run. The same sample still fails, because its bias line sits at 1.04 V, close to VDD. This is open, and offset_lp stands in signoff/pending.

## March too slow for its budget

The first march at tt had not finished after 20 CPU-minutes. ngspice caps its internal step at the print step, and the decks printed every 50 ps. The macro benches now print at 0.5 ns (1 ns in low-power mode). The march at tt then took 13.4 CPU-minutes with reltol at 2e-3, of which the operating point is about 1.4.

## Wrong reads from a loose tolerance

With reltol at 2e-3, march_fast read inverted data on every read through column selects 2 and 3 at ff_hot and fs_cold (93 bit errors at ff_hot), although every cell held the right value at the end. At ff_hot, cycle 18 showed the same data-line split and collector split as cycle 16, which read correctly, and the sense latch still resolved the other way. The same 215 ns at reltol 1e-3 read correctly, and at reltol 2e-3 with the step capped at 0.1 ns it still failed, so the error is in the integration of the latch's regeneration. [spice] is back at reltol 1e-3.

## Low-power macro did not reach an operating point

march_lp at tt stopped before its first step: the operating point of the macro with SPEED low failed in gmin stepping, source stepping and the transient start alike. The low-power setting of the bias loop is the hard case (3,000 iterations or a failure for the tail bias alone at ss_cold). The low-power benches now power up with SPEED high and lower it at 1 ns, and the first access waits until 120 ns, beyond the 100 ns of the bias_startup row. The march benches and the split bench also use the node shunts above and go straight to source stepping, which found the operating point at ss_cold in 825 iterations where gmin stepping ran for minutes and failed.

## Split bench spent six minutes on its operating point

With mismatch, gmin stepping of the split bench failed after about 6 CPU-minutes before source stepping found the point. Going straight to source stepping took 65 s.

## Standby current over its limit

standby gave 1.167 uA at ff_hot against 1 uA on the extracted column (`signoff sim ... standby --corner ff_hot`). The current of every transistor at the end of that run puts 0.41 uA in the controller's kit cells (16 to 21 nA in each of the 14 input latches, 61 nA in the five delay cells), 0.29 uA in the bitcells, 0.11 uA in the access devices that hang on the precharged bit lines, 0.13 uA in the decoder (51 nA of it in the word-line drivers' PMOS) and 0.23 uA in the four columns. In the columns it sits in PMOS at L 0.13 um on the read path (latch clock driver, output latch) and in the 4 um NMOS of the tail bias, which leak about 7 nA/um at ff_hot with their gates at ground. An sg13_lv NMOS leaks least at L 0.13 um (1.9 nA/um, against 5.4 at 0.2 um and 13 at 0.5 um), so a longer NMOS is no lever, while a PMOS at 0.2 um leaks a quarter of one at 0.13 um. The latches leak 15 to 22 nA in every state of their inputs, so parking them gains nothing.

Each attempt builds on the one before. The access times are compared with the same deck without the change, which gave 2.135 ns at ff_hot and 4.633 ns at ss_cold. Those two runs, the 10 us figure of attempt 1 and attempt 1 alone at ss_cold come from the decks that `signoff sim` wrote, edited in one line and rerun with ngspice.

| Attempt | Change | Result (extracted column, `signoff sim`) |
|---|---|---|
| 1 | The controller parks the precharge off while it holds STBY (the precharge release gate becomes an a21o with stby_q), so the bit lines float. The standby bench runs 10 us, because the floating lines settle over microseconds. | standby at ff_hot 1.124 uA: controller 0.409, array 0.370 (bit lines 0.080), columns 0.217, decoder 0.128. Averaged at 200 to 300 ns it read 1.089 uA while the lines were still discharging. The precharge PMOS leak 2.3 to 2.5 nA a line into the floating lines and keep them near VDD. march_fast 0 wrong bits at ff_hot and ss_cold, but access 2.141 and 4.646 ns, the reads moving by -39 to +122 ps at ss_cold. |
| 2 | As 1, with the bitcell pull-up at L 0.4 um instead of 0.2 um | standby 1.057 uA (array 0.303). DC sweeps of one cell give a read noise margin of 213, 255, 144, 206 and 223 mV at tt, ss_cold, ff_hot, sf_hot and fs_cold, against 231, 257, 181, 224 and 241 mV, and a hold margin 2 to 27 mV lower. The cell flips at a bit-line level 40 to 88 mV higher, but in column_rw the written node takes longer to reach 90 % of VDD, 0.89 to 2.27 ns against 0.61 to 1.19 ns over the five corners, with no cell error and the same read current. march_fast 0 wrong bits at ff_hot (2.141 ns) and ss_cold (4.647 ns), mode_change 0 wrong bits at sf_hot. |
| 3 | As 2, with a 1/0.13 um NMOS under the sources of the three n2 mirrors of the tail bias, opened in standby. The column was redrawn (282.4 to 286.2 um long, DRC and LVS clean). | standby 1.031 uA (columns 0.192). march_fast 0 wrong bits at ff_hot (2.140 ns), mode_change 0 wrong bits, bias_loop met at all five corners and bias_startup at four. At fs_cold bias_startup stopped 92 ns into standby with 'timestep too small' on a pair npn13G2, and ran through without the switch. The mirrors' common source floats in standby. |

| 4 | A retention footer: a 40/0.13 um NMOS between the cells' source and VSS, off in standby, and a 0.15/0.13 um diode-connected NMOS that holds the source up, with every cell NMOS body on the substrate | The source settles at 0.24 V at tt and 0.27 V at ff_hot. standby at ff_hot 1.022 uA on the schematic column with the routed controller (array 0.162, bit lines 0.001 uA), where the last CI run gave 1.179 uA without it (extracted column, commit 874eddd). march_fast at ss_cold 0 wrong bits at 4.691 ns against 4.704 ns. Adopted. With the rebuilt sense path the extracted macro gives 1.147 uA (commit 0832435): the columns and shared bias leak 0.353 uA against 0.227 uA, from the larger output latch, the enable gates and the six-inverter latch clock. |
| 5 | A thick-oxide 800/0.45 um header on the controller's supply, off in standby | 0.538 uA at ff_hot before the bias was shared (controller 0.008 uA), march_fast at ss_cold 19 ps slower. The retention bench on the extracted column stopped on 'timestep too small' at a pair npn13G2 at fs_cold and sf_hot. Not adopted. |

Attempts 1 to 3 do not reach the limit and each weakens something else, so none of them is in the design; attempt 4 is. Attempt 1 slows the worst read at ss_cold by 14 ps, attempt 2 costs read noise margin and write time, and attempt 3 stops a bias start-up run. What remains is at the kit's own leakage for its size: the latches, the cells' pull-down and access devices, and the precharge PMOS that feed the floating lines. Attempt 3 could come back with the mirrors' source pulled to VDD in standby instead of left open, which adds a device to each column. The other levers were not tried because each would weaken another row. PMOS at L 0.2 um in the latch clock driver and the output latch would slow SAE to Q, a header on the word-line drivers would slow the word line, and a thick-oxide pull-up in the bitcell drops the read noise margin at ff_hot to 115 mV in the same DC sweep.

## Timestep too small in the marches

At reltol 1e-3, march_fast at fs_cold stopped at 251 ns with "timestep too small" on a controller node, and every march_lp run had stopped the same way or run out of time. abstol of 100 pA and vntol of 10 uV in [spice] let the same fs_cold run pass 262 ns; so did the trapezoidal method, which was not adopted because gear damps the latch edges. The march benches set `minutes` to 30 (fast) and 45 (low-power).

## Low-power reads return wrong data

idd_lp at tt returned wrong data on 12 of its 24 bits at reltol 1e-3 (18 at 2e-3), starting with an exact inversion of the first read, although the collectors were 0.2 V apart when the sense latch fired. The same run with the step capped at 0.5 ns still had 8 wrong bits, and at 0.25 ns it read all 24 correctly (0.149 mA). Steps of 0.5 ns or more across the latch's regeneration let the solver land on the wrong side. Every bench that reads (march_fast, march_lp, idd_read, idd_lp) now caps the step at 0.25 ns, which costs CPU time against the plan's budget.

## abstol and vntol kept to the marches

abstol and vntol were first set in [spice] for every bench. They now sit in the march decks alone, where they stop the timestep failures, and [spice] keeps reltol 1e-3 with gear. Moving them did not bring back the operating point of idd_read (below).

## Split runs stopped on the replica transistor

In the run with reltol 2e-3, 6 of the 15 split runs stopped with "timestep too small" on the replica npn13G2 of a tail bias, and 3 of 15 with abstol and vntol added. The same bench at reltol 1e-3 alone, with its step then capped at 0.2 ns, ran all six samples at tt and ss_cold (`signoff sim`), with a worst split of 240.7 mV. The step cap is now 0.5 ns.

## Operating point of idd_read lost after the tail-bias pull-up

In the last CI run idd_read at tt gave no value: dynamic gmin stepping, true gmin stepping and source stepping all failed, with singular-matrix warnings on controller nodes. It passed in the first CI run (0.393 mA), before the weak pull-up went into the tail bias. Reltol 2e-3 does not bring it back, and 1 GOhm node shunts with source stepping alone do not either. The marches converge only with 30 MOhm shunts, which would add tens of microamperes to a supply current, so supply_current stood in signoff/pending until the bias was redesigned (below).

## Tail bias redesigned for one operating point

The two-stage bias loop had about 14 high-impedance nodes a column, a zero-current state held off by a start-up that let go early, and a latched state below the error amplifier's input range. The macro benches reached an operating point only with node shunts, and idd_read not at all. It was replaced by a dVbe cell whose collectors sit on PMOS diodes, with a quarter of I1 and a quarter of I2 compared at one error node x, a PMOS and NMOS diode stage that drives the bias line at low impedance, and a start-up that senses a copy of I2. Without shunts idd_read at tt then gave 0.311 mA (bias as in attempt 2 below, `signoff sim ... idd_read --corner tt`) and march_fast at tt read 0 wrong bits of its 384 with access_ns 1.441 ns (same bias, step cap 0.25 ns).

| Attempt | Change | Result (schematic, `signoff sim`) |
|---|---|---|
| 1 | Error current of the two collectors at a PMOS-mirror node, PMOS common-source stage and NMOS diode on the bias line | Loop gain 47 dB and a second pole near 10 MHz, phase margin below 0 at every corner with 96 fF. About 1.5 pF would have been needed. |
| 2 | Bias line as the one high-impedance node: a quarter of I2 sourced, a quarter of I1 sunk through an NMOS mirror, 100 fF reservoir | Phase margin 71 to 83 deg and start-up 30 to 62 ns, but in the offset bench at ss_cold every SAE edge took the tail gate's charge from the line, and the line fell by 20 mV a cycle in low-power mode, from 0.70 V to 0.62 V over seven reads. The loop could return only a few percent of the branch current. |
| 3 | Attempt 2's error node moved to x with 100 fF to VDD, a PMOS and NMOS diode stage driving the bias line, 40 fF reservoir | Phase margin 72 to 94 deg (bias_loop), start-up and mode changes settle in 86 ns at worst (sf_hot, bias_startup). The line recovers from each kick within about 5 ns. |

Attempt 3 is in the design.

## Start-up stuck below threshold

The first start-up of the new bias sensed the bias line with an inverter and lifted it through an NMOS follower. At tt the circuit stopped at 0.30 V, where the inverter's output sat at 0.30 V as well and the follower had no gate drive, while the loop current was a few nA. A voltage threshold on the bias line also has little room at ff_hot in low-power mode, where the working line sits at 0.50 V. The start-up then compared a copy of I2 with a 0.1 uA pull-up and pulled the error node down until I2 reached about 0.3 uA, in both settings. It was later replaced by a copy of the replica tail at the replica's length (low-power bias start-up over 100 ns).

## Error mirrors too small for the offset

With 0.15/2 um NMOS and 2/1 um PMOS copies, sample 13 at ss_cold ran I1 at 3.5 uA against I2 at 4.6 uA, and the pair's gain in that sample fell to 2.0 in fast mode and 1.4 in low-power mode. The offset bench's bisection ran to its end there. Copies of four times the area (0.6/8 um NMOS) cut the phase margin to 46 deg at ff_hot and stretched start-up to 313 ns, so the NMOS mirror is now 0.3/4 um, twice the first area.

## Offset bench stopped on timestep failures

Without node shunts the offset bench at ss_cold stopped with 'timestep too small' in 3 of 30 samples (on the replica npn13G2, the output latch and a pair unit, at different times), with gear and reltol 1e-4. Without KLU, with gmin at 1e-11 or with abstol 1e-10 and vntol 1e-5 the same sample ran to the end. The bench now sets abstol 1e-10 and vntol 1e-5, as the marches do, and no ss_cold sample stopped in the next run.

## Standby release slow at ss, 85 C, 1.08 V

At the crossing of slow transistors with the hot end at the low supply, the tail current settled 101.3 ns after STBY fell, against 100 ns (`make crossings`). The start-up's 40 um pull-up had its gate on STBY, so the falling STBY kicked the start-up node sb to -0.8 V through that gate, and the pull-up then took 60 ns to bring sb back before the start-up acted. Standby then held sb high through a PMOS and opened the foot of the start-up pull-down instead, and the pull-up's gate was tied low. The release then settled in 45.6 ns at that crossing and the slowest event there was the supply ramp at 85.5 ns.

## Sense latch decided inside one solver step (low-power reads)

idd_lp at tt printed at 0.5 ns read 12 of its 24 bits wrong, and the first two reads came back inverted, although the data lines were 1.1 V apart at SAE and the collectors 170 to 190 mV apart with the right sign when the latch clock rose. The StrongARM latch regenerates with a time constant of about 25 ps, while ngspice stepped 0.10 to 0.14 ns across the latch clock. In one step ns, pa and pb collapsed together and out and outb landed at the latch's balance point near 0.7 V. A backward-difference step much longer than the regeneration time constant damps or flips the growing mode, so the latch left on either side or stayed undecided, which matches the reads of Q = 0000 at sf_hot and fs_cold in the first CI run. SAE timing, the SPEED change and the output latch's reset were all clean in the same waveforms.

| Attempt | Change | Result (schematic, tt) |
|---|---|---|
| 1 | Latch clock device 0.3/0.26 um instead of 3/0.13 um, so the input pair steers the current for about 0.3 ns before regeneration | idd_lp 24 of 24 bits right at 0.5 ns (0.0863 mA); march_fast 0 errors at 0.5 ns and at a 50 ps cap (access 1.382 and 1.401 ns, 1.4 % apart), on the first redesigned bias. march_lp stopped at 1.32 us with 'timestep too small' at 0.5 ns and read 18 wrong bits at 1 ns. With the present bias, march_fast at 0.5 ns stopped at 501 ns and march_lp at 803 ns, both on a pair npn13G2. |
| 2 | 20 to 36 fF of MIM on the collectors, in a one-column bench with ten decisions | 2 to 9 wrong decisions in low-power mode at caps of 0.3 to 1 ns; the original latch gave 9, 0, 3 and 1 and attempt 1 gave 3, 5, 4 and 4 |
| 3 | A static two-stage comparator, whose output has one value for given collectors, setting the output latch | 0 wrong decisions at every cap in both modes in the one-column bench, but the macro's operating point failed in every stepping method, on stacks of devices that are all off at the start. It is not in the design, and it would replace the cross-coupled latch of the sense amplifier, which needs its own review. |
| 4 | The latch's clock device in series with a current source, a 40x copy of a quarter of I2 from the tail bias, so the input pair stays in weak inversion and steers its whole current to one side once the collectors are about 0.1 V apart. The losing side then cannot discharge, and the latch has one settled state for a given input. | One-column bench, ten decisions at 40 and 4 mV, five corners, both modes, 0.5 ns print step: 0 wrong decisions in all 20 runs (with the larger latch devices of the next entry). Macro, schematic, 0.5 ns print step and no cap: march_fast 0 errors at tt, ss_cold and fs_cold (access 1.564, 2.331 and 1.404 ns), march_lp 0 errors at tt (3.737 ns), idd_read 0.431 mA and idd_lp 0.132 mA at tt (`signoff sim`, commit d2fcaf6). |

Attempt 4 is in the design. The marches, idd_read and idd_lp print at 0.5 ns with no step cap. march_fast at tt with a 50 ps cap read the same 384 bits without error, with an access of 1.574 ns against 1.564 ns at 0.5 ns (0.6 % apart).

A preamplifier between the collectors and the latch was tried in the one-column bench as well (NMOS pair on a copy of I2 into rhigh loads, with a PMOS or an NMOS latch). With a PMOS latch the preamplifier's outputs could not fall below about 0.6 V, so the latch had little gate drive and took 2 to 5 ns at ss_cold. With the NMOS latch the latch clock rose at ff_hot before the preamplifier had settled, and 4 mV inputs were read wrong. It is not in the design.

## Marches stop at fs_cold

In the full run of db49f5c, march_fast at fs_cold stopped at 251 ns with 'timestep too small' on the latch clock inverter of one sense column, and march_lp at fs_cold at 802 ns on a controller node. The first macro stopped at the same 251 ns at fs_cold before abstol and vntol went into the march decks.

With the latch on its current-source tail, march_fast ran to the end at every corner. march_lp still stopped, always 2.5 to 4 ns after a rising CLK edge, where the low-power latch clock rises: at fs_cold (763 ns and, on the final latch, 1163 ns, on a pair npn13G2), at ff_hot (883 ns, pair npn13G2), at sf_hot (1083 ns) and at ss_cold (2084 ns, both on a controller node). The same runs without KLU failed their operating point.

| Attempt | Change | Result (march_lp, schematic) |
|---|---|---|
| 1 | Up to 100 Newton iterations a step (itl4 100) | fs_cold ran to the end, 0 errors; ff_hot, sf_hot and ss_cold stopped at the same times as before |
| 2 | As 1, with reltol 1e-4 | ff_hot ran to the end, 0 errors, 32 CPU-minutes |
| 3 | As 1, with trtol 1 instead of 7 | ff_hot ran to the end, 0 errors, access 2.781 ns, 28 CPU-minutes |

march_lp sets itl4 100 and trtol 1, and the other macro benches itl4 100. Neither caps the step. The cause inside the latch clock edge is not found.

## Sense latch offset over its limit

With the latch on its current-source tail (attempt 4 above) and the old latch sizes, the offset bench gave a sigma of 6.6 to 7.6 mV in fast mode and 4.6 to 5.1 mV in low-power mode over six samples a corner, against 4 mV. Runs with mismatch on one group of devices at a time showed where it came from, so the latch devices and the pair's gain were raised in steps (schematic, `signoff sim offset`, six samples a corner).

| Attempt | Change | Offset sigma, fast / low-power |
|---|---|---|
| 1 | Input pair 2/0.15 um, cross-coupled pair 1/0.13 um, resets 0.3/0.13 um | 6.6 to 7.6 / 4.6 to 5.1 mV. At tt the input pair alone gave 2.9 mV, the cross-coupled pair 3.8 mV and the resets and tail 1.2 mV (fast). |
| 2 | Input pair 4/0.3 um, cross-coupled pair 2/0.26 um, resets 0.6/0.26 um, tail current doubled | 3.1 to 4.7 / 2.2 to 3.2 mV. At ff_hot the input pair alone gave 2.4 mV, the cross-coupled pair 2.2 mV, the resets 0.9 mV and the pair, loads and bias 0.7 mV (fast). |
| 3 | As 2, with the input pair at 6/0.4 um, the cross-coupled pair at 2.5/0.35 um, and collector loads 40 % longer, so the pair's gain rises from about 5 to 7 | 1.9 to 3.1 / 1.3 to 2.2 mV |

Attempt 3 is in the design. The larger latch and loads cost about 0.3 ns of SAE to Q at tt in fast mode, so the fast SAE tap moved one delay stage earlier. The split at SAE is still 167 mV at ss_cold without mismatch.

## Drawn column three times slower than its schematic

The first drawn column gave SAE to Q of 2.22, 3.61 and 1.56 ns at tt, ss_cold and ff_hot (extracted, `signoff run signoff/sense_column.toml` at commit b368651) against 0.65 ns, where the schematic gave 0.93, 1.42 and 0.70 ns. Waveforms of column_sae_q at tt showed where the time goes. The latch clock rose 1.26 ns after SAE instead of 0.38 ns: sae_b, sd, rd, clk_b and clk were each three to six times slower, because minimum inverters and the 47 kOhm rhigh drive 10 to 25 fF of wiring on each net (rd alone 10 fF). The tail gate reached 0.53 V after 0.2 ns against 0.71 V, so the collectors split 14 mV by 0.4 ns against 84 mV. The collectors carried 25 fF between them on neighbouring channel tracks, which doubles as differential load, and the emitter 30 fF.

| Attempt | Change | Result (extracted column, tt unless named) |
|---|---|---|
| 1 | Layout: a free track between the two sides of the data lines and of the collectors and on each side of the collectors and the clock; the tail beside the pair and the latch after the loads | Collector coupling 25 to 12 fF, tail gate wiring 18 to 8 fF. With the circuit of attempt 2, SAE to Q 1.04, 1.62 and 0.77 ns, no faster than attempt 2 on the first layout. The offset bench on this column failed its operating point in most bisection steps (LVS and DRC clean), and with the latch group reordered for parasitic symmetry it read a systematic offset of 8 to 13 mV. Not adopted. |
| 2 | Circuit: SAE inverter 1.2/1.8 um, tail gate switch 1.2 um, delay drivers 1/1.5 and 2/3 um, a pass gate across the delay resistor in fast mode, output latch inputs doubled, latch tail copy 4x | SAE to Q 1.00, 1.51 and 0.75 ns (schematic 0.57, 0.86 and 0.44 ns). Offset in fast mode, ten samples at tt on the whole extracted column: -5.9 to +11.7 mV, about 5 mV sigma against 4 mV (schematic 5.5 mV), since the latch clock now comes before the collectors carry the pair's gain. Not adopted. |
| 3 | As 2 without the pass gate | SAE to Q 1.58, 2.56 and 1.09 ns; offset sigma about 2.9 mV in fast mode over the eight of ten samples that ran, against about 1.4 mV for the present column. As 2 with the latch tail copy as before: 1.22, 1.73 and 0.98 ns, offset up to 11.9 mV. Not adopted. |

The column stays as drawn at commit d2fcaf6. SAE to Q and the fast access on the extracted column stand in signoff/pending. The latch clock's delay sets both the offset and the speed: the latch needs the collectors settled at the pair's gain, and on the drawn column they settle some 0.8 ns after SAE because the tail turns on slowly. A faster tail turn-on (the tail gate precharged to the bias level instead of switched from ground, or the switch in the tail's source) is the next change to try, and needs the bias loop's review.

## Offset bench on the extracted column loses its operating point

With the offset bench on the whole extracted column, one sample in ten at tt failed the operating point of one low-power bisection step (sample 10 at +8 mV; the step at 0 V and the ones after it ran), after gmin and source stepping had failed, with NaN on every node. Starting each step from the circuit as loaded (reset) gave the same failure. The rerun of that step's deck alone converged once selft=0 was set on the extracted npn13G2 devices, which the schematic sets on every one and Magic's netlist cannot carry: the kit's VBIC model with self-heating on has a thermal node that can start at zero current, as the four dummies and the idle pair do, from no valid point (the kit notes say the same of cold and zero-current starts). At the pair's 7.5 uA a unit the self-heating is below 0.1 K.

Fix: `make extracted` writes Magic's netlist from `signoff extract` with selft=0 added to each npn13G2 (scripts/layout/npn_selft.py), and both configurations simulate it (`extracted` of the sense_column cell), after signoff has matched it to the schematic and to Magic's capacitance. With it, ten samples at tt all ran (offset sigma 1.50 mV fast and 1.85 mV low-power). At ff_hot one sample of ten still ended with 'the ramp never flips': its low-power ramp decided more than 2.4 mV away from the first decisions of the bisection, and the extracted column reads a systematic offset of about -2.7 mV in fast mode at ff_hot, from the collectors' unequal coupling to the speed line, the bias line and the emitter.

With the column of attempt 3 under "Split under 40 mV at ss_cold on the drawn column", four of eleven samples at ff_hot and four of thirty at ss_cold still gave no value, each in low-power mode. The low-power latch clock falls some 3.5 ns after SAE at ss_cold, and the bench's 16 ns cycle left SAE low for 4 ns, so the latch reset had only just kicked the collectors when the next SAE came. Each decision then leaned towards the one before it: at ss_cold sample 6 a ramp read 1 throughout from -9.5 mV up and 0 throughout from -13.9 mV up, and the first decision after the operating point, which the bisection uses, sat 3 to 5 mV from the later ones.

| Attempt | Change | Result (`signoff sim offset`) |
|---|---|---|
| 1 | A ramp whose second and last decisions agree moves by 4.4 mV towards the flip, at most three times | ff_hot: ten of eleven samples measured. ss_cold: 26 of 30; two ramps moved back and forth between two starting points and one flipped twice. |
| 2 | As 1, with a 24 ns low-power cycle, SAE high for 12 ns and low for 12 ns | every sample measured, 30 of 30 at ss_cold and 11 of 11 at ff_hot, and no ramp moved. Sigma at ss_cold 1.37 mV fast and 2.06 mV low-power, at ff_hot 2.69 and 3.76 mV over the eleven samples. |

The bench keeps both. The ramp's low-power decisions now come 12 ns apart, nearer the macro's 20 ns at 25 MHz.

## Weak reads on one bit-line pair of the drawn column

The split bench on the extracted column at ss_cold without mismatch read 55 to 100 mV at SAE on most reads but 15 to 34 mV on the reads of the fourth bit-line pair whose BLB side discharges. The precharge clock shared a channel track with that bit line over its length, 4.7 fF against some 50 fF, and its rising edge at the start of each read lifted the line that the cell then had to pull down. Moving the precharge clock cut the coupling to 0.6 fF, and the smallest split rose from 24.0 to 50.3 mV (`signoff sim split --corner ss_cold --samples 0`). That change was meant to put a free track on each side of the clock, but the layout script dropped empty names from `TRACK_GROUPS` until the next change below, so the clock only moved to another neighbour. The script now keeps an empty name as a track that nothing else takes.

## Low-power reads wrong on the extracted column

With the drawn column in the macro (CI run of commit 26e5a8e), march_lp read 65 bits wrong at ss_cold and 62 at ff_hot, and none at tt, sf_hot and fs_cold; its access was 5.54 ns at tt and 8.73 ns at ss_cold against 5 ns. The first reads of each read pass were right, and the wrong ones either kept Q or moved a bit that should hold.

Cause. The march at ss_cold, rerun with the sense amplifier's nodes saved (extracted beside schematic), showed it. A low-power read leaves the word line open for the whole of the 20 ns SAE, so the cell pulls its data line to 0 V. On the drawn column the data lines shared neighbouring channel tracks, 21 fF between them, and the falling line dragged the other from 1.08 V down to 0.74 V. The pair's emitter follows the higher base, so it fell to 5 mV, the triode tail lost its drain voltage and the pair carried almost no current. The collectors then stood 1 to 20 mV apart when the latch clock rose, often with the wrong sign, against 190 mV on the schematic, whose other data line stayed at 1.03 V with the emitter at 0.29 V. In fast mode SAE comes before the lines have moved far, so the fast march read correctly.

| Attempt | Change | Result (extracted column, march_lp, no mismatch) |
|---|---|---|
| 1 | A 3x copy of I2 switched onto the latch tail in low-power mode, so the latch runs on the current of fast mode | ss_cold 75 wrong bits, access 7.63 ns; ff_hot 93 wrong bits, access 3.79 ns. The low-power offset at ss_cold moved to a mean of -4 mV (ten samples). Not adopted. |
| 2 | The layout of attempt 1 under "Split under 40 mV at ss_cold on the drawn column", 6.5 fF between the data lines | 0 wrong bits at ss_cold and at ff_hot, access 7.99 and 4.09 ns. The other data line still fell to 0.84 V at ss_cold, with the emitter at 64 mV. |
| 3 | A data-line keeper in the write driver, two cross-coupled 0.3/0.13 um PMOS devices that each hold the other line at VDD once their own line has fallen by a threshold, with the layout of attempt 2 of that section | 0 wrong bits at ss_cold and at ff_hot, access 7.90 and 4.09 ns. The other data line returns to 1.07 V and the emitter to 0.29 V at ss_cold, as on the schematic. Adopted, with the layout of attempt 3 of that section, which read 0 wrong bits at ss_cold (access 7.89 ns, run with trtol 7). |

The keeper stays off while the split is below a PMOS threshold, so the fast-mode sensing and the offset do not see it, and it draws no current while both lines are at VDD. The low-power access at ss_cold is still over its 5 ns (access_lp, pending).

The offset bench holds SAE high for 12 ns of its low-power cycle and reads the decision 9.5 ns after SAE rises, nearer the macro's 20 ns of SAE, and a bisection step that leaves the latch near its balance point ends the bisection there. Its cycle is now 24 ns (offset bench on the extracted column, above).

## Split under 40 mV at ss_cold on the drawn column

With the drawn column the smallest split at ss_cold with mismatch was 36.0 mV (CI run of commit a55ab02) against 40 mV, where the schematic column gave 124 mV. The data lines carried 21 fF between them on neighbouring channel tracks, and a cell pulling one line down dragged the floating other one with it. The split bench reads 64 splits in each of three samples, and the smallest sits about three standard deviations of the cell mismatch below their mean. A change to the column's device list or layout also deals the fixed-seed mismatch draws to other devices, so single reads move by 10 to 15 mV between two netlists and only the mean and spread compare.

| Attempt | Change (layout of the drawn column) | Result (`signoff sim split --corner ss_cold --samples 3`, 192 splits) |
|---|---|---|
| 1 | VDD and VSS tracks on both sides of dl, dlb beside VSS, a free track between the collectors, and the two collector and two base lines of the pair 1.2 um apart; 6.5 fF between the data lines | mean 80.0 mV, standard deviation 13.6 mV, smallest 44.5 mV. The offset at ff_hot moved to a mean of about -7 mV in fast mode (eleven samples), from a collector line that now ran 1.4 um from the other side's base line. Not adopted. |
| 2 | A free track, dl, VSS, dlb and a free track, the collectors as before, and the data-line keeper of the next section; 11 fF between the data lines | mean 74.3 mV, deviation 14.2 mV, smallest 32.7 mV. Offset at ff_hot: mean -1.3 mV in fast mode. |
| 3 | As 2, with the pair's two base lines 1.2 um apart; 6.8 fF between the data lines | mean 79.7 mV, deviation 15.2 mV, smallest 35.2 mV. Offset at ff_hot: mean -1.4 mV in fast mode, ten of eleven samples measured. Adopted, with the keeper. |

The split is still under its limit (split, pending). Its mean sits near 80 mV at ss_cold and the cell mismatch spreads it by 14 to 15 mV, so the row needs a mean near 90 mV: a later fast SAE tap at ss_cold, which the fast access cannot spare, or a larger cell read current.

## Sign-off over its CPU budget

All of sign-off took 308 to 330 CPU-minutes in the CI runs of commits a55ab02 and cf0f4dd against 200, and a march run 11 to 29 CPU-minutes against 10. The two marches take 200 of it, offset and split about 58 each.

| Attempt | Change | Result |
|---|---|---|
| 1 | Print step 0.5 ns in the macro benches (1 ns in low-power mode) instead of 50 ps | march_fast at tt 13.4 CPU-minutes, from more than 20. Adopted. |
| 2 | reltol 2e-3 instead of 1e-3 | march_fast read inverted data at ff_hot and fs_cold (93 wrong bits at ff_hot). Not adopted. |
| 3 | march_lp with trtol 7 instead of 1, on the drawn column with the data-line keeper (`signoff sim`, ngspice's own analysis time, eight runs at a time) | ss_cold 17.5 minutes against about 27 with trtol 1, 0 wrong bits, access 7.89 ns; ff_hot stopped at 922 ns with 'timestep too small' on a column select. Not adopted. |
| 4 | march_lp with trtol 2 instead of 1, and the step allowed to grow to 2 ns between events in march_lp and retention (the print step stays 0.5 ns) | The landing CI of commit f34b640 did not finish within 120 minutes, where that of commit 1362900, with the same benches, passed in 88 (a local run of it took 110). On the first 400 ns of march_lp at tt (the writes), trtol 2 took 8,539 Newton iterations and the 2 ns step 9,438, against 10,451. Whole runs of the changed decks on the circuit of commit f34b640 (`signoff sim ... --samples 0`, seven to ten runs sharing the 8 cores): march_lp 0 wrong bits at all five corners, access 3.894 ns at tt, 5.572 at ss_cold, 5.008 at sf_hot, 3.066 at ff_hot and 2.988 at fs_cold, each within 10 ps of the CI run of commit 1362900, in 2,887 to 3,053 s of CPU, where the CI run of commit a2123f8 had spent 59 to 64 minutes of ngspice's analysis time on each; retention 0 wrong bits with the same access and source levels at fs_cold and sf_hot, 1,399 and 1,347 s against 1,519 and 1,471 s. Adopted. The same 2 ns step in the offset bench's ramps moved gain_lp from 1.084 to 1.029 at tt and saved no time. Not adopted. The CI run of commit a8cb1a1 then took 118.6 minutes and 747 CPU-minutes, march_lp 38 to 41 minutes of ngspice's analysis time a run; the rebuilt start-up did not slow the benches (split at tt 558 s a sample with the previous start-up and 577 s with the present one, retention at fs_cold 1346 and 1337 s). |
| 5 | After the landing CI of commit 6e6b6ce, with the decks of attempt 4, also ran past 120 minutes: the latch windows of the macro benches and the fast-mode windows of the column benches set for each supply of the corners from the latch clock edges measured at every corner in both views (python/kudsa13/march.py), where one window had served every corner; the split bench with 40 ps breakpoints across SAE in place of latch windows; one preset node a cell in every macro bench | The measured edges showed that the old fast windows (CLK + 1.0 to 3.4 ns) missed the schematic's latch clock at ff_hot and fs_cold (0.81 to 0.85 ns) and ended 0.51 ns after the drawn column's at ss_cold, and the old fast column window ended 0.49 ns after it. With the new windows (`signoff sim ... --samples 0` on copies of the decks, eight runs sharing the 8 cores, circuit of commit a8cb1a1): march_lp at ff_hot 19,009 timepoints against 24,596, 0 wrong bits, access 3.0629 ns against 3.0663, and at ss_cold 0 wrong bits, access 5.5860 ns against 5.5721; march_fast at tt 10,922 against 11,835, access 2.1939 ns against 2.194, and at ss_cold 3.4636 ns against 3.4533, now that the window holds the 0.6 ns after the latch clock there; retention at fs_cold 9,666 against 11,161, 0 wrong bits, the same source levels; idd_read and idd_lp at tt 0.4634 and 0.1257 mA; mode_change at sf_hot and setup_hold at fs_cold 0 wrong bits; the model bench 6.7 % at ss_cold; offset at ff_hot, six samples, offset_fast the same to 0.1 uV, but offset_lp 0.15 mV apart in three samples when its window ended 0.7 ns after the latch clock, so the low-power column windows run on to 4.4 ns after SAE, as before. The split bench's figures moved by about 2 mV (split taken across a coarse step at SAE, below). With one preset node a cell the transient's operating point took 32 s against 51 s at tt, 33 against 47 at fs_cold and 23 against 40 at ss_cold, with every cell node within 1e-11 V; the presets cost that time in ngspice's operating point, since without them it took 12 s. Adopted. The CI run of commit 81e8a56 (clean clone, empty HOME, 8 cores, nothing else running) then took 79.3 minutes and 520 CPU-minutes, spec 72 and faults 5 minutes, with 0 wrong bits in every march, access_fast 3.464 ns and access_lp 5.586 ns at ss_cold, split 49.8 mV at ss_cold, offset sigmas 2.67 and 3.20 mV at ff_hot (offset_lp 3.26 mV before: its window now starts at 0.58 ns at 1.32 V, where the schematic's latch clock needs it), the model within 6.7 %. Retention, the last bench to start, ran its last 8 minutes alone. |

Each bench now appends ngspice's own total analysis time to cpu.txt in its run folder, and `scripts/cpu_times.py`, which `make test` runs after sign-off, sums it for each bench. That time is elapsed time: the same standby deck took 155 s in one CI run and 77 s in the next.

## Timestep stops on the extracted column are solver breakdowns

On the extracted column, idd_lp at tt stopped at 125.28 ns with 'timestep too small' on the tail bias's replica npn13G2 (xq1) of column 0, and the split bench with mismatch stopped at 117.44 ns in sf_hot sample 2 on the column select col1 (`signoff sim`, commit f6a816e). The split's fs_cold samples 1 and 3 are not transient stops. Their operating point fails in dynamic and true gmin stepping, source stepping and the transient start alike.

At the idd_lp stop the bias loop was quiet (bias at 0.570 V, er and c1 moving by a few millivolts a step). The low-power latch clock had risen at 123.9 ns, and the output latches of all four columns were switching, with set rising in columns 0 and 3 and rst in columns 1 and 2. At the split stop the precharge had restarted, col1 was falling and col2 rising, and the latch reset was lifting out and outb in all four columns. No floating node, device discontinuity or loop that alternates between states showed in the waveforms, and the runs that got through look the same at those times.

No fault of the circuit was found. Once a step is rejected there, the solver divides the step by eight down to 5e-21 s without converging again, and the element it names changes from run to run (xq1, a pair unit, the controller's a_q_1 or an inner node of the SAE gate). ngspice's OSDI interface evaluates its devices (PSP and the r3_cmc resistors) at the last iterate with no predicted start, so after a rejected step they start from the failed iterate. This may be why no smaller step recovers, and it has not been tested. The attempts below are diagnostics on copies of the decks, and none is in the design.

| Attempt | Change | Result |
|---|---|---|
| 1 | 1 aF more on the pre_b wire estimate | idd_lp ran through 125.28 ns for 1, 2, 3, 4 and 5 aF. Split sample 2 ran through 117.44 ns for 1 and 2 aF. |
| 2 | 1 aF more on the SAE wire estimate | idd_lp stopped at the same 125.28 ns |
| 3 | 1 pS from every node to ground (the rshunt option) | idd_lp ran to the end |
| 4 | 1 pS on the seven floating resistor-body nets of each column, then on every net of the four columns | both stopped at the same 125.28 ns |
| 5 | 1 pS on the inner nets of the controller's AND gates | ran through, but every node was within 1.6 mV of the stopped run at 125.28 ns |
| 6 | Up to 1000 Newton iterations a step | stopped at the same 125.28 ns |
| 7 | One extracted column alone, quiet in low-power mode under a 20 ps step cap | stopped at six of seven pwl breakpoints naming xq1, where the schematic column and the extracted column without its capacitances ran through. With the replica and reference bases at 0.8 V, so that neither npn13G2 saturates, it still stopped, naming xq2 or a select source. Under caps of 5 ps, 10 ps and 50 ps to 0.5 ns it ran through. |

The stop therefore follows the exact sequence of steps, not a state of the circuit. The operating-point failures at fs_cold stayed with nodesets in place of the cell presets, without the four load flops, with the output latches' qb preset as well, with the floating resistor bodies tied down, and with 1 pS from every node. The tail bias alone (30 mismatch seeds) and one extracted column alone (16 seeds) find their operating point at fs_cold, so the failing point is the whole macro's. Both stand open.

## Supply current over its limit after the data-line keeper

With the keeper and the shielded data lines (CI run of commit fc7f484), idd_read at tt gave 0.524 mA against 0.5 mA, where the column before them gave 0.480 mA. The same idd_read deck, rerun with one netlist of the column swapped at a time, put 0.028 mA on the new layout without the keeper (0.508 mA) and 0.016 mA on the keeper. The keeper holds the higher data line at VDD for the rest of each read, so the emitter stays up and the pair keeps its full tail current until SAE falls, where the sagging line used to starve it.

| Attempt | Change | Result (`signoff sim idd_read --corner tt`) |
|---|---|---|
| 1 | The tail stops as soon as the sense latch decides: a NAND of SAE, out and outb, drawn beside the latch, drives the tail gate switch instead of SAE | 0.524 mA, no change in fast mode, although a one-column run shows the tail gate falling about 0.8 ns after the decision and 1.5 ns before SAE falls. idd_lp fell from 0.158 to 0.146 mA. The gate delays the tail's start, so SAE to Q rose by 0.15 ns at ss_cold (column_sae_q) and the fast access at ss_cold from 4.638 to 4.888 ns with 0 wrong bits (march_fast). Not adopted. |

Why the fast-mode supply current does not follow the tail is not found. The row stands in `signoff/pending` with one attempt. A tail switch-off that leaves the start alone would open a series switch between the bias line and the tail gate switch, closed while the latch is undecided and so already closed when SAE rises, with a pull-down on the tail gate once the latch decides. It is not built.

## Input hold lost to the flow's clock tree

In the first run of the controller through the stock flow, one hold gate drove all 14 input latches, over the kit's fanout limit of 8, so the flow built a two-level clock tree on it. The latches then closed 0.42 ns after CLK at the slow corner, and the 0.2 ns input hold failed by 0.02 to 0.07 ns, with no setup left on the address path to trade. Two identical hold gates now share the latches (command and data on one, address on the other), each within the limit, and the routed controller needs no tree. The flow's hold slack is 0.061 ns, and setup_hold reads 0 of 288 bits wrong at ss_cold and fs_cold on the routed controller (`signoff sim`, 433 and 453 s of CPU).

## Clock tree builder stops on the kept nets

With the delay chain, CLK and the hold gates kept as drawn, the flow's tree builder stopped on the kept nets (ODB-0370 and ODB-0372), crashed when left to walk from CLK, and built two buffer levels when given the hold nets. Since every clock net is within the fanout limit, the flow skips the tree (scripts/flow/no_clock_tree.tcl). A change that puts more than eight loads on a clock net must add its own buffer in the RTL.

## Model split larger than the transistors'

The model's linear discharge gives 1.7 times the transistor split at SAE at every corner (179 against 108 mV at tt in the model bench of the CI run of commit 874eddd), because it starts the discharge at the word line's 50 % point at full cell current and leaves out the data line's lag behind the bit line through the mux. The access still agrees within 3.8 to 5.7 % at the five corners (CI run of commit 874eddd), because tau is only 0.03 to 0.11 ns. Not fixed; the model's split and yield figures are marked as optimistic.

## Model bench over its CPU share

The model bench takes 2.1 to 2.8 CPU-minutes a corner against the plan's 2 (`/usr/bin/time` around `signoff sim ... model` on a loaded machine). The transistor read spends about 55 s on its operating point in gmin stepping with `.ic` on all 512 cell nodes. `.nodeset` halved that but left the cells without a preset at their metastable point (0.54 V), so `.ic` stays.

## Low-power reads wrong in idd_lp with the routed controller

With the routed controller, idd_lp at tt read bit 3 wrong in cycle 4 and let it cross VDD/2 in cycle 5, where it should hold, in the CI run of commit 874eddd and again in `signoff sim` at tt, so its post step failed and supply_current_lp_stretch got no value. The same deck with the synthesised controller read right (0.159 mA). With the routed controller, a 100 ps step cap read right (0.161 mA), and so did a 0.25 ns print step (0.161 mA), while a 20 ps cap stopped at 90 ns on 'timestep too small' in a bias npn13G2 of column 3. The wrong bit therefore follows the solver's step across the sense latch's decision, not the controller: the routed netlist moves SAE by some 30 ps and with it the points where the solver steps. The bench is left at its 0.5 ns print step, because a step cap over the whole run is not the fix. The decision needs breakpoints across the 0.6 ns after each latch clock edge, which the reading benches do not have yet.

## Model bench times the synthesised controller

The model bench was written before the routed controller entered the macro, and its controller block run still includes build/ctrl/kudsa13_ctrl.sp, the synthesised netlist without the flow's repair buffers and wiring, while its transistor read includes the routed one. At tt the routed controller lands the word line 12 ps and SAE 29 ps later in march_fast (`signoff sim`), so the model's t_wl and t_sae are that much early. The access error stays within 3.8 to 5.7 % at every corner (CI run of commit 874eddd). Not fixed yet: the block run should take the controller netlist that benches/macro_dut.inc includes (`model_controller_netlist` in signoff/pending).

## Idle emitter floats up once the keeper goes

The rebuilt sense path first had no emitter keeper, since the tail switch now sets the tail's start. Between reads the pair then charges its common emitter towards the bases, and after a long idle or from the operating point the emitter sat at 1.04 V at ss_cold against a working level near 0.25 V. The tail took some 0.4 ns to pull it down, the latch fired with the collectors still equal, and the first read of column_sae_q at ss_cold came out inverted (schematic, `signoff sim`, the column with the tail switch, before commit 5dcca10 was completed). The keeper went back in at 0.15/2 um, about 1 uA, and holds the idle emitter 50 mV above its working level at ss_cold and 90 mV at tt, which the tail discharges within about 70 ps of its enable. Holding it within 20 mV would take nearly half the tail current between reads.

## Sense latch fired before the pair's gain

With the latch clock at SAE through two inverters and the bypass, the latch fired about 0.2 ns after SAE at tt, when the collectors carried 53 mV for a 40 mV input, a gain near 1.3 against the 7 at which the pair settles. The offset bench at tt gave up to 14 mV in fast mode over eight samples, with a sigma near 4.5 mV (schematic, `signoff sim offset --samples 8` on a copy of the sense amplifier). Four more inverters in the fast-mode path fire the latch 0.33 ns after SAE at tt and 0.55 ns at ss_cold, and the same run gave a fast-mode sigma near 2.3 mV and 1.5 mV in low-power mode. The cost is about 90 ps of SAE to Q at tt.

## Tail enable held on after the decision

With SAE at the top of the NAND's stack and weak pull-ups (0.15/0.5 um) meant to set a low trip point, the enable stayed high for more than 1 ns after the latch decided: the pull-up had to charge both inner nodes of the stack through the devices still on. SAE now sits at the foot of the stack, so a falling output cuts the inner nodes off, and the pull-ups are 0.3/0.13 um. The enable then falls about 0.2 ns after the decision at tt.

## Bias loop margin with the line reservoir

One bias for four columns puts four tails' drain steps on one line, so the line got a 0.5 pF gate capacitor. With the old diode driver (1/0.5 and 0.3/1 um, about 12 uA) the loop kept 36.5 deg of phase margin at ff_hot and the start-up took 119.5 ns at sf_hot (schematic, `signoff sim bias_loop bias_startup`, every corner), against 45 deg and 100 ns. At three times the driver's width and current (3/0.5 and 0.9/1 um, about 37 uA) the worst corners gave 53.8 deg at ff_hot and 89.5 ns at ss_cold. A 0.3 pF reservoir at twice the current gave 53.0 deg and 86.5 ns. The bias draws 56 uA at tt in fast mode and 23 uA in low-power mode for all four columns.

## Low-power bias start-up over 100 ns

With SPEED low through the supply ramp and the standby release, the tail current settled 129.2 ns after the ramp at ss_cold and 119.9 ns after the release at ff_hot, against 100 ns (bias_startup with a second slice in low-power mode, every corner, commit aaf51a7). The bench had ramped the supply and released STBY only in fast mode. The start-up held x down for 20 to 25 ns after the tails had started, because its copy of I2 charged n2 at a quarter of the fast current and its 0.15/40 um pull-up hung about 50 fF of channel on sb (an estimate from its gate area). The tails ran to ten times their current, x then rose past its settled level, and the loop took about 45 ns at low-power speed to bring the tails back from a quarter of their current.

| Attempt | Change (copies of bias_startup and bias_loop, schematic, five corners) | Result |
|---|---|---|
| 1 | Pull-up 0.15/4 um, I2 copy 1.2/1 um | The ramp settles within 48.5 ns, but the release takes 125.5 ns at ff_hot. The start-up lets go 6 ns after the tails start, with x already at 0.17 V, and acts a second time when the tails fall to 10 %. Not adopted. |
| 2 | As 1, with the pull-down on x 0.15/4 um (0.15/10 um) | 109.4 ns at ff_hot (128.6 ns at ss_cold). Not adopted. |
| 3 | Start-up decided by a 0.6/1 um NMOS on the bias line against the 0.15/4 um pull-up, pull-down 0.15/2 um | 85.0 ns at ff_hot and 95.4 ns at the crossing ff_hot_passives_wcs. A copy with a 1.2/1 um sense device that also limited x during the start-up stopped at ss_cold with the line at 0.44 V, no current in the replica or the dVbe cell and x floating, because the long device conducts below the threshold of the 0.13 um tails. Not adopted. |
| 4 | The sense device at the replica's length (0.3/0.13 um), pull-up 0.15/6 um, pull-down 0.15/0.8 um, no STBY pull-up on sb | 82.0 ns at worst (tt, low-power release) and 55.2 deg of phase margin (`signoff sim`, commit 9690008), 79.2 ns at the crossings (`make crossings`). Supply ramps of 2 and 20 us settle before they end at all nine corners. Adopted, then widened to 0.45 um (below). |

Weaker pull-downs with the sense of attempt 4 (0.15/3 to 0.15/10 um) gave 86.6 to 120.9 ns. Ten mismatch samples at tt (`signoff sim bias_startup --samples 10`) gave 52.5 to 100.6 ns, with one sample over 100 ns, where the previous start-up gave 87.9 to 105.9 ns with the same command (the draws fall on other devices, since the start-up has one device fewer). The specification's row is judged without mismatch.

Settled, the 0.3 um sense device carried only 2.7 times the pull-up's current at fs_cold in low-power mode. It is now 0.45/0.13 um, which carries 3.8 to 14 times the pull-up's current and gives 86.6 ns at worst (fs_cold, low-power release) and 55.2 deg (`signoff sim`, commit 199b559), 79.2 ns at the crossings (`make crossings`), and 61.8 to 100.4 ns over the same ten tt samples. The planted fault (the pull-up 60 um long) gives 131.4 ns at ff_hot.

## Operating point lost at fs_cold with KLU

The CI run of commit a2123f8 lost offset sample 17 at fs_cold: gmin stepping, source stepping and ngspice's transient start all failed, with singular-matrix warnings on an internal node of the tail bias's rppd and a timestep stop on its replica npn13G2. The circuit has a normal operating point there. The same deck converges with the Sparse solver (bias line 0.705 V, sb 13 mV, start-up off), and a 200 ns supply ramp reaches the same state. Operating points alone (copies of the offset decks, KLU) over 120 other fs_cold draws failed on 4 with this start-up and on 3 with the previous one, so the fragility is older than the start-up change. Each failing draw converged with Sparse, but Sparse lost 6 of the 30 ss_cold draws of the CI. A different pivot tolerance, a nodeset on the bias line or other sizes of the start-up moved the failures to other draws without removing them. KLU in ngspice lacks an absolute pivot tolerance, which the SuiteSparse issue tracker names as a cause of spurious singular matrices during gmin stepping.

With the 0.45 um sense device all 150 CI draws find their operating points, and 2 of the 120 other fs_cold draws still fail. The cause in the solver path is not found, and `op_fragility` in `signoff/pending` keeps it open.

## SAE to Q over its schematic budget

The budget is 0.5 ns at tt and 0.8 ns at ss_cold on the schematic. With the tail switch, the six-inverter latch clock and the clocked latch tail, column_sae_q gave 0.558 ns at tt and 0.897 ns at ss_cold (schematic, `signoff sim signoff/sense_column.toml column_sae_q --schematic` on copies of the sense amplifier). At ss_cold the enable followed SAE by 140 ps, the emitter settled 110 ps later, the latch clock came 0.55 ns after SAE, the sense latch took 0.15 ns and the SR latch 0.25 ns from the falling output to Q.

| Attempt | Change | SAE to Q, tt / ss_cold |
|---|---|---|
| 1 | Enable inverter 4 um pull-up, NAND devices 1.5 um | 0.564 / 0.905 ns, no gain, since the latch clock and not the tail sets the decision |
| 2 | Emitter keeper at L 1 um, twice the current | 0.562 / 0.902 ns |
| 3 | Output latch: pull-up stack 5 um, q pull-down 1.6 um, qb pull-down 1.2 um, input inverters 2.4/0.45 um | 0.536 / 0.860 ns. Adopted. |

With the larger inner resets and clock driver of the next entry the column gives 0.586 ns at tt and 0.952 ns at ss_cold. The budget stays missed and is listed in `signoff/pending` with this figure.

## Sense offset over its schematic budget at ff_hot

The budget is 3 mV sigma in both modes. The offset bench at ff_hot gave 3.36 mV in fast mode and 2.44 mV in low-power mode over six samples (schematic, `signoff sim offset --corner ff_hot --samples 6 --schematic`), with a fast-mode mean near +3 mV. Runs with the mismatch of some devices turned off (mm_ok=0 on copies of the netlists) showed where it comes from: with every MOS of the sense amplifier and the output latch matched, six samples gave 0.9 mV fast and 0.35 mV low-power, and with only the sense latch's devices matched, 0.3 mV low-power. The pair of npn13G2 units and the loads add little at ff_hot.

| Attempt | Change | Offset sigma, fast / low-power, ff_hot | SAE to Q, tt / ss_cold |
|---|---|---|---|
| 1 | Both halves of the SR latch alike, so rst and set carry equal loads | 3.55 / 3.01 mV, fast-mode mean +1.2 mV | 0.603 / 0.979 ns. Not adopted. |
| 2 | Latch input pair 4/0.3 um or 5/0.35 um, cross-coupled pair 2/0.26 or 2.5/0.35 um | 3.4 / 3.0 mV, no change | 0.623 / 0.995 ns. Not adopted. |
| 3 | Inner resets 1.5/0.26 um and the clock driver twice as wide; at 3 um, with the outer resets too, 0.651 / 1.042 ns | 2.8 / 2.1 mV, fast-mode mean +3.0 mV | 0.586 / 0.952 ns. Adopted. |

The fast-mode mean follows the output latch's unequal loads on out and outb (attempt 1). It is not budgeted and stands as found.

## Split taken across a coarse step at SAE

The split bench reads each data-line split where SAE crosses VDD/2, interpolated between the solver's points. Its breakpoints lay over the latch windows (CLK + 1.0 to 3.4 ns in fast mode), which start after SAE at every corner but ss_cold, so the step across SAE was near 80 ps at four corners and 18 to 39 ps at ss_cold. Copies of the bench at ss_cold, two samples (`signoff sim split --corner ss_cold --samples 2`, circuit of commit a8cb1a1), gave each of the 64 splits of a sample:

| Breakpoints | Step at SAE | SAE of the first read | Split against the CI run of commit a8cb1a1 |
|---|---|---|---|
| none | 77 to 85 ps | 21.151 ns | up to 2.7 mV larger |
| the latch windows (CI run of commit a8cb1a1) | 18 to 39 ps | 21.144 ns | |
| 40 ps apart from 0.1 ns before the earliest SAE edge of the supply to 0.1 ns after the latest | 13 to 16 ps | 21.130 ns | 1.4 and 2.5 mV smaller on average, up to 3.6 mV |
| the same 20 ps apart | | | within 0.02 mV of the 40 ps run in sample 1; sample 2 stopped at 82.9 ns with 'timestep too small' on the bias's replica npn13G2 |

So the split, and the controller's SAE timing with it, moved with the step, and the figures of the CI runs up to commit a8cb1a1 are about 2 mV high. The split bench now carries the 40 ps SAE windows and no latch windows, since it reads no Q: the smallest split of the two ss_cold samples is 49.8 mV, against 51.7 mV over three samples in that CI run.

## Latch breakpoints and their cost

Each reading bench now carries a dangling PWL source whose corners are solver breakpoints across every read's latch clock window. ngspice cuts the step to a tenth of the gap after each corner and restarts at first order, so it takes about four steps a corner. With corners 20 ps apart over windows wide enough for the first drawn column (CLK + 0.35 to 4.1 ns fast, 1.0 to 6.7 ns low-power), the largest step inside a window was 10.7 ps, idd_lp at tt read every bit right where it had read two wrong, and the CPU rose 2.3 to 3 times: idd_read at tt 253 to 726 s, march_fast at tt 928 to 2094 s (`signoff sim` under /usr/bin/time on a loaded machine, circuit of commit 14e7c89). With the rebuilt sense path the windows were narrowed to its latch clock at every corner (CLK + 1.0 to 3.4 ns fast, 1.8 to 6.8 ns low-power) and the corners set 40 ps apart: idd_read at tt took 338 s (0.446 mA) and idd_lp 380 s (0.125 mA, every bit right), on the extracted column at commit 3326528.

## Runs under a 10 ps cap stop on the solver

march_fast at ss_cold under a 10 ps step cap stopped at 39.975 ns, at the first rising CLK edge, with 'timestep too small' on the collector of the tail bias's replica npn13G2 (commit 3326528). idd_read at tt under the same cap stopped at the same time on the other npn13G2 of the bias (circuit of commit 14e7c89). This is the kind of stop described under "Timestep stops on the extracted column are solver breakdowns" above. The same march under a 9 ps cap had not finished after about 45 CPU-minutes and was stopped, so no march has been compared with a cap. On the schematic column of commit 76e4273, march_fast at ss_cold under a 10 ps cap (`signoff sim --schematic` on a copy of the deck) stopped at the same 39.975 ns, the corner of the first CLK edge, with a step of 1.25e-23 s on the same replica npn13G2's collector after 368 s of CPU, so the stop does not come from the extraction. On smaller decks the breakpoints agreed with a 10 ps cap (circuit of commit 14e7c89): the model bench's transistor read gave an access of 2.9905 ns with breakpoints and 2.9888 ns under the cap, with the same 8 bits, and the column block's t_sq and tau agreed within 0.8 %, where without breakpoints tau came out 33 to 36 % short.

## Breakpoint pitch and CI time

With corners 40 ps apart the offset bench took about 85 s a sample on the extracted column, and a whole sign-off run was estimated at 850 CPU-minutes, beyond what CI can run in 120 minutes on 8 cores. Corners 80 ps apart keep the largest step inside a window near 40 ps, a tenth of the 0.5 ns steps that read wrong before, and idd_lp at tt still read every bit right (0.1246 mA against 0.1248 mA at 40 ps, 319 s against 380 s of CPU, commit c235734). The offset bench then took about 51 s a sample. The pitch is not compared with a cap.

## Low-power latch clock slow at ss_cold

The schematic budget for access_lp is 4.0 ns at ss_cold. The controller raises SAE 2.18 ns after CLK in low-power mode at ss_cold (ctrl_timing, synthesised controller), and a low-power version of column_sae_q (SPEED low, 20 ns cycle, 6 ns of SAE, a copy of the bench) gave 2.61 ns from SAE to Q at ss_cold and 1.64 ns at tt on the schematic of commit 76e4273, so the macro would take about 4.8 ns. The waveforms showed why: the 47 kOhm rhigh rises to some 71 kOhm at ss_cold (its -2300 ppm/K and the wcs sheet), and the transmission gate between it and the 17 fF MIM capacitor conducts poorly at mid-rail at 1.08 V and -40 C. The latch clock's input therefore hung between 0.65 and 0.77 V, and its first inverter took 1.1 ns to switch. The latch clock rose 2.2 ns after SAE at ss_cold against 1.4 ns at tt, while the collectors already carried 140 mV at 1.0 ns.

| Attempt | Change (schematic, low-power column_sae_q) | SAE to Q, ss_cold / tt / ff_hot |
|---|---|---|
| 1 | MIM capacitor from the RC node to an NMOS switch to VSS, on in low-power mode, in place of the transmission gate | 3.27 / 1.78 / 1.07 ns. The switch conducts at every corner, but the RC itself (about 71 kOhm into 25 fF at ss_cold) is then slower still. Not adopted. |
| 2 | No resistor: SAE through four inverters at L 0.5 um (0.3 and 0.45 um wide), selected by a transmission gate beside the fast-mode bypass | 1.59 / 1.17 / 0.97 ns; the latch clock rises 0.95 ns after SAE at tt and 1.25 ns at ss_cold, with about 170 mV on the collectors. Offset over six samples: 1.25 mV low-power and 2.12 mV fast at ff_hot, 1.21 and 1.80 mV at tt (`signoff sim offset --schematic --samples 6`). But the first inverter's gate on sd slowed the fast-mode clock: fast SAE to Q 0.633 ns at tt and 1.017 ns at ss_cold against 0.607 and 0.957 ns before. |
| 3 | As 2, with a minimum-size first stage (0.15/0.13 um) and the select gate at 0.3 and 0.45 um | 1.46 / 1.06 / 0.86 ns, the latch clock 0.83 ns after SAE at tt and 1.11 ns at ss_cold, with about 150 mV on the collectors; fast SAE to Q 0.599 ns at tt and 0.943 ns at ss_cold. Offset over six samples: 1.50 mV low-power and 2.47 mV fast at ff_hot, 1.48 and 1.91 mV at tt. Adopted. |

The layout script draws the new devices in the latch-clock stage without edits: the column is 199.0 x 52.4 um, DRC clean and LVS matched (`signoff run signoff/sense_column.toml --only drc,lvs,pex`). With attempt 2 the extracted column gave a low-power SAE to Q of 2.36 ns at tt, 3.34 ns at ss_cold and 1.86 ns at ff_hot with the same copy of the bench.

## Retention reads without their breakpoints

The breakpoint windows of every macro bench were placed at the first clock edge plus the cycle count times the period. The retention bench stops the clock for its 1 us of standby, so its 16 reads after the standby fell 1.1 us later than their windows, which lay over the writes and the idle cycle instead (benches/stim/retention.stim of commit 76e4273). The test of the windows made the same sum, so it passed. The windows now follow each cycle's own clock edge (`Bench.edge`), and a new test checks every window against the rising edges of the generated clock source itself.

## Low-power offset at fs_cold after the gate clock

With the gate-chain clock (attempt 3 above), the offset bench on the schematic at fs_cold gave sigmas of 3.81 mV in fast mode and 5.66 mV in low-power mode over 29 samples, against 3 mV on the schematic and the 4 mV row (`signoff sim offset --corner fs_cold --samples 30 --schematic`, commit 5d30c5d). The other schematic corners gave 2.55 to 3.78 mV fast and 2.58 to 3.26 mV low-power. On the extracted column, whose wiring slows the clock, fs_cold gave 2.68 and 3.49 mV over 30 samples, and the worst corner was ff_hot with 3.11 and 3.98 mV (`signoff sim offset --samples 30`, commit d91cc6c). The cause is finding 40 of the design review: at fs_cold (1.32 V, -40 C) the fast NMOS fire the clock 0.63 ns after SAE, while the cold collectors carry only 45 % of their settled split, against 61 to 71 % at the other corners. The review's variant with the slow stages at L 0.7 um gave 1.22 mV low-power at fs_cold over six samples, but 2.04 ns of low-power SAE to Q at ss_cold, over the access budget. Not fixed: a clock delay set by an rppd, the loads' own resistor, into a gate load, which tracks the collectors' time constant, is the next attempt.

Sample 17 of that run gave no value: its operating point failed with a singular matrix at the load node ma, then dynamic gmin, true gmin and source stepping failed, and so did ngspice's transient start. The other 149 schematic runs and all 150 extracted runs found their operating points. The cause was not looked into.

## Offset split by mm_ok runs

The offset budget in the README came from runs with mm_ok=0 on groups of devices. Sample 19 of the schematic offset bench at tt (commit 5d30c5d), rerun with ngspice on copies of its netlist, gave 9.57 mV fast and 9.92 mV low-power as drawn, 0.32 and 0.32 mV with every MOS of the sense amplifier at mm_ok=0, and 0.07, 2.57, 0.82 and -3.68 mV fast with only the sense latch, only the tail and its enable, only the clock gates, or only the two load switches at mm_ok=0. Two 4 um load switches cannot move the offset by 13 mV. A device at mm_ok=0 takes no draw, so the devices after it take other draws, and such runs compare different samples. A budget by terms needs runs that keep every draw and zero one term, which were not made. The offset samples also show a heavy tail: two of the 30 draws at tt gave 9.3 and 9.6 mV, in both modes alike.
