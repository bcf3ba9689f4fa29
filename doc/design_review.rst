Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and who worked concrete cases through it by hand. A second review of the plan added the ramp case at the end of the table. Each finding below is stated in the project's terms, with the fix that the plan took, the test or run that covers it, and its status in this tree. Status "open" means that the covering run is not built yet or does not pass yet; every open item stands in ``signoff/pending``.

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
     - open
   * - 2
     - When only code 7 passes, adding one code of margin wraps TRIM[2:0] to 0.
     - serious
     - The trim stops with an error when no code up to 6 passes, and on a missing or garbled histogram.
     - pytest of the trim procedure.
     - open
   * - 3
     - In auto-zero the OTA runs at unity feedback and crosses over about 2.5 times higher than when amplifying, so 60 deg in amplification leaves about 40 deg in auto-zero.
     - serious
     - Both phases are designed for 60 deg DM and 45 deg CM. The loop bench reports the worse phase.
     - ``loop`` bench, both OTAs, both phases, every corner.
     - met at code 4 (66.4 deg worst, ss_cold, auto-zero); code 1 open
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
     - wake met at every corner (0.9 us); reset test runs; logic bench and pulse run open
   * - 6
     - Whole-macro runs at every corner plus faults that rerun them exceed the CI time on two cores.
     - serious
     - Faults go on short rows. The wake run ends at 2.4 us. Each bench's CPU time is recorded.
     - CPU time table in ``doc/cpu_time.md``.
     - open, 277 CPU minutes against 200
   * - 7
     - Cs to Cf mismatch was argued from the older MIM coefficient of 2.8 % over the root of the area.
     - rejected in part
     - sign-off simulates the combined models at 0.47 % over the root of the area, about 0.37 mV at 3 sigma for 400 fF.
     - ``residue_mismatch`` row; residue inputs either side of both decision levels.
     - met (1.47 mV worst of ten samples)
   * - 8
     - 62 dB of OTA gain gives 0.8 to 0.9 mV of residue error at full swing.
     - minor
     - At least 66 dB at 0.5 V differential output at every corner and code.
     - Gain-versus-swing block run; residue at both ends of full scale at ss_cold and ff_hot.
     - open
   * - 9
     - The EN synchroniser stays clocked in power-down and draws about 0.8 uA.
     - minor
     - A budget line for it; only the synchroniser sees CLK in power-down.
     - ``powerdown`` row with CLK at 10 MHz.
     - open, 7.7 uA at ss_cold and 85 C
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
     - open
   * - 12
     - The wake budget summed to 1.05 us and the switch drivers were under-budgeted.
     - minor
     - A preset of three cycles, 0.95 us in total; 120 uA for the drivers.
     - ``wake`` and ``wake_stretch`` rows; ``power`` row.
     - met (0.9 us, 1.69 mW without the logic)
   * - 13
     - Ramp levels at codes 4, 12, ... 252 all end in binary 100, so stage 6 and the flash always see the same input and a dead stage-6 comparator passes unseen.
     - serious
     - The ramp run adds eight conversions one LSB apart (codes 120 to 127), counted in the same figure.
     - ``ramp`` bench, 40 conversions, every corner.
     - met at every corner
