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
     - The sizing holds a stated overdrive of Q above the N2-P2 trip point with BL driven to VDD through 1 kOhm, and a bound on the time until the new value holds. The first cut applies both at tt, 1.80 V and 25 C only, and its cell still loses write 1 at tt, ss and fs at -40 C and 1.62 V (``runs/second_review.md``). The hard constraint at 1.62 V, -40 C and every corner comes with the sizing study.
     - Now: the sizing and write-time tests in ``tests/test_equations.py`` (tt only). Later: the sizing study's test at fs and -40 C, and the write0 and write1 rows on the slice.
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
     - Sizing fixed. Write bench not built yet, rule on the write0 and write1 rows.
   * - 2
     - The slice carries one column of bitline leakage where the tile carries sixteen, so a data-dependent drop of VPC is hidden.
     - Each cell storing 0 draws 0.2 nA from BL at 0.62 V at ff, 125 C and 1.98 V, not 10 nA. A tile of zeros draws about 52 nA and drops VPC by 0.7 mV through 13 kOhm.
     - Calibration and the disturb bench load VPC with the leakage of 16 columns for all zeros and all ones and keep the worse. The drop grows with the ladder's resistance, which the trim neighbour has not fixed yet.
     - Not built yet, rule on the read_margin and vpc_centring rows.
   * - 3
     - Write 1 has no mismatch budget and no mismatch run.
     - Not simulated. The sizing study that carries the budget is not built.
     - The study adds 3.2 sigma of write-1 overdrive and runs mismatch samples of the write bench at 1.62 V and -40 C for ss and fs.
     - Not built yet, rule on the sizing study's row.
   * - 4
     - No view bounds the precharge time or the time that a bitline floats before the word line rises.
     - Held: 15 cells storing 0 move a floating 30 fF bitline by about 100 mV in 1 us at ff, 125 C and 1.98 V.
     - State a minimum PRE high time and a maximum float time from the worst leakage, checked by Liberty and by the Verilog model.
     - Not built yet, rule on the Verilog and Liberty rows.
   * - 5
     - The trim code is chosen per corner, but a die can't report its corner.
     - Not simulated. The tile, the trim neighbour and the calibration are not built.
     - The sign-off codes come from a production trim procedure that uses the tile's pins only, simulated at every corner.
     - Not built yet, rule on the calibration row.
