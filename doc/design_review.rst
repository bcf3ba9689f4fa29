Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and who worked concrete cases through it by hand. After the first cut a second review read the changed plan and the first-cut netlists, and its findings are rows 13 to 22. A third review read the drawn stage and the CPU budget, and its findings on CI time, stage_full's own configuration, the comparator's memory and the integration method are rows 23 to 26. The two changes that the first cut made to the plan went through the same review and are rows A and B. Rows C and D are faults found after the specification was built. Each finding below is stated in the project's terms, with the fix that the plan took, the test or run that covers it, and its status in this tree. Status "open" means that the covering run is not built yet or does not pass yet; every open item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 1
     - The trim keeps the lowest code with DNL under 0.5 LSB, which tolerates a stage-one error near 3.9 mV. OTAs budgeted at code 4 would then run at code 1 or 2 and miss the 2 mV residue row at ff_hot.
     - serious
     - Every OTA budget holds at code 1. The trim law is (8 + c)/12.
     - Recorded sweep of residue and loop at codes 1 to 7 at every corner; the model bench prints DNL and residue for every code.
     - codes 1 and 7 met at every corner on the schematic stage_full (``doc/trim_sweep.md``); on the extracted stage_full at ff_hot, code 7 read 1.995 mV before ota_full's L 0.75 cascodes and 1.819 mV after them (design notes, whole converter, note 9); the whole sweep ran on the extracted stage (``doc/trim_sweep.md``, commit c1a5bf0); the model bench prints |DNL| for codes 0 to 6 at every corner and the residue comparison at the written code (CI run of 6982d98), and the trim writes code 1
   * - 2
     - When only code 7 passes, adding one code of margin wraps TRIM[2:0] to 0.
     - serious
     - The trim stops with an error when no code up to 6 passes, and on a missing or garbled histogram.
     - pytest of the trim procedure.
     - met: tests/test_trim.py (every code passes writes 1, only code 6 writes 7, only code 7 and no code are errors, garbled, truncated, empty and missing histograms are errors and write nothing)
   * - 3
     - In auto-zero the OTA runs at unity feedback and crosses over about 2.5 times higher than when amplifying, so 60 deg in amplification leaves about 40 deg in auto-zero.
     - serious
     - Both phases are designed for 60 deg DM and 45 deg CM. The loop bench reports the worse phase.
     - ``loop`` bench, both OTAs, both phases, every corner.
     - met at code 4 (65.4 deg worst, ss_cold, auto-zero, with ota_full's L 0.75 cascodes), and at codes 1 and 7 (67.8 and 63.2 deg in runs of the loop deck at ss_cold)
   * - 4
     - An AC analysis of the MDAC has no DC path at the OTA inputs or the CMFB node, so the operating point can rail and the phase margin means nothing.
     - serious
     - The loop bench takes its operating point from a transient of the switched circuit, holds the capacitive nodes, breaks the loop with a Tian probe and prints no figure when an output common mode is off by more than 20 mV or a device leaves saturation.
     - ``loop`` bench operating-point checks, and a test of the measurement on a railed case.
     - done
   * - 5
     - A preset from one synchroniser and a logic reset from another can disagree by a cycle, so DVALID marks a preset sample. A 30 ns EN pulse could reset the logic without a preset.
     - serious
     - clkgen holds the one synchroniser. Its synchronised enable resets the logic and its preset goes to the logic. DVALID travels with stage one's bits.
     - ``wake`` bench with EN inside the setup window; logic bench with EN phase sweeps and short pulses; a recorded transistor run with a 30 ns EN pulse.
     - wake met at every corner (0.9 us); reset test 0 unknown outputs; logic bench 0 failures over 912 wakes with EN swept across a CLK period and 15 pulse widths (CI run of 6982d98); the recorded EN pulse run marks no wrong code at any corner (``doc/records.md``)
   * - 6
     - Whole-macro runs at every corner plus faults that rerun them exceed the CI time on two cores.
     - serious
     - Faults go on short rows. The wake run ends at 2.4 us. Each bench's CPU time is recorded.
     - CPU time table in ``doc/cpu_time.md``.
     - open: the CI run of 0a86dd0 takes 39.7 minutes on 8 cores and its ngspice runs 330 run-minutes, so about 165 minutes on two cores; the faults run on the loop and LVS only (``doc/cpu_time.md``)
   * - 7
     - Cs to Cf mismatch was argued from the older MIM coefficient of 2.8 % over the root of the area.
     - rejected in part
     - sign-off simulates the combined models at 0.47 % over the root of the area, about 0.37 mV at 3 sigma for 400 fF.
     - ``residue_mismatch`` row; residue inputs either side of both decision levels.
     - met (1.315 mV worst of ten samples, mean plus three sigma 1.43 mV, stage_full extracted)
   * - 8
     - 62 dB of OTA gain gives 0.8 to 0.9 mV of residue error at full swing.
     - minor
     - At least 66 dB at 0.5 V differential output at every corner and code.
     - Gain-versus-swing block run; residue at both ends of full scale at ss_cold and ff_hot.
     - open: a dc sweep of ota_full at ff_hot and code 4 gave 55.6 dB at 0.48 V before the L 0.75 cascodes, which cut the residue's gain error from -0.33 to -0.29 %; the block run of the model bench is not built
   * - 9
     - The EN synchroniser stays clocked in power-down and draws about 0.8 uA.
     - minor
     - A budget line for it; only the synchroniser sees CLK in power-down.
     - ``powerdown`` row with CLK at 10 MHz.
     - met (1.71 uA worst, ff_hot)
   * - 10
     - A free aperture fit on a coherent tone absorbs a whole-cycle latency error.
     - minor
     - The aperture fit is bounded to 0 to 5 ns and the latency is printed.
     - Test of the code measurement with codes shifted by one sample, which must fail.
     - done
   * - 11
     - The power row misses the logic while it runs in d_cosim, which draws no current.
     - minor
     - The convert and powerdown benches run the synthesised gates once they exist.
     - ``convert`` at tt with the gate netlist.
     - met: convert and powerdown run the logic as its Yosys netlist on the kit's cells; power 1.485 mW at tt, power-down 0.502 / 0.288 / 1.742 uA (CI run of 6982d98)
   * - 12
     - The wake budget summed to 1.05 us and the switch drivers were under-budgeted.
     - minor
     - A preset of three cycles, 0.95 us in total; 120 uA for the drivers.
     - ``wake`` and ``wake_stretch`` rows; ``power`` row.
     - met (0.9 us, 1.73 mW without the logic)
   * - 13
     - Ramp levels at codes 4, 12, ... 252 all end in binary 100, so stage 6 and the flash always see the same input and a dead stage-6 comparator passes unseen.
     - serious
     - The ramp run adds eight conversions one LSB apart (codes 120 to 127), counted in the same figure.
     - ``ramp`` bench, 40 conversions, every corner.
     - met at every corner
   * - 14
     - Power-down at ss_cold and 85 C read 7.74 uA, 7.4 uA of it in twelve dlygate4sd3 cells of clkgen. Their hvt PMOS of W 0.42 um and L 0.5 um falls in a bin of the kit's ss model whose Dsub and Pclm fail BSIM4's own parameter check, which signoff's ngspice start-up turns off. One cell draws 0.62 uA at 85 C with its input low or high, and the same bin makes the ss delay chains fast.
     - serious
     - No device may sit in a bin that fails the parameter check. clkgen's chains use clkdlybuf4s50_1 and clkdlybuf4s15_1.
     - ``modelcheck`` row, every device size of the listed cells, the extracted stage_full and the kit cells in use, at every corner and at -40, 27 and 85 C; ``powerdown`` row at every corner; every ss_cold row rerun.
     - met: modelcheck finds no failing bin at any corner and temperature, and power-down reads 0.45, 0.25 and 1.71 uA at tt, ss_cold and ff_hot
   * - 15
     - The logic took the raw CLK pin. Its 37 flops, clocked at 10 MHz in power-down, would draw 8.6 to 9.5 uA from their clock pins once gates replace d_cosim.
     - serious
     - The logic takes logic_clk, clkgen's gated clock through a clkbuf_4, which stops in power-down.
     - ``powerdown`` row with the logic as gates; reset test and ``wake`` with the new clock.
     - met: the logic's clock and reset stay within 7 uV of ground in the powerdown runs with the logic as gates, at every corner (CI run of 6982d98); reset test 0 unknown outputs
   * - 16
     - Taking ota_full off the cell list once stage_full is drawn would void the loop bench and the OTA's noise run, which use ota_full alone.
     - serious
     - Every leaf stays listed as a schematic. Only stage_full gets a layout, and the decks drop their own copy of it.
     - ``loop`` row at every corner with stage_full drawn.
     - met: 75.7, 65.4 and 75.3 deg DM and 92.0, 93.8 and 91.7 deg CM with stage_full drawn
   * - 17
     - The cells that can replace dlygate4sd3 vary 2.2 to 2.6 times between ff_hot and ss_cold, more than the 1.5 to 4 ns non-overlap window allows. The early-to-late gap falls to about 0.3 ns at ff, -40 C and 1.89 V.
     - serious
     - Non-overlap 1.5 to 5 ns and an early-to-late gap of at least 0.6 ns at every corner and crossing.
     - ``clkgen`` bench and its rows at every corner; the recorded crossings run.
     - met at the corners: non-overlap 1.694 to 4.829 ns and gap at least 0.764 ns with stage_full's extracted clock wiring; 1.594 ns and 0.722 ns at the thinnest crossing (ff, 1.89 V, -40 C) in the crossings run of commit 9d812b3 (``doc/crossings.md``); with clkgen's kit cells extracted from the kit's layout the longest non-overlap at ss_cold reads 6.189 ns, so the row is open on the drawn cells (design notes, comparator note 18)
   * - 18
     - The trim steps upward and must test code 0 to be able to write 1, but the block runs covered codes 1 to 7 only.
     - serious
     - Block runs at codes 0 to 7.
     - Model bench; pytest of the trim procedure.
     - met: the model bench runs codes 0 to 7 and searches codes 0 to 6; ``make trim`` wrote code 1 for every process (commit 2d5d1b3)
   * - 19
     - A late comparator decision leaves the previous reference on the bottom plates for up to 1.8 ns, about 0.13 mV of residue at ss_cold.
     - minor
     - Decision and decode within the shortest non-overlap at 10 mV overdrive at ss_cold, and within 3 ns at 1 mV.
     - ``comparator`` bench and its rows at every corner.
     - open: the bench now runs on the drawn stage_full, and after three recorded attempts (standard-Vt buffers, a one-gate decode, the decode row moved beside the switches and comparators) the 10 mV decision reads 2.740 ns at ss_cold and 2.140 ns at tt, most of it in the latch; at 1 mV the drawn comparators remember earlier decisions by more than 1 mV, so that row has no figure; both are listed in ``signoff/pending``
   * - 20
     - Block runs with wake and eight inputs would take 25 to 30 CPU minutes per corner, too long for the model bench.
     - minor
     - Stage one alone with its phases from sources through 50 ohm, at most 12 CPU minutes per corner.
     - CPU time of the model bench in ``doc/cpu_time.md``.
     - met: the model bench takes 4.5 to 6 minutes of wall time per corner beside a full sign-off run (``doc/cpu_time.md``)
   * - 21
     - A trim code found at ss_cold or ff_hot conditions differs from the production trim at 27 C and 1.80 V.
     - minor
     - make trim searches each process at 27 C and 1.80 V. CI compares the code at tt only and takes every corner's figures at its process's committed code.
     - Model bench at tt; pytest of the trim procedure.
     - met: ``make trim`` searches at 27 C and 1.80 V for each process; row model_trim_code holds the code at tt to 0 codes of difference (CI run of 6982d98)
   * - 22
     - A residue input 5 mV from a threshold can flip the model's decision, and the two residues then differ by 500 mV.
     - minor
     - The model's residue is judged against the decision that the transistors made.
     - ``model_agreement`` row.
     - met: model_agreement 0.384 / 0.375 / 0.505 mV at tt / ss_cold / ff_hot against 1 mV (CI run of 6982d98)
   * - 23
     - The CI run of the last landing took 118 of its 120 minutes, its runs about 815 run-minutes (ramp 208, comparator 195, wake 172, residue 166). The model bench and the gates would push it past the limit, and a cut can look harmless at tt while it hides a failure elsewhere.
     - serious
     - A CPU budget by bench: at most 480 run-minutes and 70 minutes on 8 cores before the model, no run over 55. A cut that only changes how a bench simulates leaves every figure where it was, shown before and after on one tree. A new integration method or step ceiling is qualified on wake at every corner, both CMFB starts and EN across the setup window, and on the ten residue samples, with the preset length printed and checked.
     - A timed fresh-clone CI run; before-and-after tables in ``doc/cpu_time.md``.
     - open: the CI runs of commits 78759a3 and 13e28a8 took 57.7 and 63.3 minutes and 461 and 496 run-minutes before the model, against 70 minutes and 480, while the same machine ran the benches of 132e150 in 113.7 minutes and 890 run-minutes a day earlier, so the budget is not held (``doc/cpu_time.md``). The comparator bench takes 0.46 of its former CPU time with every figure unchanged, and Gear stays (row 26). The cuts that remain are listed in ``doc/cpu_time.md`` and ``signoff/pending``
   * - 24
     - ``signoff/stage_full.toml`` listed clkgen, bias and the other leaves without a layout, so signoff judged its residue row as a schematic run and the configuration stayed open although stage_full was extracted.
     - serious
     - Its library lists stage_full alone, with the leaves that LVS needs in its schematic. Its residue testbench takes clkgen, bias and stage_scaled's leaves from their netlists.
     - ``signoff/stage_full.toml`` ends in SIGNOFF PASS.
     - met: ``signoff/stage_full.toml`` ends in SIGNOFF PASS in the CI run of commit 0a86dd0, residue 1.297, 1.206 and 1.876 mV at tt, ss_cold and ff_hot. The testbench's kit cells are extracted from the kit's layout there, which lengthens clkgen's non-overlap against the whole-macro runs and raises the residue by 0.05 to 0.06 mV (design notes, whole converter, note 12)
   * - 25
     - The drawn comparators remember earlier decisions by more than 1 mV, and by 12 mV or more after a 250 mV step at ff, 1.71 V and 85 C, because their tail nodes float in reset. The 1 mV decision row has no figure, the threshold bench must strobe slowly, and a bisection would be fooled by one wrong branch.
     - serious
     - Every inner node is reset in the reset phase, with hvt devices where they sit across the supply in power-down. The threshold bench ramps one way, coarse then fine.
     - ``comparator`` bench at every corner and on ten samples: memory, thresholds, decision times; ``powerdown`` row.
     - open: the threshold bench now ramps upward in three passes of 10, 1 and 0.25 mV and reads the same thresholds as before in all thirteen runs (``doc/cpu_time.md``); the reset of the inner nodes is not drawn yet, so the 1 mV row still has no figure and is listed in ``signoff/pending``
   * - 26
     - Gear integration, about 25 % of every whole-macro run, covers a wake-flop node that rang under the trapezoidal rule and lengthened the preset to four cycles in one mismatch sample. A slip of one cycle moves the wake figure by only 0.1 us, so the wake row alone would not show it.
     - minor
     - The cause is removed in the circuit or the rule damped, and the change is qualified as in row 23.
     - Preset length printed and checked in the wake and residue benches.
     - open: the preset length is printed by the wake and residue benches and held at three cycles by the rows wake_preset, residue_preset and residue_preset_mismatch. The lost state is numerical: a kit flop's master node and its pull-up feedback node carry no junction capacitance in the kit's SPICE, so their charge is below ngspice's charge tolerance and the trapezoidal rule rings across the clock edge (design notes, whole converter, note 7). The damped trapezoidal rule at 0.5 ns lost the enable in two of ten mismatch samples, and with the step held across the clock edges it moved the residue by up to 0.047 mV, so Gear at 0.5 ns stays and the 25 % is not saved.
   * - A
     - Change of the first cut: with the comparators strobed on the early phase, stage two's comparators kicked stage one's held output by several millivolts, and the first residue run read 12 mV.
     - reviewed change
     - Each stage's comparators strobe on its late sampling phase, after the top plates opened on the early one. The residue counts 0.2 ns before the next stage's early phase falls.
     - ``residue`` and ``residue_mismatch`` rows.
     - met: residue 1.24, 1.14 and 1.83 mV at tt, ss_cold and ff_hot with stage_full extracted, 1.58 mV worst of ten mismatch samples (CI runs of 78fb801 and 0a86dd0)
   * - B
     - Change of the first cut: the CM loop closed inside the OTA leaf, so no probe could break it. A stage netlist that fails to join the two new ports leaves the OTA's loads floating.
     - reviewed change
     - The CMFB output (cmfb) and the load gates (cmfb_gate) are separate ports of ota_full and ota_scaled, joined in the stage netlists.
     - ``stability_cm`` row; every whole-macro row, which an unjoined port would fail.
     - met: every whole-macro row and the CM rows pass
   * - C
     - The datasheet left EN at power-up unstated, took its power-down figures from kit cells without junctions or wiring without saying so, and gave the aperture delay without its reference edge.
     - minor
     - EN held low until the supplies settle; the kit cells named; the delay referred to ph1e and CLK.
     - Datasheet and README.
     - met
   * - D
     - At 85 C and 1.71 V, ends at full scale, the residue read 2.061 and 2.105 mV at ss and ff, with ota_full's PMOS cascodes 6 mV from triode.
     - serious
     - Wider vbcp diode; testbench inputs step after stage two samples.
     - ``signoff/hot_low.toml``.
     - met: 1.619 to 1.784 mV (CI run of 8687967)
   * - E
     - A full-scale input after the opposite end read 2.132 mV at ss, 1.71 V, 85 C.
     - serious
     - Ends follow each other in the residue testbenches; OTAs carry 22 % more current.
     - ``signoff/hot_low.toml``.
     - met: 1.625 to 1.937 mV (CI run of 78759a3)
