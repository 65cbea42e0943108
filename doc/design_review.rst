Design review
=============

The plan of kudsa13 was reviewed before any circuit was designed, and again later from the plan and the specification alone. Each row below is a fault that a reviewer showed with a concrete case, what was done about it, and the test or run that covers it. Rows whose cover is not built yet stand in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Each npn13G2 instance draws its emitter area with a 10 % sigma whatever its Nx, so a pair of single devices shows 3.7 mV of dVbe sigma at 25 C and 4.4 mV at 85 C, and the total reaches 4.7 mV.
     - Blocks offset_fast and offset_lp.
     - Four repeated Nx=1 instances a side, placed as a cross-quad when drawn.
     - ``offset`` bench, 30 samples at every corner (rows offset_fast, offset_lp).
   * - 2
     - Low-power mode cuts the tail to a quarter with fixed loads, so the pair's gain falls from 5 to 1.25 and the latch offset reaches the input almost unattenuated.
     - Blocks offset_lp.
     - SPEED also switches the rppd loads (a 3 R_L segment shorted by a PMOS in fast mode).
     - ``offset`` bench, which prints gain_fast and gain_lp beside the offsets.
   * - 3
     - With flip-flop inputs the word line opened on the previous address for 0.2 to 0.4 ns and left inverse data on the data line.
     - Risks split and every march row.
     - The input register is kit latches transparent while CLK is low, so the address is decoded before the rising edge.
     - ``march_fast``, ``march_lp`` and ``split``, where every read follows a read of another row with other data.
   * - 4
     - An output latch transparent from SAE rise let Q glitch to the sense latch's reset level between two reads of the same data.
     - Risks access_fast and access_lp.
     - Q comes from an SR latch set and reset by the sense latch.
     - The march holds two bits of Q on every read and counts a crossing of VDD/2 on a held bit as a bit error (pytest ``test_march_glitch_on_a_holding_bit_is_an_error``).
   * - 5
     - Without presets every symmetric cell and latch starts at its metastable point and draws 10 to 20 uA.
     - Blocks standby_current and supply_current.
     - Every macro bench presets all 512 cell nodes and the output latches with ``.ic`` and holds RST_N low at the start. The post step fails the run when a cell node ends between 10 and 90 % of VDD.
     - Post steps of every macro bench; pytest ``test_march_cell_in_the_middle_fails``.
   * - 6
     - An offset search that clamps, a march log with no samples, a dead bias or an unsigned split all pass with nothing working.
     - Risks the offset, march, supply and split rows.
     - The measurements fail on a ramp with no flip, a truncated or garbled log, fewer bits checked than read and wrong data in a current bench; the split is signed against the data.
     - pytest cases in ``tests/test_measure.py``.
   * - 7
     - The data line carries about 45 fF with four base units a side, not 25 fF, so 40 mV on the weakest cell takes 150 ps.
     - Risks split at sf_hot and ss_cold.
     - The SAE tap is placed for about 80 mV at typical.
     - ``split`` bench at every corner, 3 samples. The data-line slew print is not built (``split_slew`` in ``signoff/pending``).
   * - 8
     - Flip-flop clock-to-output and a kit latch on Q put the access budget at 2.05 ns against 1.65 ns planned.
     - Risks access_fast_stretch.
     - The latch input register removes clock-to-output from the path; the budget was redone from kit cells.
     - ``march_fast`` at ss_cold, which prints the times of wlen, the word line, SAE and Q.
   * - 9
     - The simulation plan took 287 CPU-minutes, over CI's limit on two cores.
     - Blocks CI on a small machine.
     - Not met. The CI run of a55ab02 took 330 CPU-minutes (``cpu_budget`` in ``signoff/pending``). No sign-off bench caps its step under 0.5 ns. The march benches set ``minutes``.
     - CPU time of every bench in the README.
   * - 10
     - Precharge restarting one gate after CLK falls overlaps the closing word line and pulls a just-written 0 back up.
     - Risks every march row.
     - pre_b falls from a falling edge delayed past the word line.
     - The march reads back every written word.
   * - 11
     - A write to row 0, column 0 with the next address already on A lets the new column select reach the mux while WL[0] is still closing, and the march read only the cells it wrote.
     - Loses data silently.
     - The input latches reopen only after a delayed copy of CLK has fallen, past the word line's close and wden's end. At the end of every march all 256 cells are compared with their expected contents and each difference counts as a bit error.
     - ``march_fast`` and ``march_lp`` post steps; pytest ``test_march_counts_a_wrong_cell``.
   * - 12
     - An address that meets only the latch's own setup can arrive after wlen and open the previous row briefly.
     - Risks split and writes.
     - The README states 1.0 ns of setup and 0.2 ns of hold on every input, from the controller timing bench (0.8 ns from A to the column select at ss_cold, and a wrong word line below 0.24 ns of setup).
     - ``setup_hold`` bench, row setup_hold_reads at ss_cold and fs_cold: every command, address and data pin takes the opposite level outside the window, through eight writes and their reads. 0 bit errors of 288 at both corners (schematic, ``signoff sim``).
   * - 13
     - STBY raised together with CE low right after a read powers the bias down before SAE of that read.
     - Risks Q on the last read before standby.
     - The README allows STBY and SPEED to change only after a rising edge has captured CE low and the previous access has ended.
     - ``mode_change`` bench, row mode_change_reads at sf_hot: a read, STBY raised and released at the earliest falling edges, a read 140 ns later, SPEED lowered and raised the same way, each followed by a read. 0 bit errors of 272 (schematic, ``signoff sim``).
   * - 14
     - Rows stated on the extracted column were measured on schematics, so 15 fF of layout on the data line would take the split from 45 to 34 mV unseen.
     - Risks access, offset and split.
     - The drawn column is extracted (Magic's netlist, with the schematic's selft=0 on each npn13G2) and every macro bench and the offset bench simulate it. On it the smallest split with mismatch is 36 mV at ss_cold, the fast access 4.63 ns and the low-power march 65 wrong bits, where the schematic gave 124 mV, 2.34 ns and none (CI runs of a55ab02 and cb1315a).
     - Every row of ``signoff/kudsa13.toml`` on the extracted column; access_fast, access_lp, march_lp, split and the offset rows in ``signoff/pending``.
   * - 15
     - The macro simulates the controller as synthesised, before placement and routing buffers, so an ordering between wlen and the SAE chain can be lost after routing.
     - Risks split and access after the flow.
     - Not built yet. The controller SPICE is to be generated from the routed netlist with its wire loads.
     - ``routed_controller`` in ``signoff/pending``.

