Design review of the plan
=========================

The design review of the plan raised twelve findings against the specification. The table gives each failing case in short, its severity, what we changed or why nothing was changed, and the test or run that covers it. Many covering tests belong to parts that are not built yet (the tile and its views). Those rows name the part, and the matching rows stay in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Write 1 slows sharply at low temperature and at fs. The plan's starting cell took 9.2 ns at fs and 25 C and stalled at fs and -40 C, so a 3 ns word line lost the 1.
     - serious
     - The sizing study holds both writes at 1.62 V, at -40 and 125 C and at every corner as hard constraints of its search: the time to 90 % of the swing through 1 kOhm within 2 ns by the equations, and the static overdrive of Q past the N2-P2 trip point of 60 mV plus 3.2 sigma of its mismatch. ``doc/sizing.md`` gives the figures beside ngspice.
     - ``tests/test_sizing.py`` (``test_every_write_slack_is_met_at_every_point``, ``test_write_1_at_fs_and_cold_meets_its_bound``), ``tests/test_equations.py`` at fs, 1.62 V and -40 C, ``tests/test_study_equations.py`` (write times against ngspice), and the runs ``runs/sram5t_cell_study_check.md`` and ``runs/sram5t_cell_write_mismatch.md``. The write0 and write1 rows on the extracted slice are met, at most 2.706 and 2.734 ns at fs, 1.62 V, -40 C (``doc/benches.md``), and the fault ``access_half_width`` (N3 at half width) makes write 1 miss.
   * - 2
     - Centring is lost to the tap step and to the supply slope of the window centre, which a fixed ratio ladder can't follow (17 mV at tt, 60 mV at fs before quantisation).
     - serious
     - Tap step of at most 0.5 % of VDD. The VPC source study judges the plan's four sources on the chosen cell as a tester trims each die, and chose one by its worst offset (``doc/sizing.md``, rows 13 to 17 below). The code with the least worst-case offset among those with 100 mV margin comes with the calibration.
     - ``tests/test_vpc.py`` (tap levels against a hand calculation, the code choice in both orders and on a tie, the equation ladders against ngspice), ``tests/test_tracking.py`` (the tester's offset and the option choice) and ``runs/sram5t_vpc_source.md``. The tester's code choice is tested in ``tests/test_trim_rule.py`` (margins just under and over 100 mV, unequal offsets in both orders, a tie, no code in the window). The vpc_centring row runs on the extracted slice at three supplies and two temperatures and is unmet: 25.6 mV at fs, 1.98 V, 125 C, and even the best fixed code per corner leaves 16.0 to 22.3 mV (``doc/calibration.md``, ``runs/sram5t_calibration.md``).
   * - 3
     - The read window had no allowance for mismatch, so a schematic margin 14 mV over the limit can't survive 640 cells of mismatch samples.
     - serious
     - The sizing search holds at every point 100 mV plus quantisation, tracking, extraction and 3.2 sigma of the worse window edge on each side. The sigmas come from the kit's matching constants and the device areas through the equations' sensitivities, and 40 fixed-seed ngspice samples at tt check them.
     - ``tests/test_sizing.py`` (``test_window_budget_holds_every_term`` and the slack tests either side of the budget), ``tests/test_study_equations.py`` (sigmas against a hand calculation and against ngspice), and ``runs/sram5t_cell_mismatch.md``. The read_margin_mismatch row on the extracted slice, each of 40 samples trimmed by the production procedure, is met: at least 120.8 mV at tt, 1.62 V, 25 C.
   * - 4
     - Disturb runs on the whole tile cost about 100 CPU minutes, outside the CI budget.
     - serious
     - The binding rows run on the one-column slice, and the bench budget is written from measured run times.
     - The disturb bench runs on the extracted slice and prints its CPU time per run (``cpu_s``); ``doc/calibration.md`` gives the budget from the CI run. Each issue's closing note gives the CI wall time.
   * - 5
     - The ladder at 50 uA settles 16 bitlines too slowly (about 55 ns to 5 mV).
     - serious
     - Ladder and transmission gates sized for 2 mV in 40 ns at ss and 1.62 V with the least static current, stated in the datasheet.
     - Sized and drawn: two strings of 200 res_high_po units, 13.4 kOhm at 25 C. On the extracted slice with 15 more columns, every bitline settles within 2 mV in 38.8 ns at ss, 1.62 V, 125 C (36.2 ns at -40 C) with 103 to 108 uA of ladder current, and 173 uA at ff, 1.98 V, -40 C (``doc/trim.md``, ``runs/sram5t_precharge_extracted.md``). Later: a settling figure in the read bench.
   * - 6
     - With PRE and the word line overlapping, the other columns pull the shared VPC net and a stored 1 flips after 1.5 ns.
     - serious
     - The read protocol forbids overlap with a stated non-overlap time, checked in Liberty and turned into X by the Verilog model.
     - Later: the Verilog model test of an overlap and the datasheet timing table.
   * - 7
     - A trim code chosen at one temperature loses margin at the other extreme (73 to 88 mV left).
     - serious
     - The sizing study evaluates every figure at -40 and 125 C. A die can't know its corner, so the code is chosen by a production procedure at 1.80 V and 25 C (second review, case 5), and the rows judge that code at both temperature extremes and three supplies.
     - ``tests/test_sizing.py`` (``test_study_points_cover_every_corner_supply_and_temperature_extreme``), ``tests/test_vpc.py`` (``test_study_holds_every_option_and_corner``), ``runs/sram5t_cell_study.md`` and ``runs/sram5t_vpc_source.md``. The read_margin and vpc_centring rows at -40 and 125 C on the extracted slice, ``runs/sram5t_calibration.md`` (the tester's code against the best fixed code at every point) and ``tests/test_disturb.py`` (the calibration view and its check).
   * - 8
     - The ladder-open fault could not turn a passing row into a failing one, and a generator that re-chains the ladder hides the open.
     - serious
     - The fault fails spec:read_margin, and its patch leaves both ladder nodes unconnected.
     - The fault entries ``ladder_segment_open`` and ``ladder_segment_open_trim_test`` in ``signoff/sram5t_tile.toml``, with the patch ``tests/faults/ladder_segment_open.patch``. With the fault, read_margin falls to -109.5 mV at sf, 1.62 V, -40 C and misses at all 30 points. Since read_margin also misses at sf and -40 C without the fault, signoff can't count that catch, and the first entry stays in ``signoff/pending``. The second entry is caught: every corner's trim test fails (``jambit.benches.calibration --check``).
   * - 9
     - A ramped clamp lags the DC fold (743 mV against 727 mV at tt).
     - minor
     - The thresholds are DC quantities. The first-cut equations solve the DC fold of the whole cell, and their ngspice cross-check sweeps the clamp as a DC analysis.
     - The V_lo and V_hi test in ``tests/test_equations.py``, and ``tests/test_disturb_simulation.py`` (``test_thresholds_agree_with_dc_continuation``), where the disturb bench's bracketed search agrees with a DC continuation in 0.5 mV steps within 0.25 mV at tt, 1.80 V, 25 C on the extracted slice.
   * - 10
     - The datasheet rebuilt check compared a file with itself.
     - minor
     - Every view is written under build/ and compared with its committed copy.
     - Now: the ``[[rebuilt]]`` entries for the bit cell's LEF and the calibration view. Later: the Verilog, Liberty and datasheet entries.
   * - 11
     - TRIM holding X or Z read as a valid code.
     - minor
     - X or Z on TRIM counts as outside the window.
     - Later: the Verilog model test.
   * - 12
     - The 5T area row is likely out of reach with long devices.
     - minor
     - None. It is a stretch row and is printed as measured.
     - Now: the bit cell's drawn area from signoff's lvs figure. Later: the area bench against the 6T cell.

Second review of the plan
-------------------------

A second reading of the plan raised five cases. Each was checked with the shortest simulation that the built parts allow, recorded in ``runs/second_review.md`` (written by ``runs/second_review.py``). Where the part is not built yet, the rule that it must follow stands in the reason of its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 22 22 22

   * - #
     - Case
     - What the simulation showed
     - Fix or rule
     - Status
   * - 1
     - The write figure stops at Q past 90 %, before the cell has latched, so a write that is lost when the word line falls can still pass.
     - Held for a cell sized on static write levels alone: at 125 C its write 0 put Q past 90 % between 2.73 and 3.00 ns of a 3 ns word line, and at every corner the cell then returned to 1. The plan's starting cell kept its 0 at ss, 1.62 V and -40 C (QB at 1.18 V when the word line fell).
     - The sizing now bounds the time until QB crosses the N1-P1 trip point, after which the new value holds, and checks it against an ngspice transient. The write bench must end the word line at 3 ns and require both nodes to hold.
     - Built. The write bench ends each word line 3 ns after its 50 % point and requires Q and QB to hold the new value 2 ns after the last word line falls (``doc/benches.md``).
   * - 2
     - The slice carries one column of bitline leakage where the tile carries sixteen, so a data-dependent drop of VPC is hidden.
     - Each cell storing 0 draws 0.2 nA from BL at 0.62 V at ff, 125 C and 1.98 V, not 10 nA. A tile of zeros draws about 52 nA and drops VPC by 0.7 mV through 13 kOhm.
     - The disturb bench loads VPC with the leakage of 16 columns for all zeros and all ones and keeps the worse. The drop grows with the ladder's source resistance, which the trim neighbour now sets at 2.3 to 3.3 kOhm at the taps.
     - Built. On the extracted slice at ff, 1.98 V, 125 C a column of zeros draws 3.34 nA, and VPC under 16 columns of zeros lies 0.15 mV below VPC under ones (sign-off run of the disturb bench). ``tests/test_disturb_simulation.py`` (``test_column_load_against_sixteen_schematic_columns``) compares the load model with 16 schematic columns.
   * - 3
     - Write 1 has no mismatch budget and no mismatch run.
     - 40 fixed-seed samples of both writes at ss and fs, 1.62 V, -40 C on the studied cell: every write completed within the 3 ns word line and held, the slowest (write 1 at fs) in 2.30 ns (``runs/sram5t_cell_write_mismatch.md``).
     - The sizing study holds the write-1 overdrive at 60 mV plus 3.2 sigma of its mismatch at every corner and both temperatures, and the write-0 margin likewise.
     - Done at schematic level. ``tests/test_sizing.py`` (``test_write_overdrive_covers_its_mismatch_term``), ``tests/test_study_equations.py`` (write-level sigmas against ngspice). The write0 and write1 rows on the slice remain.
   * - 4
     - No view bounds the precharge time or the time that a bitline floats before the word line rises.
     - Held: 15 cells storing 0 move a floating 30 fF bitline by about 100 mV in 1 us at ff, 125 C and 1.98 V.
     - State a minimum PRE high time and a maximum float time from the worst leakage, checked by Liberty and by the Verilog model.
     - Not built yet, rule on the Verilog and Liberty rows.
   * - 5
     - The trim code is chosen per corner, but a die can't report its corner.
     - Simulated on the extracted slice at every corner (``calibration/sram5t_tile_trim.toml``). At 1.80 V and 25 C every corner's die is trimmed into the window with at least 113.5 mV to each edge.
     - The sign-off codes come from a production trim procedure that uses the tile's pins only, simulated at every corner.
     - Built: ``jambit.benches.calibration`` and the disturb bench, which trims each die, mismatch samples included, by the same procedure (``doc/calibration.md``).

Tracking VPC source, EN and the package folders
-----------------------------------------------

The second reading of the changed plan (option 4 of the VPC source, the EN input and the package folders) raised findings 13 to 18. The study of the source is schematic level: the cell's window edges are ngspice clamp sweeps, and every source is judged on drawn res_high_po units as the tester trims it (``runs/sram5t_vpc_source.md``, written by ``python -m jambit.study.vpc designs/sram5t.toml``). The chosen source is drawn into the trim neighbour and signed off with it (``doc/trim.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13
     - The probe's residuals leave no room for quantisation: a die midway between taps adds half a step to its tracking residual.
     - serious
     - Every option is judged by its worst quantised offset, each die trimmed at 1.80 V and 25 C by the production rule on the drawn taps, and by the bound that half the die's largest step adds to its unquantised offset. Over all 15 dies the section leaves 18.1 mV on its taps and at most 21.3 mV on any placement of them, against 25.6 mV for the ratio ladder. Drawn and extracted, it meets vpc_centring at the specification's corners with 12.3 mV at fs, 1.98 V, 125 C. The dies that pair a device corner with another resistor corner than the specification's are not signed off.
     - ``runs/sram5t_vpc_source.md`` (options side by side, every die); ``tests/test_tracking.py`` (the tester's code and offset against a hand calculation, the worst die and the bound in both orders, the option choice in both orders and within 1 mV). Row vpc_centring on the extracted slice with the drawn section (``doc/calibration.md``).
   * - 14
     - The probe's resistor was one long body, not the drawn unit with its heads.
     - serious
     - The ladder is the drawn unit, whose resistance ngspice gives at each resistor corner and temperature, heads included. The study's table solve agrees with the drawn ladder simulated unit by unit within 0.25 mV at every die and point.
     - ``tests/test_tracking.py`` (option 4's tap levels against a hand calculation from the simulated current and the unit count within 1 mV, the table solve against the drawn ladder); the drawn-ladder check in ``runs/sram5t_vpc_source.md``. The calibration view and the disturb bench on the extracted trim neighbour with the section (``calibration/sram5t_tile_trim.toml``, ``runs/sram5t_calibration.md``).
   * - 15
     - The resistor corner crosses the device corner, so the section's share of the drop moves with both.
     - serious
     - Each device corner is crossed with typical, high and low resistors, 15 dies in all. With the chosen taps the worst die is ss with low resistors (18.1 mV at 1.62 V, 125 C). fs alone, with its own best section, still leaves 16.2 mV unquantised.
     - The table of every die in ``runs/sram5t_vpc_source.md``.
   * - 16
     - A section scaled to the drawn ladder slowed the precharge past 40 ns at ss and 1.62 V.
     - serious
     - Ladder and section are sized together for 2 mV in 40 ns at ss, 1.62 V, -40 and 125 C with high resistors, unit width included, for the least trim-neighbour area (``doc/trim.md``).
     - ``runs/sram5t_source_precharge.md`` (equations and a wired schematic deck, ladder current, area, standby and wake), ``tests/test_source_trim.py`` (settling with and without the section, the finger count for a share), ``tests/test_section.py`` (the section's fitted resistance against ngspice at -40 and 125 C). The wired deck settles in 37.4 and 40.3 ns. The extracted slice with the drawn section settles in 34.8 and 37.7 ns (``runs/sram5t_precharge_extracted.md``, ``tests/test_trim.py``).
   * - 17
     - The landed taps sit too low for the section.
     - minor
     - The taps move with the section. The taps are centred on the dies' ratios, 0.314 to 0.368 of the ladder, with a spare code at each end: code 0 at unit 55 of 183. The finest step that still holds every die (239 units) was weighed and not taken, because its ladder needs 2.5 times the area to settle.
     - ``tests/test_tracking.py`` (taps of the finest step that hold every die, and the fall-back when the dies spread too far); the taps section of ``runs/sram5t_vpc_source.md``.
   * - 18
     - The folder rule could not be met as written, because the command line and the precharge module reach across layers.
     - minor
     - Layers core, cells, study, benches and views, with the command line above them and the netlist writer in the core.
     - ``tests/test_layers.py``, which walks every import of the package, those inside functions too, and fails on an import of a later layer or on an import cycle. Its checker is held to small packages written by the tests: a later-layer import, two modules that import each other, a later-layer import inside a function and a module that can't be parsed all fail.

Read assist
-----------

The third reading of the plan, on the read assist by word-line underdrive, raised findings 19 to 24. The study that answers them is schematic level: ``python -m jambit.study.assist designs/sram5t.toml`` with its record ``runs/sram5t_read_assist.md``, described in ``doc/assist.md``. The assist is taken, and nothing of it is drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - No bare device gives the read level: an nfet follower from VDD drops 333 to 717 mV, a pfet at half VDD only leakage, and the ladder's top sits 226 to 312 mV low.
     - serious
     - The level generator is a circuit (``jambit.study.level``): a 133-unit res_high_po divider with 16 taps of 0.75 % of VDD, a sinking and sourcing buffer of four slices, and a replica slice held on the tap by a slow amplifier. Codes 0 and 4 to 15 hold dV - k VDD within 4.6 mV over supply and temperature on every die. Codes 1 to 3 stray by up to 21.9 mV and are not used.
     - ``tests/test_level.py`` (``test_read_level_and_code_0_against_hand_calculation``: VWL at code 8 against VDD (1 - 8/133) within 10 mV; ``test_charge_from_the_generator_against_the_row_s_gate_charge``: the charge the generator delivers as a row rises against the row's gate charge by hand within a factor 1.5; ``test_fall_and_current_benches_against_second_runs``), the code table and the droop, fall and current table of ``runs/sram5t_read_assist.md``, and ``tests/test_assist.py`` (``test_a_code_that_follows_its_ratio_is_usable_and_a_spread_one_is_not``).
   * - 20
     - The usable dV range is about 0.10 to 0.11 V, because V_hi runs away at fs, 1.62 V, -40 C and the window centre jumps with it, while sf needs at least 0.10 V.
     - serious
     - The level is set per die. The tester takes the least assist code whose half-window at 1.80 V and 25 C reaches 157.5 mV, so ff and fs stay at code 0 and never reach the runaway, while sf takes code 14. One level for every die holds neither row at any dV (designs table of the record). The centring counts the centre's slope against dV times 5 mV of level tolerance.
     - The dV grid at every point in ``runs/sram5t_read_assist.md`` (0 to 0.24 V, 5 mV steps from 0.08 to 0.14 V), ``tests/test_window.py`` (the grid's steps), ``tests/test_assist.py`` (the code rules in both orders and on a tie, the slope term, the margin budget either side). Later: rows read_margin and vpc_centring on the extracted slice with the drivers and the generator.
   * - 21
     - Calibration and sign-off never see the read level: the slice and calibration netlists have a fully-on word line.
     - serious
     - The study's thresholds are taken at each die's own generator level at every point, simulated, not interpolated, for the chosen design. The slice and calibration netlists get the drivers, the generator and a 16-gate row when the assist is drawn.
     - The table of every die in ``runs/sram5t_read_assist.md``. Later: the disturb bench and the calibration on the extracted slice with the drivers, and a test that the bench's word line comes from the driver.
   * - 22
     - The word-line path can push write 1 past 3 ns: 20 mV short of VDD costs 0.33 ns at fs, 1.62 V, -40 C.
     - serious
     - The WE switch (40 um) and each driver's pull-up (12 um) come to 375 to 484 Ohm in series. With WE high VWL stays within 1.7 mV of VDD at the specification dies. Through the driver and a 16-cell row, write 1 and write 0 at fs, 1.62 V, -40 C take 2.120 and 2.141 ns against 2.066 and 2.078 ns with the ideal word line, about 2.81 and 2.79 ns after extraction by the slice's ratio. The word line reaches VDD within 5 mV 0.3 to 0.4 ns after its 50 % point, not within the ideal bench's 20 ps edge.
     - ``tests/test_driver.py`` (``test_driven_write_is_close_to_the_ideal_word_line``, ``test_weak_driver_writes_slower``, ``test_on_resistance_against_the_device_equation``, ``test_word_line_rise_against_r_c``), the writes table of ``runs/sram5t_read_assist.md``. Later: rows write0 and write1 with the driver in the slice.
   * - 23
     - A stored 0 that never flips at the read level is read as a write failure.
     - minor
     - A write failure is taken at dV = 0, the word line of WE high, and the window at the read level, as two operating points. A 0 that holds with BL at VDD at the read level is recorded with V_hi at VDD. No point fails a write, and 40 grid points hold a 0 at the read level.
     - ``tests/test_window.py`` (``test_a_0_that_never_flips_is_recorded_at_vdd``, ``test_a_sweep_that_falls_early_is_caught``), the grid section of ``runs/sram5t_read_assist.md``. Later: a disturb bench test with a one-sided window.
   * - 24
     - VWL must fall from VDD to the read level after every write.
     - minor
     - The generator's large pair side sinks from VWL. At the specification dies' codes VWL comes within 2 mV of the read level at most 7.9 ns after WE falls, which sets the WE setup time before a read row.
     - The fall column of the generator table in ``runs/sram5t_read_assist.md``. Later: the write-then-read transition on the slice and the pattern bench with WE.
