Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases was
worked through it later. Each case is kept here with its severity, the fix taken or
the reason for none, and the testbench or run that covers it. Cases marked pending
cover a part that is not built yet. Where a row names no run, its figures come
from the ``signoff run`` of ``.ci/run`` on commit 97126e4.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - critical
     - The integer trim table never lowers the 99th-percentile maximum INL by 20%. At
       a stage sigma of 0.1 LSB it rises from 0.55 to 1.26 LSB by code density.
     - No fix keeps the specified algorithm, and no row is eased. Stage mismatch is
       held small so that the trimmed INL stays near 1 LSB. trim_gain is expected to
       stay unmet.
     - ``model`` (signoff sim at commits f90813c and 4b9e438, samples 1 and 2 at
       every corner): inl_trimmed 1.31 to 2.99 LSB and trim_gain -24 to -41%, both
       open, with three attempts in ``doc/failures/model-trim-gain.md``. At a stage
       sigma of 0.05 LSB the model gives 0.27 and 0.90 LSB against the review's 0.29
       and 0.89 (``tests/test_model_review.py``).
   * - R2
     - major
     - INL from code centres skips a code that trim leaves missing.
     - INL is taken by code density everywhere. On transistors it comes from the
       transition levels of a zero-interval run, which equals code density for a
       uniform sweep.
     - ``line`` (inl_raw, 8 seeds): 0.76 to 1.63 LSB on the extracted stage, met (CI
       run of commit 2156c77). The model's known staircase with a missing code
       (``tests/test_model_inl.py``). The ``model`` bench reports 6.7 and 7.3 missing
       codes a die after trim at tt (same runs as R1).
   * - R3
     - major
     - The engine was left out of the power budget, and d_cosim draws no current.
     - ``kurri_vernier`` gives the macro its own supply (``vdda``), and the power row
       reads that supply alone. The engine's accumulators and table sit behind
       ``sg13g2_lgcp_1`` clock gates.
     - ``staircase`` (power): 1.28 mW at tt on the extracted stage, open. ``flow``:
       the engine's run-mode power from the routed netlist is 5.51 mW against its
       budget of 0.25 mW, open, with both clock gates idle
       (``doc/failures/engine-input-timing.md``). Both from the CI run of commit
       2156c77.
   * - R4
     - major
     - 10 uA charging 15 to 20 pF of starving gates settles in 1.1 to 1.5 us.
     - Output branches of ``tdc_bias`` run at 4 x iref.
     - ``startup`` at every corner: 584 to 700 ns, met.
   * - R5
     - minor
     - ``hit`` from the stage-31 tap leads its arbiter, so a late Stop reads 30.
     - ``hit`` is the ``done`` of the stage-31 arbiter.
     - ``convert``, case stop_3ns_late.
   * - R6
     - major
     - A level-set conditioner fires under a Stop still high when the window opens.
     - The conditioner flip-flop is clocked by the input with D tied to ``arm``.
     - ``convert``, case stop_high_at_opening.
   * - R7
     - major
     - A reset clears the volatile table or leaves unknown bits on ``code``.
     - A 96-bit shift port reads the table out and loads it. ``rst_n`` clears only
       table-valid, and ``tbl_dout`` is forced low while the table is neither valid
       nor shifting, so it is known after reset.
     - ``convert`` (a trimmed entry applied, and read out on ``tbl_dout``); engine
       testbench (96-bit load, recirculating readback, reset keeps the table). The
       Icarus reset test of the ``engine`` bench asserts ``rst_n`` in every phase of
       trim, table write and shift: 0 unknown output bits (row engine_reset).
   * - R8
     - minor
     - A Stop that has not reached stage 31 looks like a missing Stop.
     - The Stop conditioner's ``seen`` is sampled. Seen without ``hit`` reads 31 with
       valid high.
     - ``convert``, case stop_3ns_late.
   * - R9
     - minor
     - With a fixed starving current, ff_hot rather than ss_cold could be the slowest
       corner for the lines.
     - The ``line`` testbench prints tau_f and the window sum at every corner. On the
       first-cut cells ss_cold is the slowest corner, and the window sum exceeds
       5 ns at tt and ss_cold.
     - ``line`` at every corner: window sum 5.27 ns at tt, 8.96 ns at ss_cold and
       3.72 ns at ff_hot; open, see the delay-cell failure note.
   * - R10
     - minor
     - The whole-circuit runs exceed the CI time budget.
     - Conversions are timed per bench and the times are given in the README. The
       simulator runs KLU, and the XSPICE trtol reduction is undone.
     - CI run time: 50.6 min on 8 cores, with 44 min for the convert run at tt;
       open against the 30 min aim, see R19.
   * - S1
     - major
     - ``seen`` drops 0.1 to 0.2 ns after ``clk`` falls, so an engine with a clock
       tree could sample 0 for a good conversion.
     - ``tdc_cond`` holds ``seen`` in a latch that is transparent while ``arm`` is
       high and closes before the delayed clear reaches the flip-flop. The input
       delay constraints belong to the engine flow.
     - ``convert`` (every case reads ``seen`` late). ``flow`` budgets every engine
       input 2.0 ns late and 0.1 ns early against the clock (``flow/tdc_engine.sdc``),
       not from the macro's own arrival times.
   * - S2
     - major
     - ``cycle_ns`` passes although a full-scale conversion does not fit the half
       cycle when Start comes 1.0 ns after ``clk``.
     - ``cycle_ns`` is now twice the larger of the window half (1.0 ns, the
       full-scale conversion and 0.1 ns of engine setup) and the reset.
     - ``cycle``: 10.5 ns at tt and 17.9 ns at ss_cold, open. ``convert`` presents
       Start 0.5 ns after ``clk``, and 0.3 ns in case start_0p3ns. ``staircase``
       presents it 0.3 ns after ``clk``.
   * - S3
     - major
     - Reading the table with ``tbl_din`` held low erases it while table-valid stays
       set.
     - A readback must return ``tbl_dout`` to ``tbl_din`` for exactly 96 clocks,
       which leaves the table intact. The README states the rule.
     - Engine testbench (recirculating readback followed by a corrected
       conversion). ``convert`` shifts out only the three bits of entry 31. The
       96-bit load and the recirculating readback are not repeated on transistors,
       to hold CPU time.
   * - R13
     - major
     - The ``convert`` trim triple gives main, A and B the same interval, so the
       trimmed table is all zeros, and its readout passes with ``tbl_dout`` stuck
       low.
     - The triple converts a Stop 3 ns late on main (code 31), and 150 ps and 90 ps
       on A and B, so the expected entry for code 31 is -4. A main interval inside
       the range gave a code one below that of the same interval after trim, so the
       entry was not applied. The 96-bit load and the recirculating readback move to
       the engine's Icarus testbench.
     - ``convert``: after_trim (31 corrected to 27), readback_1 to readback_3 (entry
       31 shifted out as 1, 0, 0) and dout_while_writing. The judge's tests fail a
       table stuck at zero and ``tbl_dout`` stuck low or high.
   * - R19
     - major
     - CI took 50.6 min. ``convert`` took 38 to 44 min a corner, mostly 96 idle
       shift clocks, and ``staircase`` about 30 min for 17 conversions.
     - ``convert`` converts its run-mode cases while the engine writes the table and
       leaves the 96-bit load to the engine's testbench, so it runs 43 windows
       instead of 152. Both testbenches integrate with trapezoidal steps at trtol
       20, which takes less than half the time points of Gear at trtol 7 and keeps
       every transition level within 6 ps of a run at trtol 2. ``staircase`` ends
       each run at its last sample.
     - CPU time at tt (``signoff sim``): ``convert`` 823 s (3082 s before),
       ``staircase`` 841 s (2090 s before), on the stage schematic. With the
       extracted stage, the model, the engine testbenches and the flow, the
       clean-clone CI run of commit 2156c77 took 67 min, ``convert`` and
       ``staircase`` 19 to 20 min a corner, so the 30 min aim is open
       (``signoff/pending``).
   * - R11
     - critical
     - The first-cut delay is set by thresholds, not by the starving current: the LSB
       moved by -0.35 per unit of relative iref and spread from 6.6 to 29.9 ps over
       the corners.
     - New cell: one starved stage whose ramp node is discharged at the mirrored
       current through a short starving device, into a strong restoring inverter.
       The switch sits between the ramp node and the starving device, because a
       switch at the rail made the starving device kick vbn and the ramp node with
       its channel charge (see the delay-cell note). The fast cell has four units
       against the slow cell's two, so its ramp lasts one LSB. Its starving device
       is not saturated at the end of the ramp at any corner.
     - ``cell`` (tau, LSB, iref sensitivity, saturation margin, stage sigma from 30
       draws with ``--samples``): iref sensitivity -1.16, -0.96 and -1.09 at tt,
       ss_cold and ff_hot; ``line``: LSB 15.4, 15.9 and 14.9 ps (``signoff sim``
       runs on commit 8ed5db2).
   * - R12
     - critical
     - ``tdc_cond`` arms late, so a Start 0.3 ns after ``clk`` at ss_cold is lost
       while ``valid`` is 1.
     - The clear is released by ``arm`` directly and D is tied high. ``seen_start``
       leaves the macro and ``valid`` needs both ``seen``.
     - ``cond`` at every corner: at 0.2 ns and later ``seen`` is set and the extra
       delay is under 0.3 ps; engine testbench (Start not seen gives ``valid`` 0).
   * - R14
     - major
     - The first window after ``rst_n`` release reports 31 with ``valid`` 1 from no
       enabled line.
     - ``line_en`` resets to the main line, so the first window converts on main.
     - Engine testbench (first window, and no ``valid`` without a line in any
       window); the ``engine`` bench's Icarus reset test (no ``valid`` with no line
       enabled after a reset in any phase); ``convert`` case first_window.
   * - R15
     - major
     - ``inl_raw`` leaves out the arbiter's aperture mismatch, which trim cannot
       remove.
     - The figure is taken at the arbiter inputs and says so in the README. The
       arbiter's aperture sigma is measured by its own testbench for the model.
     - ``arb`` with ``--samples 2``: aperture sigma 0.93 to 1.19 ps at tt. The
       ``model`` bench bisects 21 arbiters at each corner and sample and adds their
       offsets, common to the three lines, to every die. ``make inl-at-q`` stopped
       before every level at ``q`` was found (``doc/inl-at-q.md``).
   * - R16
     - minor
     - ``done`` trips while both StrongARM outputs sag together near the aperture,
       so ``hit`` leads the last decision.
     - Each output drives a low-threshold detector, and ``done`` is a NOR of the
       detectors. ``cycle`` is timed to the stage-31 ``q``.
     - ``arb``: ``done`` 8 ps after ``q`` 2 ps from the aperture at tt;
       ``cycle``.
   * - R17
     - major
     - Mismatch seed 6 of ``line`` finds no operating point.
     - The arbiter's set-reset latch is removed and its internal nodes precharge
       while ``ck`` is low. Every run shunts each node with 1 GOhm (``rshunt``).
       On the extracted stage the stepping failed for most seeds, so ``line`` and
       ``cycle`` find their operating point by a 1 us pseudo-transient in 1 ns
       steps (see the operating-point note).
     - ``line`` with 8 seeds at tt on the extracted stage (CI run of commit
       2156c77): every seed converges, raw INL 0.76 to 1.63 LSB.
   * - R18
     - minor
     - A failed tap ``meas`` in the ``line`` loop repeats the previous value.
     - Each measure is preset to -1, and the post script refuses an arrival that is
       not positive or does not rise with the stage.
     - ``tests/test_line_metrics.py`` (a failed measure and a repeated arrival fail).
   * - R20
     - minor
     - The circuit fault must fail ``lsb``, which already failed at ff_hot without
       it.
     - The fault builds and draws the fast cell with the slow cell's two units, and
       ``lsb`` is met at every corner without it.
     - The faults stage of the CI run of commit 2156c77, on the extracted stage.
   * - R21
     - critical
     - ``tdc_arb`` holds nothing once its clock falls, and the engine samples on the
       same falling edge of ``clk`` that starts the reset, so the capture is a race.
     - The arbiter is a sense-amplifier flip-flop: a NOR latch fed from the
       StrongARM's output detectors holds ``q``, a second latch holds ``done``, and
       both are cleared by ``clr`` after the next rising edge of ``clk``. The engine
       registers the macro's outputs on ``close``, and its SDC launches them from
       ``close``.
     - ``cycle`` prints ``held`` (``q`` and ``hit`` of stage 31 held from the
       decision until the next ``clr``): 1 at tt, ss_cold and ff_hot (``signoff sim`` on commit 6b4aa9d). ``arb`` on the schematic prints the
       hold and the hysteresis (``doc/failures/tdc_arb-hysteresis-ss-cold.md``);
       ``convert`` at every corner: 0 failures at tt, ss_cold and ff_hot (``signoff sim`` on commit
       9453bd6, after Start was delayed to cancel the selects' and StrongARMs' offset,
       ``doc/failures/tdc_macro-start-offset.md``).
   * - R22
     - critical
     - The window is half a clock, so ``cycle`` is 11.54 ns at ss_cold while the
       reset uses only 2.82 ns of its half.
     - ``close`` rises D after the falling edge of ``clk`` from a chain of 26
       inverters, the lines reset from ``close``, and ``cycle_ns`` is
       max(2 (window need - D), 2 (reset need + D)).
     - ``cycle`` (``cycle_ns`` 5.94, 7.59 and 4.98 ns at tt, ss_cold and ff_hot, D 0.71 to 1.67 ns, window and reset margins at least 1.21 and 1.69 ns at 100 MHz, CI run of commit 6bfe6d5).
   * - R23
     - major
     - The select's tap buffers hang on the line through 8.8 to 11.5 fF risers, so
       wiring becomes a gain error between lines and the largest stage mismatch.
     - Each tap gate (a NAND2 of tap and enable, 2/0.26 um pull-downs) sits beside
       its delay cell in the same place on every row, and a NAND3 beside the
       arbiter joins the three lines.
     - ``doc/tdc_stage-tap-loads.md``: every tap 2.38 to 2.40 fF, pairs and lines
       within 0.01 fF. The model's chain of extracted stages (commit 31ed530): LSB of
       main, A and B 12.40, 12.30 and 12.34 ps at tt, select sigma 2.11 and 1.64 ps
       at tt (limit 2.0) and 3.09 and 2.56 ps at ss_cold; listed as
       ``stage_tap_wires``.
   * - R24
     - major
     - Macro power 1.28 mW at tt against 1 mW.
     - Open. The redrawn selects cut the switched select wiring from 46 to 21 fF a
       stage, but the held arbiter adds about 30 fF, the gated rails still fall in
       every reset and the bias keeps 4 x iref after start-up.
     - ``staircase`` power at tt: 1.51 mW (CI run of commit 6bfe6d5); listed as ``power``,
       ``power_breakdown`` and ``bias_startup_current``.
   * - R25
     - major
     - The engine misses setup by 4.75 ns at its slow corner and burns 5.51 mW.
     - The macro outputs are registered on ``close`` and decoded on the next
       falling edge of ``clk``. The adder tree, the idle trim datapath and the
       clock tree are not done yet.
     - ``flow``: setup slack 0.171 ns, hold slack 0.108 ns, no route violation (CI run of commit 99eeed3); the run-mode power estimate is 8.76 mW with
       4,452 cells (``doc/failures/engine-power-propagated-activity.md``).
   * - R26
     - critical
     - ``inl_raw`` ran its seeds at tt only, and reached 3.47 LSB at ss_cold.
     - The lock runs 8 seeds at every corner, and the redrawn selects bring the
       select offset down.
     - ``line`` with 8 seeds at every corner: 0.26 to 0.68, 0.34 to 0.72 and 0.23 to 0.60 LSB at tt, ss_cold and ff_hot, every seed converged (CI run of commit 6bfe6d5).
   * - R27
     - minor
     - Without mismatch the extracted line has 0.65 LSB of INL in its first stages.
     - Not fixed. The cause is the arbiter's input load once Stop has fired it,
       which slows the Start select in the stages where Stop arrives first in a
       zero-interval run (``doc/failures/line-head-select-interaction.md``).
     - ``line`` without mismatch: 0.53 LSB at tt and 0.88 at ss_cold (``signoff sim`` on commit da31dde), and 0.21, 0.27 and 0.10 LSB at tt, ss_cold and ff_hot once Start waits two inverters ahead of its conditioner (``signoff sim`` on commit 9453bd6); listed as ``line_head_inl``.
   * - R28
     - minor
     - In trim mode the next line fires before ``close`` and ``therm`` changes 0.218 ns
       after it, but the SDC held it until ``clr``.
     - The SDC holds it 0.2 ns.
     - ``convert`` (``signoff sim``, commit fa23087); ``flow`` hold slack 0.102 ns
       (commit d3270cc).