The first whole macro was reviewed after it landed, from CI runs, its netlists and short probes at tt. Rows 16 to 23 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - idd_read and idd_lp reached no operating point at tt, the offset bench lost 12 of 150 runs and split 2 of 15, and the benches leaned on 30 MOhm node shunts. The two-stage bias loop had about 14 high-impedance nodes a column and a zero-current state.
     - Blocks supply_current and every mismatch row.
     - The tail bias was redesigned: a dVbe cell on PMOS collector diodes, one error node that compares a quarter of each branch current, a diode stage that drives the bias line at low impedance, and a start-up that senses a copy of I2. No bench sets rshunt or skips gmin stepping. The attempts are in ``doc/failures.md``.
     - ``bias_loop`` and ``bias_startup`` at every corner; idd_read at tt; split at every corner with its samples; offset at every corner with 30 samples.
   * - 17
     - Reads depend on the time step, and low-power reads fail at every corner. idd_lp at tt with the new bias still read its first word inverted: the StrongARM latch's input devices sit near VDD with 1 V of gate drive, pa and pb collapse together within 0.1 ns of the latch clock, and the decision is left to the cross-coupled pair.
     - Blocks march_lp, access_lp and the step cap in every reading bench.
     - The latch's clock device now sits on a current source, a copy of I2 from the tail bias, so the input pair stays in weak inversion and the losing side cannot discharge; the latch has one settled state for a given input. The reading benches print at 0.5 ns with no step cap. march_fast at tt with a 50 ps cap read the same bits, with an access 0.6 % longer. The three earlier attempts are in ``doc/failures.md``.
     - ``march_fast``, ``march_lp``, ``idd_read`` and ``idd_lp`` at 0.5 ns; the 50 ps comparison in ``doc/failures.md``.
   * - 18
     - SAE follows the word line by 0.43 ns at tt and 0.57 ns at ss_cold, so the split at SAE is 240 to 630 mV against the 40 mV needed, and access_fast has an 11 % margin at ss_cold.
     - Risks access_fast_stretch.
     - The fast SAE tap moved one delay stage earlier, and the low-power tap one stage earlier too. SAE now follows CLK by 0.63 ns at tt and 0.88 ns at ss_cold in march_fast, and the split bench reads 167 mV at ss_cold without mismatch.
     - ``split`` at every corner with its samples, and the path times of ``march_fast``.
   * - 19
     - The offset is a static term, and the pair's gain spreads with the tail current.
     - Blocks offset_fast and offset_lp.
     - A budget run at tt with mismatch on one group at a time (30 samples each, first design) gave 6.0 mV fast and 4.3 mV low-power for the sense latch alone, and at most 0.56 mV for the pair, loads or bias. The latch input pair and cross-coupled pair were enlarged and the collector loads lengthened 40 %, for a pair gain near 7. Six samples a corner then gave 1.9 to 3.1 mV fast and 1.3 to 2.2 mV low-power; the steps are in ``doc/failures.md``.
     - ``offset`` at every corner, 30 samples, with gain printed.
   * - 20
     - A SPEED or STBY change switches the loads at once and the bias over tens of ns, while the controller allows an access one cycle later.
     - Risks the first read after a mode change.
     - The controller is unchanged, and the rule is shown by a bench instead: STBY and SPEED change only at the falling edge of the cycle after an access, and the first access waits 100 ns. bias_startup settles within 79 ns after every change at every corner and within 86 ns at the crossings.
     - ``mode_change`` bench (row mode_change_reads) and ``bias_startup``.
   * - 21
     - Sign-off cost 293 CPU-minutes before faults and extraction, and the README listed wall times from a loaded run.
     - Risks CI on a small machine.
     - Not met. The node shunts and source stepping are gone, and no sign-off bench caps its step under 0.5 ns; the offset bench still prints at 10 ps. The CI run of fc7f484 took 320 CPU-minutes and 44 minutes on 8 cores; march_lp alone takes 25 to 29 minutes a run, and trtol 7 in march_lp stopped at ff_hot. Each bench now records ngspice's own analysis time, which is elapsed time, and the README lists it for each bench from that run, eight runs at a time, not on an idle machine.
     - The README's table of CPU times.
   * - 22
     - Standby was 1.20 uA at ff_hot against 1 uA, with 0.67 uA not broken down.
     - Blocks standby_current.
     - Not fixed. The standby bench prints each block's share: at ff_hot the controller takes 0.415 uA, the array 0.399, the four columns 0.225 and the decoder 0.128, 1.167 uA in all. Three attempts reach 1.124, 1.057 and 1.031 uA, and each weakens another figure, so none is adopted (design failures, standby current over its limit).
     - ``standby`` at ff_hot; ``standby_current`` in ``signoff/pending``.
   * - 23
     - The tails conduct for the whole high phase, so in low-power mode each tail runs for 20 ns a read.
     - Risks supply_current_lp_stretch.
     - Not changed. A tail stopped by a NAND of SAE, out and outb gave 0.146 mA against 0.158 mA in idd_lp at tt on the extracted column, but it delayed the tail's start and the fast access at ss_cold by 0.25 ns, so it is not adopted (design failures, supply current over its limit after the data-line keeper).
     - ``idd_lp`` at tt; ``supply_current_lp_stretch`` in ``signoff/pending``.
   * - 24
     - The model's linear discharge (cell current into the line capacitance from the word line's 50 % point) gives about 1.7 times the transistor split at SAE at every corner: 179 against 108 mV at tt and 119 against 71 mV at ss_cold in the model bench of the CI run of commit 874eddd. It leaves out the word line's ramp and the data line's lag behind the bit line through the mux.
     - The model's split and read-yield figures are optimistic; its access agrees within 3.8 to 5.7 % (CI run of commit 874eddd), because SAE to Q barely moves with the split above 40 mV.
     - Not fixed. The split and yield figures of the model are marked as optimistic in the README.
     - ``model`` bench, which prints transistor_split_at_sae_mv beside model_split_at_sae_mv at every corner.
   * - 25
     - One hold gate drove all 14 input latches, over the kit's fanout limit of 8, so the flow built a two-level clock tree and the latches closed 0.42 ns after CLK at the slow corner. The 0.2 ns input hold then failed by 0.02 to 0.07 ns.
     - Blocks flow_hold and the datasheet's hold time.
     - Two hold gates, one for the command and data latches and one for the address latches, each within the fanout limit, so the routed controller needs no clock tree. The logic is unchanged.
     - ``flow`` bench (row flow_hold), ``setup_hold`` at ss_cold and fs_cold on the routed controller.
   * - 26
     - The flow constrains pre_b by absolute bounds (high within 0.35 ns of CLK rising, not low within 0.3 ns of CLK falling), because OpenSTA paired the wrong edges in a data check against wlen. The 0.3 ns is an estimate of the word line's close at the fast corner, not a measured time.
     - Risks a precharge that overlaps the closing word line if the decoder is slower than estimated.
     - Not fixed. The bounds should come from the word-line times of ``ctrl_timing`` at each corner.
     - Every march reads back every written word, which a precharge into a closing word line corrupts (``march_fast``, ``march_lp`` at every corner).
   * - 27
     - The input latches are transparent when the address arrives, so OpenSTA reports a setup slack of exactly zero at their D pins and passes the time on. The real address margin is at the column select: 0.082 ns at the slow Liberty corner and 0.626 ns at the fast one.
     - flow_setup reads 0.000 ns whatever the margin; the 1.0 ns input setup has 82 ps to spare at the slow Liberty corner.
     - Not changed. The flow's report of the column-select path is the figure to watch.
     - ``flow`` bench log; ``setup_hold`` at ss_cold.
   * - 28
     - The kit's Verilog cells have no delay, so in the logic bench both SAE taps equal CLK. A tap select inverted in the RTL, or the input latches reopening on CLK itself, pass the logic bench.
     - Risks access_fast and the write-after-read order, unseen by the logic rows.
     - The logic fault is one the logic bench sees (reads in standby). The tap and the latch reopening are covered by the transistor benches.
     - ``march_fast`` path times (t_sae_ns) and ``march_lp`` at every corner; ``setup_hold``.
   * - 29
     - The output SR latch has no reset, so Q is undefined after power-up until the first read. The benches preset it with ``.ic`` and the model starts it at 0000.
     - Risks a user who reads Q before the first read.
     - Not changed; the datasheet says that Q is valid only after the first read.
     - Datasheet, Pins.
   * - 30
     - With the routed controller, idd_lp at tt reads bit 3 wrong in cycle 4 at its 0.5 ns print step and right under a 100 ps cap or at a 0.25 ns print step (0.161 mA), while the synthesised controller reads right at 0.5 ns. The marches at every corner read right.
     - Blocks supply_current_lp_stretch (no value); shows that finding 20 still stands.
     - Not fixed in this version. The reading benches need breakpoints across the 0.6 ns after each latch clock edge; no bench caps its whole run.
     - ``idd_lp`` at tt; the 100 ps comparison in ``doc/failures.md``.
   * - 31
     - The model bench's controller block run includes the synthesised controller, while its transistor read and every macro bench include the routed one, whose word line and SAE come 12 and 29 ps later at tt.
     - The model's t_wl and t_sae are early by that much; model_agreement is still met at 3.8 to 5.7 %.
     - Not fixed; ``model_controller_netlist`` in ``signoff/pending``.
     - ``model`` bench at every corner.

