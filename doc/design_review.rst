.. ==============================================================================
.. design_review.rst : review findings of the JINSA plan and their tests
.. ==============================================================================

JINSA design review
===================

1 Findings
----------

The plan, JINSA architecture, was read by reviewers who had only the
specification and the plan, and who worked concrete cases through it. Each
finding below is a fault they could show. The plan was fixed before the
circuits were drawn, and each fix is covered by the test or run named in the
last column. A second reading of the fixed plan added the cases S1 and S2,
a reading of the first cut with its measured figures added D1 to D6, the
redrawing of the slice added L1, and a third reading on the margin of row 4
over mismatch and on the runs of CI added E1 to E5 and E7 to E9. Measuring
the spread for E2 added T1, the time of CI added T2, measuring every
read of bench read_energy added D7, and the offset over 200 samples added
T3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - A read of 0 after a read of 1 at ss_cold or sf_cold. The series NMOS
       gated by a bitline had to pass a high level and left the gate node
       near 0.4 V, so the amplifier never decided.
     - serious
     - Outputs and gate nodes are held at VDD while SE is low, regeneration
       pulls down through an NMOS input pair, the series NMOS only pass
       falling levels, and a PMOS across each completes the latch about
       300 ps after SE at tt.
     - Bench sa_decision at all five corners, row sa_full_levels.
   * - R2
     - Any die at tt. The trim added parallel starving devices, so code 7
       was the fastest and the guard moved into failing codes.
     - serious
     - Code 0 is fastest, TRIM switches binary-weighted load capacitors, the
       guard is two codes slower, and both polarities are read at all eight
       codes with three reject outcomes.
     - tests/test_trim.py, bench delay_codes (row delay_step_spread), bench
       trimmed at every corner.
   * - R3
     - Any read at tt. SE dropped WLEN and WLEN came back once SE fell, so a
       read made about ten wordline pulses.
     - serious
     - DLY sets an SE latch in jinsa_ctrl that holds SE until CLK falls, and
       the latched SE gates WLEN.
     - Figure pulse_faults of cos4_window and trimmed (rows cos4_pulses and
       trimmed_pulses), bench ctrl_sequence.
   * - R4
     - One whole sign-off run on 8 cores came to 45 to 70 minutes.
     - serious
     - One bench, trimmed, carries both trimmed rows and steps TRIM between
       reads. The worst-column reads start from initial states instead of
       writes.
     - CPU seconds of every bench from one sign-off run, in the design note
       on simulation cost.
   * - R5
     - ss_cold, worst column. The amplifier's inputs were left out of the
       bitline capacitance, so the trim step and the guarded differential
       were too small.
     - serious
     - The budget counts 35 fF, and the wordline falls within 0.3 ns of SE.
       The read mux first opened at SE, and now stays joined through the
       decision to save its select toggles (design note 27), so the trimmed
       differential is measured with the kickback of the amplifier on the
       bitlines.
     - Bench trimmed prints the lowest bitline voltage of each read and the
       delay from SE to the wordline's fall.
   * - R6
     - A read at tt with address and data changing. Twelve flops and the
       clock lines cost more than the first budget.
     - moderate
     - The clock and flop line is budgeted at 0.90 pJ of 1.51 pJ.
     - Bench read_energy prints each block's current beside the total.
   * - R7
     - ff_hot with CLK stopped. 256 cells at 2 nA already exceed 0.5 uA.
     - moderate
     - 410 nA for the cells and 90 nA for the periphery, with CLK low and EN
       low.
     - Bench standby prints each block's current beside the total, each
       from its own supply source in one run. The blocks were not run
       alone.
   * - R8
     - ss at 125 C, inputs switched just after the edge. The clock buffer
       delays the flops' clock, so the pins need a hold time.
     - moderate
     - See S1, which replaces this fix.
     - Bench hold.
   * - R9
     - Any bench that writes fewer than 64 words. An unwritten cell settles
       at its trip point and draws about 10 uA.
     - moderate
     - Every deck sets every cell with .ic from its stimulus and prints the
       number of cells within 0.3 V of their trip point at the first edge.
     - Figure near_trip_cells of every whole-macro bench, and bench
       read_energy_free, which leaves the .ic out and finds all 256 cells
       near their trip point and 5 bit errors.
   * - S1
     - A counter on the same clock at the fast process and 1.32 V changes
       ADDR about 0.15 ns after the edge, inside the 0.3 ns hold, and every
       bench changed its inputs 0.5 ns after the edge, so none showed it.
     - serious
     - The input flops take CLK straight from the pin, so the pins need no
       hold beyond the kit flop's own.
     - Bench hold, with inputs launched by kit flops on the same CLK, at
       every corner.
   * - S2
     - The checkerboard of the plan can reduce to constant data on the
       sixteen words read, so a read that never fires still scores zero
       errors.
     - serious
     - The words hold 0101 in even rows and 1010 in odd rows, then the
       inverse read from the top row down, so every output moves on every
       read.
     - tests/test_stimulus.py, bench trimmed.
   * - D1
     - The trim search at 27 C and 1.2 V on all five processes. Code 0
       already gave about 300 mV at SE, every code passed, and the trim set
       the same code on every die, because the whole SE path came after the
       replica wordline.
     - serious
     - The delay line is launched from the clock path one predecode
       allowance ahead of WLEN, through a NAND3 like the WLEN gate, so code
       0 gives at most 15 mV. One starved stage carries the trim loads.
     - Bench trimmed prints the differential at SE of every code of its
       trim search at every corner's process, and row sense_code0 holds the
       code-0 figure to 0 to 15 mV.
   * - D2
     - A read at tt took 2.04 pJ against 2 pJ. The 480 ps wordline pulse
       discharged the twelve half-selected columns, and 0.72 pJ of the
       control block was not explained by its flops.
     - serious
     - The short wordline pulse of D1. The kit flops gave way to flops on
       shared clock phases, the column selects moved into the control
       block, the row closes from DLY, and the SE driver was sized for the
       redrawn slice (design notes 27 to 31). The slice's rows were then
       faced and joined to shorten its wiring, with the amplifier's outputs
       kept balanced (design notes 33 and 34). The control block's
       switched nets explain its measured energy to within a few percent,
       so no crowbar path was found there. Finding D7 gives the read
       energy now.
     - Row read_energy, with each block's current printed beside the total,
       and the net-by-net account of ``make account`` in the datasheet.
   * - D3
     - sa_offset at tt on 40 seeds. The same amplifier with its series
       devices' gates at VDD gave the same sigma, so the latch resistance
       had no measured effect.
     - serious
     - The comparison is a row. One form that holds the gate nodes a
       threshold below VDD was tried and not kept, because it was not 20%
       better (design note 11).
     - Row sa_offset_reference_sigma beside sa_offset_sigma, on the same
       seeds.
   * - D4
     - The nominal die at ss_cold with code 0 near 0 mV. A step is worth
       less at ss_cold than at tt, so a guard of two codes left about
       61 mV.
     - serious
     - The guard is three codes, and a die is rejected when c + 3 exceeds
       7 (tests/test_trim.py).
     - Bench trimmed at every corner, which also prints the corner's own
       step from reads at codes 0 and 7.
   * - D5
     - The drawn slice in the command benches. They included the slice's
       schematic after the netlist of the sign-off run, so only the
       simulator's first-definition rule chose the extracted slice.
     - moderate
     - Command benches take every leaf block from the sign-off run's
       netlist alone, and the decks include the leaves through
       bench/blocks.sp.
     - Rows access_time, bitline_differential and sa_offset_sigma on the
       extracted slice, and the same benches on the schematic, in the
       datasheet.
   * - D6
     - ff_hot with CLK stopped. The first cut drew 4.98 uA, most of it in
       the cells and the control block, against the budget's split.
     - moderate
     - The measured split is given in the datasheet, and the stretch row
       stays unmet.
     - Bench standby, which prints each block's current.
   * - D7
     - Address 63 after address 0 took 2.22 pJ at tt, a read the bench
       did not measure.
     - serious
     - Lighter completion delay, control block, delay line, DOUT driver
       and row decoder (design note 47). Worst read 1.99 pJ.
     - Row read_energy_worst_read.
   * - L1
     - Bench sa_offset on the slice with faced and joined rows. Its 40
       samples lay between -59 mV and -33 mV, and every process failed
       code 0 in the trim search, because OUT carried about 2.4 fF more
       wiring than OUTB.
     - serious
     - A net and its mirror image share a lane, no riser runs beside the
       outputs' risers, and the facings were chosen again for balance
       (design note 34).
     - Row sa_offset_mean beside sa_offset_sigma. Bench trimmed prints
       each code's passes at every corner, which showed the failure, but
       no row gates a failed code 0 of a die without mismatch.
   * - E1
     - Both mismatch dice of bench trimmed_dice passed code 0 with 0.1 to
       2.0 mV at SE, while the drawing with about 45 mV of systematic
       offset failed code 0 on every process. The selected column stays
       joined through the decision and adds to the differential, so a
       model that decides at SE would set most dice one code slower than
       the transistors.
     - serious
     - The model decides on its bitline a decision window after SE, and
       that window, the offset and every other parameter come from block
       runs (design note 43). With a fixed window the model still decides
       4 of 32 planted reads otherwise than the transistors (design note
       45).
     - Bench model_decision at tt, which plants eight offsets in copies of
       the extracted slice, and its row model_decision_disagreements,
       pending with 4 reads.
   * - E2
     - Row 4 over mismatch. The nominal die read 82.7 mV at ss_cold, and the
       two mismatch dice lost about 20 mV at tt on their worst reads while
       both passed code 0, so the trim cannot move a die whose cell is
       weak or whose delay line is fast, and a typical die would fall near
       67 mV at ss_cold.
     - serious
     - The spread of the read path is measured on the extracted slice and
       split into a term common to a die and a term that differs read by
       read, and the nominal differential that a die's worst read needs is
       derived from it at each corner. Recorded attempts at better
       tracking of the cell by the delay line (design notes 39 to 41).
     - Bench spread and its row spread_required_differential, the rows
       die_margin_tt to die_margin_fs_hot on the nominal die's trimmed
       reads, bench trimmed_dice at ss_cold, and the shares of the
       model's 200 dice under 80 mV and over 250 mV at every corner in
       bench model.
   * - E3
     - A line through codes 0 and 7 of the whole macro gave 43 mV and
       135 mV at codes 1 and 3 at tt against 21.5 mV and 118.0 mV, because
       the wordline still rises at code 0, and the cell current over the
       bitline capacitance of a current step gave a slope 36% above the
       macro's.
     - serious
     - The model's cell current rises with the wordline over its measured
       rise and falls with the differential, its capacitance comes from a
       read of the array through the extracted slice, and each code's SE
       time takes in the SE driver's delay (design notes 43 and 44).
     - Bench model at every corner and the row model_differential on codes
       1 and 3 and the trimmed code, pending after three recorded attempts
       that brought the error at tt from 41.0 mV to 20.6 mV.
   * - E4
     - A wafer-test controller on the same clock drives TRIM to k+1 at the
       edge that launches the read of code k. TRIM is not registered and
       switches the trim loads while the starved node runs, so the read
       labelled k runs at k+1, and a model that reads TRIM at the edge
       agrees with the faulty controller.
     - serious
     - TRIM may change only at a rising edge that finds EN low, and the
       real-number model drives DOUT unknown when TRIM moves during an
       access.
     - tests/test_model.py, which runs the model in Icarus and finds DOUT
       unknown after TRIM moves 1 ns into a read or at the edge that starts
       it, and known after a move at an edge that finds EN low. The logic
       bench around the model is not built yet.
   * - E5
     - Bench model repeats the spreads of the block benches, because
       benches share no results, and would cost 10 to 13 minutes of CPU a
       corner with its planted fault rerunning it.
     - moderate
     - Each spread comes from one transient of twenty repeated instances
       with the kit's mismatch, the amplifier's offset from a coarse and a
       fine staircase, the whole macro from thirteen cycles with both
       polarities in one read, four decks at a time. The decision-rule
       bench runs at tt alone, and the model's fault aims at a row that
       runs at ss_cold alone.
     - The CPU seconds of bench model and bench model_decision in the
       datasheet's table of simulation cost (section 11).
   * - E7
     - A die whose boundary lies at code 3 or 4 was trimmed to code 6 or 7,
       which read about 260 mV and 300 mV at tt, over the 250 mV ceiling.
       No row saw such a die.
     - moderate
     - The trim sets no code above 5 and rejects such a die as
       guard_exceeds_5 (design note 36).
     - tests/test_trim.py with boundaries of 2 and 3, and the row
       top_code_differential on the reads at code 5 at every corner.
   * - E8
     - jinsa/ngspice.py stopped each run after 1800 s of wall time, and a
       clean-clone CI run beside five other simulations failed when four
       proofs of bench trimmed were stopped, with no fault in the design.
     - serious
     - No project code limits a simulation's wall time. Decks are bounded
       by their stop time and ngspice's step limits, benches by the
       sign-off run's own time-out (design note 37).
     - The clean-clone CI run of commit 9b74b6a, whose proof and spread
       decks ran under the sign-off run's time-out alone.
   * - E9
     - The same run. ``make signoff`` stopped at the failing
       signoff/jinsa.toml, so signoff/slice.toml printed no verdict.
     - moderate
     - The target runs every configuration and fails after the last one
       if any failed (design note 38).
     - The CI log of the same run, which holds a verdict for every
       configuration.
   * - T1
     - The trim search at tt read 98.8 mV at code 3 and the proof 107 mV on
       the same column. ngspice's steps of up to 0.1 ns put up to 12 ps of
       error into the wordline-to-SE delay, and the proof's first read
       found the delay line's nodes at their DC levels, which fires SE
       about 5 ps late.
     - serious
     - Bench trimmed holds the steps to 10 ps through each measured read's
       timing, and every measured read follows a read (design note 35).
       Bench spread takes the same grid and order.
     - tests/test_trimmed.py and tests/test_stimulus.py, the rows of bench
       trimmed at every corner, and bench spread.
   * - T2
     - The clean-clone CI run of commit 9b74b6a took 117 min 31 s on
       8 cores, and on a slower machine CI passed its two hours. The step
       grid of T1 put a breakpoint every 10 ps, at each of which ngspice
       cut its step to 1 ps and its order to one.
     - serious
     - The grid is a windowed tone that bounds the step through a
       capacitor's truncation error, and the trim search takes it at codes
       0 and 1 alone. Each cell's Q alone carries its initial state, bench
       spread runs four decks of two dice, bench model reads the top code
       in place of a step sweep, and bench trimmed runs its proof's halves
       at once (design notes 42, 48 and 49).
     - tests/test_trimmed.py, which runs the grid alone in ngspice and
       holds its steps to 10 ps, and the clean-clone CI run of commit
       44da347, which took 2 h 2 min on this machine (datasheet, section
       11).
   * - T3
     - Bench sa_offset at tt read 9.49 mV over 200 samples, and 10.71 mV
       against 10 mV on seeds 41 to 80.
     - serious
     - None kept. The best form, 8.72 mV, cut the model's trim yield
       (design note 50).
     - Row sa_offset_sigma_200 of ``make offset``.
