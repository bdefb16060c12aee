Design review of the plan
=========================

The design review of the plan raised twelve findings against the specification. The table gives each failing case in short, its severity, what we changed or why nothing was changed, and the test or run that covers it. Most of the covering tests belong to parts that are not built yet (the sizing study, the trim neighbour, the slice, the tile and its views). Those rows name the part, and the matching rows stay in ``signoff/pending`` until it exists.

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
     - The sizing holds a stated overdrive of Q above the N2-P2 trip point with BL at VDD. The first cut applies it at tt, 1.80 V and 25 C only. The hard constraint at 1.62 V, -40 C and every corner comes with the sizing study.
     - Now: the sizing test in ``tests/test_equations.py`` (tt only). Later: the sizing study's test at fs and -40 C, and the write0 and write1 rows on the slice.
   * - 2
     - Centring is lost to the tap step and to the supply slope of the window centre, which a fixed ratio ladder can't follow (17 mV at tt, 60 mV at fs before quantisation).
     - serious
     - Tap step of at most 0.5 % of VDD, a VPC source that follows the cell, chosen by the sizing study, and the code with the least worst-case offset among those with 100 mV margin.
     - Later: the vpc_centring row over three supplies and two temperatures, and a unit test of the code choice in the calibration.
   * - 3
     - The read window had no allowance for mismatch, so a schematic margin 14 mV over the limit can't survive 640 cells of mismatch samples.
     - serious
     - The sizing search will hold 100 mV plus quantisation, tracking, 3.2 sigma of mismatch and an extraction allowance on each side. The first cut holds the bare 100 mV half-window at tt only and says so in ``doc/sizing.md``.
     - Later: the read_margin_mismatch row and a sizing test of the budget terms.
   * - 4
     - Disturb runs on the whole tile cost about 100 CPU minutes, outside the CI budget.
     - serious
     - The binding rows run on the one-column slice, and the bench budget is written from measured run times.
     - Later: the slice and the bench issue's run-time record. Each issue's closing note gives the CI wall time.
   * - 5
     - The ladder at 50 uA settles 16 bitlines too slowly (about 55 ns to 5 mV).
     - serious
     - Ladder and transmission gates sized for 2 mV in 40 ns at ss and 1.62 V with the least static current, stated in the datasheet.
     - Later: the trim neighbour and the slice, with a settling figure in the read bench.
   * - 6
     - With PRE and the word line overlapping, the other columns pull the shared VPC net and a stored 1 flips after 1.5 ns.
     - serious
     - The read protocol forbids overlap with a stated non-overlap time, checked in Liberty and turned into X by the Verilog model.
     - Later: the Verilog model test of an overlap and the datasheet timing table.
   * - 7
     - A trim code chosen at one temperature loses margin at the other extreme (73 to 88 mV left).
     - serious
     - Calibration picks each code over three supplies and both temperature extremes.
     - Later: read_margin and vpc_centring at -40 and 125 C, and a calibration test.
   * - 8
     - The ladder-open fault could not turn a passing row into a failing one, and a generator that re-chains the ladder hides the open.
     - serious
     - The fault fails spec:read_margin, and its patch leaves both ladder nodes unconnected.
     - Later: the fault entry itself, with the trim neighbour.
   * - 9
     - A ramped clamp lags the DC fold (743 mV against 727 mV at tt).
     - minor
     - The thresholds are DC quantities. The first-cut equations solve the DC fold of the whole cell, and their ngspice cross-check sweeps the clamp as a DC analysis.
     - Now: the V_lo and V_hi test in ``tests/test_equations.py``. Later: a test of any faster bench method against DC continuation within 2 mV.
   * - 10
     - The datasheet rebuilt check compared a file with itself.
     - minor
     - Every view is written under build/ and compared with its committed copy.
     - Now: the ``[[rebuilt]]`` entry for the bit cell's LEF. Later: the Verilog, Liberty and datasheet entries.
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