The macro with the drawn column was reviewed again after the model, logic and flow had landed. Rows 32 to 36 are that review's findings 18 to 22, with what this version did about them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The drawn column is one 282 um strip routed through a channel: 17,260 um2 and 679 fF of wiring, 243 fF of it on the sense path, which doubled SAE to Q and took the weakest split under 40 mV.
     - Blocks access_fast, access_lp and sae_to_q on the extracted column.
     - Not fixed in this version; the compact hand-drawn column is the next step. The present script redraws the rebuilt circuit in 196 x 52 um (10,281 um2) with 580 fF of wiring, and the extracted column gives SAE to Q of 1.33 ns at tt and 2.21 ns at ss_cold against 0.59 and 0.95 ns on the schematic.
     - ``column_sae_q`` on the extracted column (row sae_to_q), ``march_fast`` path times; ``sense_column:spec:sae_to_q`` in ``signoff/pending``.
   * - 33
     - The tail turned on from a grounded gate, so the emitter settled 0.7 ns after SAE, and the fast-mode latch clock passed a 47 kOhm resistor.
     - Blocks sae_to_q and access_fast.
     - The tail's gate stays on the bias line and an enable switch four tails wide sits above it; the replica in tail_bias carries a quarter of both, the switch always on. The fast-mode latch clock is SAE through six inverters and a bypass, with no resistor in its path; low-power mode keeps the 47 kOhm RC. On the schematic the enable follows SAE by 75 ps and the emitter settles 120 ps later at tt.
     - ``column_sae_q`` at tt, ss_cold and ff_hot, schematic and extracted; ``march_fast`` at every corner.
   * - 34
     - The sense latch ran on a starved current-source tail chosen so that a coarse step settled it, and no bench resolved the decision.
     - Blocks sae_to_q and every reading row.
     - The latch has a clocked NMOS tail (4/0.13 um, two fingers) and its inner resets were enlarged against their mismatch. Every reading bench has a dangling PWL source with corners 40 ps apart over each read's latch clock window at every corner (python/kudsa13/march.py). The run under a 10 ps cap stopped on the solver (doc/failures.md).
     - ``march_fast``, ``march_lp``, ``idd_read``, ``idd_lp``, ``split``, ``offset`` and the column benches; the cap comparison in ``doc/failures.md``.
   * - 35
     - Each SAE edge pulled the bias line down by 90 mV, because the tail gate's charge came from it.
     - Risks the gain, the offset and the first read after a pause.
     - The tail gate no longer switches, so only the tail's drain step couples onto the line, which carries a 0.5 pF gate capacitor and a diode driver at about 37 uA. The line moved by less than 0.1 mV during a read of one extracted column at tt.
     - ``bias_loop`` (53.8 deg at worst) and ``bias_startup`` (89.5 ns at worst) at every corner.
   * - 36
     - Four private biases drew 120 uA at tt, the tails ran for the whole of SAE, and standby left the array, precharge and periphery leaking 1.17 uA at ff_hot.
     - Blocks supply_current and standby_current.
     - One bias for the four columns (56 uA at tt in fast mode, 23 uA in low-power mode); the tails stop once the latch decides; a footer raises the array's source to about 0.27 V in standby at ff_hot, which cut the array's share from 0.399 to 0.162 uA. The controller's kit cells still leak about 0.5 uA.
     - ``idd_read``, ``idd_lp`` and ``standby`` with each block's share; ``retention`` at fs_cold and sf_hot.

