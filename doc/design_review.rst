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
     - Not met. The whole sign-off took 321 CPU-minutes (44 minutes on 8 cores), mostly because every reading bench caps its step at 0.25 ns so that the sense latch resolves correctly. The march benches set ``minutes``.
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
     - The README states 1.0 ns of setup and 0.2 ns of hold on every input, from the controller timing bench (0.8 ns from A to the column select at ss_cold, and a wrong word line below 0.24 ns of setup). The macro benches do not yet drive their inputs at those limits.
     - ``input_setup_hold`` in ``signoff/pending``.
   * - 13
     - STBY raised together with CE low right after a read powers the bias down before SAE of that read.
     - Risks Q on the last read before standby.
     - The README allows STBY and SPEED to change only after a rising edge has captured CE low and the previous access has ended. No bench runs a read followed by the earliest permitted standby entry yet.
     - ``standby_after_read`` in ``signoff/pending``.
   * - 14
     - Rows stated on the extracted column were measured on schematics, so 15 fF of layout on the data line would take the split from 45 to 34 mV unseen.
     - Risks access, offset and split.
     - Not built yet. The sense column gets a configuration of kind analog, and the macro benches must include its extracted netlist and fail without it.
     - ``extracted_column_*`` rows in ``signoff/pending``.
   * - 15
     - The macro simulates the controller as synthesised, before placement and routing buffers, so an ordering between wlen and the SAE chain can be lost after routing.
     - Risks split and access after the flow.
     - Not built yet. The controller SPICE is to be generated from the routed netlist with its wire loads.
     - ``routed_controller`` in ``signoff/pending``.