Before the rebuilt sense path went into the macro, it was reviewed by a reviewer who had no part in it, from the netlists of main at commit 13168a4 and the footer's branch, with short schematic runs of one column at every corner (a 5 ps cap, probe decks outside the project). The reviewer found the tail enable, the NAND that stops the tail, the keeper, both latch clock paths, the hold of Q while the sense latch resets, the shared bias (56 uA at tt in fast mode, at least 53.8 deg and at most 89.5 ns), the footer's retention at its settled level, its wake-up and its cost to reads sound. The enable comes 0.14 to 0.16 ns after SAE at ss_cold, against the plan's 0.10 ns line. Not reviewed: the extracted column, offset under mismatch, four columns on the shared line at once, low-power mode at sf_hot and fs_cold, the macro benches and write speed through the footer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - Within about 0.3 mV of the trip point, out and outb fall together to about 0.55 V for 100 to 200 ps, below the SR latch inputs' 0.7 V trip point, so rst and set are high at once. A held Q fell to 0.342 V at tt with 1.8 mV on the data lines, and rose to 0.16 V at fs_cold when it should hold low.
     - Risks a held Q that crosses VDD/2, which a march counts as an error and a flop can capture.
     - The input inverters trip near 0.5 V (1/0.13 and 1.2/0.13 um). The reviewer's deck at tt with 1.7 to 2.0 mV then left min(rst, set) under 0.21 V and Q switched only where the data changed; SAE to Q rose by 23 ps (column_sae_q, schematic).
     - The reviewer's probe deck at tt only; no sign-off bench steps reads across the trip point (``output_latch_overlap`` in ``signoff/pending``).
   * - 38
     - The retention bench's 1 us of standby lets the cells' source rise only by leakage, to 45 mV at sf_hot and about 0 V at fs_cold, against 0.33 and 0.27 V when settled, so retention_reads does not test the raised source.
     - The row gives false confidence for the corners it names.
     - The bench now starts in standby from the operating point with only the high cell nodes preset, leaves it after 200 ns and reads the 16 preset words, then writes, waits 1 us in standby and reads as before. It prints the source level at the start, 0.339 V at sf_hot on the schematic, and the 16 reads after the pause now get their breakpoints (doc/failures.md, retention reads without their breakpoints).
     - ``retention`` at fs_cold and sf_hot; 384 bits, 0 wrong at sf_hot on the schematic (a copy of the bench at commit 356427e).
   * - 39
     - The footer was built on the old sense path, so its standby shares and retention figures were taken with a private bias in each column.
     - The figures did not describe the macro on main.
     - The footer was merged onto the rebuilt sense path, and the standby and retention benches were rerun after the merge.
     - ``standby`` at ff_hot and ``retention`` at fs_cold and sf_hot.

The low-power latch clock was then rebuilt from gates in place of the rhigh RC, which took 2.2 ns at ss_cold (doc/failures.md, low-power latch clock slow at ss_cold). A reviewer who had no part in it read the change at commit 356427e, with low-power and fast copies of column_sae_q on the schematic at every corner, a copy whose latch never fires for the settled collector split, and six-sample offset runs, on one core. The reviewer found sound the gain at the clock at tt, ss_cold, ff_hot and sf_hot, and the two transmission gates onto rd around a SPEED change (rd peaked at 0.095 V and clk at 6 mV, with correct reads after). Not reviewed: 30-sample offsets, the extracted column beyond SAE to Q, the macro benches and the supply current of the new gates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - At fs_cold the low-power clock fires 0.73 ns after SAE, with the collectors at 137 mV, 54 % of their settled 255 mV, against 68 to 77 % at the other corners; offset_lp over six samples was 2.05 mV at fs_cold against 1.21 mV at tt. The same netlist with the slow stages at L 0.7 um gave 1.22 mV at fs_cold but 2.04 ns of low-power SAE to Q at ss_cold.
     - offset_lp keeps less margin at fs_cold.
     - Not fixed. With the minimum-size first stage of row 41 the clock fires 0.63 ns after SAE at fs_cold with 45 % of the settled split (schematic, commit 5d30c5d). A delay that tracks the collectors (an rppd into a gate load, or a replica half-pair) is the reviewer's suggestion. The 30-sample offset at fs_cold confirmed the finding: 5.66 mV low-power and 3.81 mV fast on the schematic (29 samples), 3.49 and 2.68 mV on the extracted column.
     - ``offset`` at fs_cold with 30 samples; ``lp_clock_tracking`` in ``signoff/pending``.
   * - 41
     - The first slow inverter's gate on sd slowed the fast-mode clock: schematic fast SAE to Q 0.634 ns at tt, 1.017 ns at ss_cold and 0.514 ns at fs_cold against 0.607, 0.954 and 0.482 ns before the change.
     - Fast access and sae_to_q lose 30 to 60 ps.
     - The first stage is now minimum size (0.15/0.13 um) and the select gate 0.3 and 0.45 um: 0.599 ns at tt, 0.943 ns at ss_cold and 0.437 ns at ff_hot (commit 5d30c5d).
     - ``column_sae_q`` on the schematic and extracted; ``march_fast``.
   * - 42
     - The netlist's comment claimed about 170 mV on the collectors at the clock at every corner; fs_cold gave 137 mV and sf_hot 197 mV.
     - Misleading comment.
     - The comment now gives the clock's timing and the share of the settled split at tt, ss_cold and fs_cold.
     - Read in spice/sense_amp.sp.
   * - 43
     - The offset bench's comment gave the low-power clock's fall as 3.5 ns after SAE at ss_cold, true only of the RC on the first drawn column.
     - Misleading comment.
     - The comment now names that column's RC clock as the reason for the 24 ns cycle.
     - Read in benches/offset.sp.
   * - 44
     - The plan gives the low-power series segment as three times R_L with a gain near 5; the netlist has 3.6 times R_L and the settled low-power gain is 5.7 to 6.9.
     - A difference between plan and netlist.
     - Kept: the netlist's comment gives the reason, the gain held at a quarter of the current.
     - Read in spice/sense_amp.sp.
   * - 45
     - With SPEED low through the ramp and the STBY release, the tail settled in 129.2 ns at ss_cold.
     - bias_startup missed.
     - A replica-length tail copy on the bias line decides the start-up, 86.6 ns at worst.
     - ``bias_startup``, both modes.
