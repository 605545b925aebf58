Release 2: POCV on the cells
============================

Release 2 characterises the kit's sequential cells in ngspice and writes them as Liberty that OpenSTA and Yosys
read, with LVF sigma tables of the clock and enable arcs, and audits the spread of those tables. This part holds
sg13g2_dfrbp_1 at slow_1p08V_125C, the CI corner, with its nominal NLDM tables and the sigma of its CLK to Q and
CLK to Q_N arcs, and full-profile libraries of all eight cells of the audit at the same corner and at
low_1p08V_m40C and low_1p08V_125C, the cold and the hot end of the team's low supply: four reset flops, the scan
flop, the latch, the clock gate and the chain inverter. ``make audit`` reports the high-spread findings of the
three and the drive swap of each finding. The other corners are not built yet and stand in ``signoff/pending``.

Flow
----

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - reads
     - writes
   * - extraction
     - ``make extract`` (``signoff extract signoff/lib_ci.toml``)
     - the kit layout
     - ``build/extracted/CELL.spice``, the cell with its parasitic capacitors
   * - characterize
     - ``vemta characterize``
     - the extracted netlist, the shipped Liberty header, the corner's model section
     - ``build/characterize/CORNER/CELL.json``
   * - sigma
     - ``vemta sigma``
     - the fitted model ``build/fit/model.json``, the extracted netlist, the nominal tables' grid, the corner's
       mismatch section
     - ``build/sigma/CORNER/CELL.json``
   * - liberty
     - ``vemta liberty``
     - the JSON files, the shipped header, the kit's Verilog and LEF
     - ``build/lib/PROFILE/CORNER.lib``
   * - verify
     - ``vemta verify``
     - the written library and the sigma records
     - ``build/verify/PROFILE/sigma.json``
   * - audit
     - ``make audit`` (``vemta audit``)
     - the committed libraries ``lib/CORNER.lib`` and the sigma summaries ``lib/CORNER/CELL.sigma.json``
     - ``reports/audit.md``

``vemta run --profile ci`` runs these stages after the device stages, as the profile's ``stages`` list says.
The netlist is the one that signoff simulates, so the library is judged with ``parasitics = "c"`` and the
kit-table bound of 10 %. A cell that the kit's netlist or Verilog lacks stops the stage with its name.

Corners and cells
-----------------

The seven corners are settings in ``vemta.toml``, each with its process section of ``cornerMOSlv.lib``, its
supply, its temperature, the shipped header it takes units, thresholds and grids from, and the shipped library
it can be judged against where the kit has one. The low corners take the ``typ`` header. A temperature outside
-40 to 125 C runs and is marked as model extrapolation in the JSON and in the Liberty file.

.. list-table::
   :header-rows: 1

   * - corner
     - section
     - VDD (V)
     - T (C)
     - shipped tables
   * - slow_1p08V_125C
     - mos_ss
     - 1.08
     - 125
     - yes
   * - typ_1p20V_25C
     - mos_tt
     - 1.20
     - 25
     - yes
   * - fast_1p32V_m40C
     - mos_ff
     - 1.32
     - -40
     - yes
   * - low_1p08V_m40C, low_1p08V_27C, low_1p08V_75C, low_1p08V_125C
     - mos_tt
     - 1.08
     - -40, 27, 75, 125
     - no

The cell list holds the S3.1 cells, the swap candidate sg13g2_dfrbpq_2 and the chain inverter sg13g2_inv_1.
The CI profile runs sg13g2_dfrbp_1, and the full profile runs the others one part at a time. A cell of no known
kind fails before any simulation.

Measurements
------------

Each deck holds one cell instance and steps every point of its table in ``.control`` with ``alterparam``.
The arc decks load both outputs. The driver is a straight ramp, and each point's transient window is sized from its input slew
and load: it runs 1.7 ns plus 30 ns/pF past the end of the ramp, and 0.4 ns more for the scan flop. A RESET_B
arc's window is 0.4 ns longer than a clock arc's, because the reset path to Q of sg13g2_dfrbp_2 took 435 ps at
the fastest point, past the clock arcs' window.

An energy window starts and ends on a quiet supply. The current at its start is the leakage until the output
crosses its threshold (an input pin alone changes the state where it crosses half the supply), and the current
at its end is the leakage after that. Over the 0.5 ns before each end the supply current may stray from that
end's level by no more than 0.5 % of the window's energy, or 1e-18 J, and a window that strays further fails its
measurement. The decks leave room for this. A flop's first measured clock edge comes 3 ns after the reset is
released, because at slow_1p08V_125C the cell still drew 1.64 uA 0.46 ns after it. The clock or GATE stays low
for a whole window's settling time before a second measured edge or an asserting reset, and an input pin alone
holds each level for 5 ns, because after the SET_B rise of sg13g2_sdfbbp_1 the supply current decays with a time
constant of about 2 ns. Delays are taken at 50 % and transitions at 20 and 80 %, the thresholds of the shipped header, whose
``slew_derate_from_library`` of 1 leaves the 20 to 80 % time as it is. A measurement that finds no
crossing, and a search that does not bracket, stop the stage with the deck and its log. No value is filled in.
A singular matrix at an operating point fails the run unless ngspice reports that gmin or source stepping then
found the point. In one kit sample of sg13g2_dfrbpq_1 (seed 72174) the node between two series nmos, which only
capacitors and off transistors hold, needed source stepping at every point.

.. list-table::
   :header-rows: 1

   * - group
     - arcs
     - how
   * - delay and transition
     - CLK to Q and Q_N (``rising_edge``), RESET_B to Q (``clear``, fall tables) and RESET_B to Q_N
       (``preset``, rise tables)
     - the delay template, refined on the load axis (below); the RESET_B arcs in the slowest side state
   * - setup and hold
     - D against the rising CLK
     - a search to 0.5 ps on the constraint grid, refined where it bends (below), passing while CLK to Q is
       pushed out by less than 10 %
   * - recovery and removal
     - RESET_B against the rising CLK
     - as setup and hold
   * - minimum pulse width
     - CLK high and low, RESET_B low
     - the same search at every slew of the constraint grid, refined on it; the RESET_B pulse from each of the
       four levels of CLK and D, the widest taken
   * - pin capacitance
     - CLK, D, RESET_B
     - charge over swing at the fastest slew
   * - leakage
     - each state of the inputs and the stored value, and the cell's mean
     - an operating point started from the nets that a transient left at a logic level
   * - internal power
     - CLK to Q and Q_N, and every input
     - supply energy over a window with quiet ends, less the leakage on each side of the state change and the
       load's CV^2

The leakage's operating point holds, in its first pass, only the nets that the transient left within a tenth of
the supply of a rail. A net between the rails is the inside of an off stack, and held there it sent one state of
sg13g2_dfrbp_1 at low_1p08V_125C (CLK low, D and Q high) into the slave latch's metastable point, with the
latch at 0.54 V and 37 uA from the supply, which the level check refused. At the slow corner the leakage of
sg13g2_dfrbp_1 moved by at most 2e-5 of its value, so the libraries built before were not rebuilt for it.

Each point of a constraint search takes as its reference the CLK to Q delay at the far end of its own interval.
Near the 10 % push-out the hold of sg13g2_dfrbpq_2 moves the delay by only 0.23 ps a picosecond of offset, so a
reference shared from another constrained slew, 1 ps apart, moved that hold by 4 ps. For the same reason the
full profile's searches run at a largest step of 0.01 ns (``search_step``). At 0.02 ns the delay jittered by
0.2 ps from one offset to the next, which is 2 ps of hold, and the CI library's hold of D at the proof's first
point was written 2.4 ps below the proof's search at a quarter of that step. The CI profile searches at
0.005 ns. The committed corners were searched at 0.01 ns, and there the step alone moves a hold by up to 2.2 ps
(sg13g2_dfrbp_1 at low_1p08V_m40C, (0.25 ns, 0.8 ns): 16.7 ps at 10 ps, 18.8 ps at 2.5 ps and 18.9 ps at 1 ps).

A search point passes where the output settles and its CLK to output delay exceeds the reference by at most
10 %, the push-out limit. The search (``SecantSearch`` in ``vemta/search.py``) keeps an interval whose low end
fails and whose high end passes, and ends when it is no wider than the resolution of 0.5 ps, at its passing
end, as halving did. The committed libraries of the three corners were searched at 2 ps, which by itself used
up the proof's floor of 2 ps (below). It differs in where it probes. Near the limit the push-out (delay over reference, less one)
falls off about exponentially with the offset, so its logarithm is close to a straight line that bends slowly.
The search therefore interpolates the offset against the logarithm of the push-out:

- with three probes of a positive push-out, on the parabola through the three nearest the limit (inverse
  quadratic interpolation, as in Brent's method);
- with two, on their secant;
- with one, along the slope that the grid's corners found, interpolated to the point.

An interpolated probe stays a resolution inside the interval, so that the probe beside the limit closes it.
The interval is halved where no line can be drawn (an output that did not settle has no push-out), where the
line meets the limit more than a resolution outside the interval, and after two interpolated probes that
together did not halve it. On a push-out with a step in it the search therefore takes at most about three
times the probes of halving (``tests/test_search.py``). A check that only asks the output to hold, such as
removal or the latch's hold, has no push-out and is halved throughout.

The four corners of the grid are searched over the whole interval after a check of both its ends. Every other
point is started at its value interpolated between the corners, simulated in the same deck as its reference
at the far end. Where that start gives no push-out, the next probe steps a tenth of the corners' spread (at
least 30 ps) from it, and the step doubles until a probe gives one or the middle of the interval is nearer. The
whole interval is taken as bracketed, and where a search ends beside one of its ends that was never simulated,
both ends are checked in a deck that fails with its log.

At the slow corner the eight cells' searches took 6918 transients for their 936 search points (7.4 a point), where
halving had taken 10284 (11.0 a point) in the run before, counted by replaying that run's cached decks. Every
constraint and pulse width of the 850 lies within 1.9 ps of the value that halving found, inside the resolution,
and every delay, transition and power table is unchanged, because its decks are. The checks that only ask the
output to hold are halved, so sg13g2_dlhq_1 and sg13g2_slgcp_1 gain least (8.3 and 8.8 transients a point
against 11.1 and 10.9). On one real point, the setup of D rising of sg13g2_dfrbp_1 with 0.0186 ns on both pins,
the search took 7 transients where halving took 12, and the two ended 0.8 ps apart
(``tests/test_characterize_spice.py``).

A RESET_B low pulse from CLK high is wider than one from CLK low. In the full profile sg13g2_dfrbpq_1 needs
184.0 ps with CLK high and D low and 132.4 ps with CLK low, so a search from one side state (CLK low, as before)
wrote a width at which the cell still failed.

An asynchronous arc is ``clear`` where the output goes low when the pin is asserted and ``preset`` where it goes
high. OpenSTA builds a clear arc only from its fall table, so a RESET_B to Q_N arc written as clear vanishes
without a warning. The writer refuses such an arc, and ``tests/test_sta.py`` asserts that ``report_lib_cell``
lists every arc of the written cell.

Before a library is written, the writer parses its text back and compares every cell with the kit's Verilog
model (``vemta/functions.py``). Each output's ``function`` or ``state_function`` must equal the model on every
combination of the inputs and the stored bit. An ``ff`` or ``latch`` group must match the model's clock, data,
clear and preset in the same way, and ``clear_preset_var1`` and ``clear_preset_var2`` must hold the model's
stored bit and its complement when clear and preset are asserted together. A ``statetable`` must give the
latch's next state for every input combination and current state, and its internal node must have an internal
pin. A difference, an expression or table row that cannot be parsed, or storage on one side only stops the
stage, and no file is written. The assembled library is not checked again, because it holds the fragments'
cells unchanged.

Cell kinds
----------

Each cell kind has its own characterisation plan, chosen from the cell's pins (``vemta/cells.py``) and kept in
a module of its own. The plan sets the stimulus of every arc, constraint and pulse, the side states, its own
second measurement, and the edges that ``vemta sigma`` perturbs and samples. The measurements, searches and
grid refinement above are shared by every plan.

.. list-table::
   :header-rows: 1

   * - kind
     - cells
     - arcs and groups
     - constraints and pulses
     - own check
   * - reset flop (``vemta/resetflop.py``)
     - sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dfrbpq_2
     - ``ff`` with clear; CLK to Q and Q_N, RESET_B clear and preset arcs
     - setup and hold of D, recovery and removal of RESET_B; CLK high and low, RESET_B low
     - one setup and one hold of D at a tenth of the resolution
   * - scan flop (``vemta/scanflop.py``)
     - sg13g2_sdfbbp_1
     - ``ff`` with clear (RESET_B) and preset (SET_B), ``next_state`` the scan mux, ``clear_preset_var1`` H and
       ``clear_preset_var2`` L; CLK to Q and Q_N at the mux states that differ, RESET_B and SET_B clear and
       preset arcs
     - setup and hold of D, of SCD with SCE high and of SCE with D and SCD at opposite levels (the larger of
       the two written); recovery and removal of RESET_B and SET_B; CLK high and low, RESET_B and SET_B low at
       each level of CLK and D, the widest taken
     - as the reset flop
   * - latch (``vemta/latch.py``)
     - sg13g2_dlhq_1
     - ``latch`` (enable GATE, data_in D); GATE to Q ``rising_edge``, D to Q ``combinational`` with GATE high
     - setup and hold of D against the falling GATE; GATE high, from a stored 1 and a stored 0, the wider taken
     - as the reset flop
   * - clock gate (``vemta/clockgate.py``)
     - sg13g2_slgcp_1
     - ``clock_gating_integrated_cell : "latch_posedge_precontrol"``, a ``statetable`` and the internal pin
       ``int_GATE`` from the kit's Verilog; CLK to GCLK ``combinational``, the slowest of three open side states
     - setup and hold of GATE and SCE against the rising CLK; CLK low, taking a 1 and a 0, the wider taken
     - one setup and one hold of GATE at a tenth of the resolution
   * - inverter (``vemta/inverter.py``)
     - sg13g2_inv_1
     - A to Y ``combinational``
     - none
     - the capacitance of A from a swept small-signal deck, within 2 %

A latch's setup is judged with the D to Q delay, pushed out by less than 10 %. At its hold Q does not switch,
so the hold passes while Q keeps its level: it never crosses half VDD toward D's new level and ends within 10 %
of its rail. A clock gate's setup and hold pass where GCLK follows the clock edge within 10 % of its delay at the
far end, or, for the enable's other edge, stays below 10 % of VDD through it. The clock gate has no high pulse
width, because a short high pulse stores nothing. The writer gives each combinational arc the sense that the
kit's function gives over every level of the other inputs and the stored bit, taking an open latch's data as
the stored bit, and it refuses another.

Index grids
-----------

The shipped templates are the base, and an axis gets a point between two indices where the midpoint of that
interval misses linear interpolation by more than 2 % and by more than 0.8 ps. The midpoints are probed on the
first, middle and last rows and columns of the table, not on every one. Every shipped index is kept.

.. list-table::
   :header-rows: 1

   * - arcs
     - worst midpoint miss, slew axis
     - worst midpoint miss, load axis
     - loads added (pF)
   * - CLK to Q and Q_N
     - 1.3 %
     - 8.0 %
     - 0.0038, 0.0066, 0.0122
   * - RESET_B to Q and Q_N
     - 1.4 %
     - 2.7 %
     - 0.0066, 0.0122

The slew axes keep their seven shipped points. The refined tables have their own templates,
``delay_template_7x10`` and ``delay_template_7x9``, with power templates of the same grid.

The constraint and pulse-width grids are refined in the same way, with a search at each probed midpoint
(``constraint_process`` in ``vemta/characterize.py``). The tables of one timing group share their grid, so an
axis gains a midpoint where any of them misses linear interpolation there by more than the proof's bound,
5 % of the value or 2 ps, whichever is larger (``refine_share = 1.0``). The first round probes the midpoint of
every interval of each axis on every row or column of the other. The second probes the new halves on every line
and every interval of the new rows and columns. What the second round adds is not probed again. Every point
after the base grid starts from the table interpolated around it. A pulse width is searched at every slew of the constraint axis. The pulse is drawn from two ramps of
its slew, so it can be no narrower than one ramp (slew over 0.6), and where the test already passes at that
width the width is taken (``floor``). From 0.27 ns on, every pulse width of sg13g2_dfrbp_1 at the slow corner
in the CI profile is that of its ramp. The shipped library's lie close to their ramps too (0.852, 2.085 and
4.138 ns at 0.516, 1.263 and 2.507 ns, against ramps of 0.861, 2.105 and 4.179 ns).

In the CI profile at the slow corner, with half the bound as the limit, the setup grid of sg13g2_dfrbp_1 grew to
9 x 11 and the characterisation took 2417 core-s, four times that of the 4 x 4 grid. At the full bound the grids
are 6 x 8 (setup), 9 x 9 (hold), 4 x 5 (recovery) and 4 x 7 (removal), and the pulse widths take 6 slews (CLK)
and 5 (RESET_B). That characterisation took 1783 core-s on 8 jobs at a load average of 8 to 9, which counts the
proof of the full-profile corners running beside it.

``make constraints CORNERS=...`` rebuilds a built corner's constraint and pulse-width tables on these grids
(``vemta constraints``, a whole characterisation of which only those groups are used) and keeps the fragment's
other tables, and ``lib/CORNER.constraints.md`` gives each table's grid before and after. A cell whose own
check of the characterisation fails keeps its old tables. At the three committed corners the constraint grids
lie between 4 x 6 and 11 x 12 (3655, 4576 and 3106 points at slow_1p08V_125C, low_1p08V_m40C and
low_1p08V_125C, against 3014, 3556 and 2685 when only the first, middle and last lines were probed), and the
pulse widths take 5 or 6 slews. The characterisation of the eight cells took 17828 (slow), 20692 (-40 C) and
17717 (125 C) core-s, all three corners at once, each niced on 8 jobs while the proofs and a CI-profile library
ran beside them, at load averages of 6 to 48 on the 8-core machine.

Proof off the grid
------------------

``vemta proof`` judges the tables that signoff compares only roughly against direct runs at points that no
table holds. The bound is 5 % of the direct run's value, and for constraints and pulse widths at least 2 ps.

.. list-table::
   :header-rows: 1

   * - figure
     - written value
     - direct run
   * - setup, hold, recovery, removal
     - the table read back from the library and interpolated as OpenSTA does (bilinear, linear beyond the
       last index)
     - the cell's own search at the point, with the characterisation's pass criterion, four times its
       resolution (0.125 ps) and a largest time step four times finer than the stage's
   * - minimum pulse width
     - as above, on the constrained transition; a table of one index holds its value
     - the same search at the point's slew
   * - pin capacitance
     - ``rise_capacitance`` and ``fall_capacitance``
     - the charge of the pin's small-signal capacitance (1 MHz) over a DC sweep in 2 mV steps, divided by
       VDD, in every state of the other pins and the stored level, the operating points started from the nets
       of that state
   * - leakage
     - each ``leakage_power`` state and ``cell_leakage_power``
     - the supply power at the end of a transient held in the state, over 1 us and then ten times longer, up
       to 1 ms, until its value at the end lies within 0.5 % of that at the middle
   * - internal power
     - every arc's tables at one point and every passive table at one slew
     - a direct transient at the point, measured as the characterisation measures energy; an arc written from
       the side state of the longest delay (RESET_B, SET_B) is run in each side state and judged in the slowest

The constraint points lie in the first interval of both axes, in the middle interval and in the last, at
fractions of the interval that differ on the two axes and miss every midpoint that the refinement can add
(``POINTS`` in ``vemta/proof.py``). The power point lies in the middle interval of the delay grid's slews and
loads. A judged point that falls on an index of its table fails. Beside these points the full profile judges
single cases, each one table at one point where a run outside the proof found it off
(``[[profile.full.proof.cases]]`` in ``vemta.toml``), with the same direct run and bound.

A Liberty pin holds one capacitance. The gate judges it in the state that the characterisation measured it in,
and every other state that keeps the outputs is a spread that is reported and stands on ``signoff/pending``. At the
slow corner the D pin of sg13g2_dfrbp_1 draws 1.25 fF with RESET_B low against 2.00 fF with it high, and the D
pin of sg13g2_sdfbbp_1 draws 1.44 fF while SCE selects SCD against 2.27 fF, so no single value holds every state
to 5 %.

In CI the proof judges sg13g2_dfrbp_1 at slow_1p08V_125C (``[profile.ci.proof]``): setup and hold of D,
recovery and removal of RESET_B and the high pulse of CLK at the first and last points, the capacitance of D,
one leakage state and the CLK to Q rise power, and a miss fails CI. In the full profile ``make full-cells`` runs
it on every table of the cells it builds, and ``make proof CORNERS=...`` on the fragments already built. For a
fragmented library the figures of each cell go to ``lib/CORNER/CELL.proof.json``, the report to
``lib/CORNER.proof.md``, and ``lib/CORNER.lib`` is assembled again without the tables that missed. A capacitance
cannot be left out, so one that misses stays and stands on ``signoff/pending``. The sigma gate and signoff
judge the fragments and the assembled library as before.

The three committed corners were proven by ``make power`` after their arcs and power were rebuilt, and by
``make constraints`` after their constraints and pulse widths were rebuilt on refined grids (below). The figures
are from ``lib/CORNER.proof.md``. The proof's decks ran in the run of ``make proof`` that followed ``vemta
power``, on 8 jobs of the 8-core machine at load averages of 13 to 19, which count the run's own simulations, a
niced characterisation of the same corners on 8 jobs and the rebuild of the CI library on 4. The later runs took
the proof's searches from the cache, because a search does not depend on the written table, so the committed
reports show few or no decks run in their last run. Each cost counts every deck at what it cost when it ran.

.. list-table::
   :header-rows: 1

   * - corner
     - constraints
     - pulse widths
     - capacitance
     - leakage
     - power
     - tables left out
     - cost (core-s)
   * - slow_1p08V_125C
     - 156 of 156
     - 47 of 54
     - 50 of 50
     - 101 of 101
     - 83 of 85
     - 9
     - 2516
   * - low_1p08V_m40C
     - 153 of 156
     - 50 of 54
     - 50 of 50
     - 101 of 101
     - 81 of 84
     - 10
     - 3084
   * - low_1p08V_125C
     - 151 of 157
     - 45 of 54
     - 50 of 50
     - 101 of 101
     - 80 of 84
     - 13
     - 2358

Before the rebuild 115, 107 and 118 of the 156 constraints passed, and 1, 0 and 0 of the 54 pulse widths. On the
refined grids the constraints that miss are the recovery of RESET_B and the removal of SET_B of sg13g2_sdfbbp_1
at the middle point at low_1p08V_m40C (+9.1 and +7.0 ps against 7.2 and 5.5 ps), the hold of D rising of
sg13g2_dfrbpq_2 there at the first point (-2.1 ps against 2.0 ps), the hold case of sg13g2_dfrbp_1 at
low_1p08V_125C (+5.2 ps against 2.9 ps), and the 4 x 4 tables that sg13g2_dfrbpq_1 keeps at low_1p08V_125C
(Limits). The pulse widths that miss are written 16.5 to 48.6 ps wider than the direct search at the first point,
where the bound is 16.1 to 17.6 ps. The passive rise power of SET_B of sg13g2_sdfbbp_1, under 0.14 fJ, misses by
10 to 14 %, the inverter's fall power at low_1p08V_125C by 6.3 %, and the RESET_B to Q_N rise power of
sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 by 6 to 13 % at some corners (Limits). The proof's case at slow_1p08V_125C,
the CLK to Q rise power of sg13g2_dfrbpq_1 at 0.45 ns and 0.15 pF, reads 18.03 fJ against a direct 18.00 fJ. In
the CI profile on the refined grids the proof passes 18 of 18 figures, the nearest the hold of D falling at the
last point (7.9 ps against 17.4 ps).

``make power CORNERS=...`` rebuilds a built corner's timing arcs, input pins and leakage states
(``vemta power``, the characterisation's energy-carrying processes alone), and puts their delay, transition,
internal-power and pin capacitance tables into each fragment in place of the old ones. The constraint,
pulse-width, ocv sigma and leakage tables stay, and ``lib/CORNER.power.md`` gives each cell's largest change.
On the longer windows a flop's CLK to Q fall delay at 0.0186 ns and 0.3 pF grew by 14 ps (+1.1 %) at
slow_1p08V_125C, and the D to Q fall of sg13g2_dlhq_1 and the CLK to GCLK fall of sg13g2_slgcp_1 by 58 to 60 ps
(+4.6 and +5.1 %), because on the old ones the first edge's output had not reached its rail when the second edge
came. The RESET_B to Q fall power of sg13g2_dfrbp_1 at 1.263 ns and 0.3 pF rose from 2.8 to 27.3 fJ, level with
its values at light loads, from which the old table fell away above 0.108 pF. The ocv sigma tables were not rebuilt (pending row ``vemta:sigma:windows``). With the rebuilt
tables ``signoff run signoff/lib.toml`` passes, with a kit median of 1.92 % at slow_1p08V_125C and every arc
within its bound, the furthest the RESET_B to Q fall transition of sg13g2_dfrbp_2 between points, -3.9 %.

Results at the CI corner
------------------------

From the CI-profile run of sg13g2_dfrbp_1 at slow_1p08V_125C on extracted netlists made at commit f6c0367,
whose library ``lib/ci/slow_1p08V_125C.lib`` holds, judged by ``signoff run signoff/lib_ci.toml`` (signoff 1.6c):

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - bound
   * - worst delay or slew against ngspice, on and between grid points
     - -1.1 % (-5.6 ps), CLK to Q_N rise between points (slew 951.9 ps, load 5.2 fF)
     - 5 % or 2 ps
   * - median against the kit's shipped tables (812 entries)
     - 1.66 %
     - 10 %
   * - constraints against the kit's tables, median
     - 22 %, noted by signoff and not judged, because the kit's push-out definition is not known; 25 % on the
       refined grids at 0.5 ps (``make ci-library`` and ``signoff run signoff/lib_ci.toml`` with the proof)
     - none
   * - cost of the characterize stage
     - 1005 core-s on 6 jobs (the same run), 950 core-s on 6 jobs at commit edb76fe; 1783 core-s on the refined
       grids, on 8 jobs at a load average of 8 to 9
     - 1000 core-s

signoff compares setup, hold, recovery, removal, pulse width, capacitance, leakage and energy only within a
factor of 1.35, so the project checks one of each kind more tightly. A setup and a hold value are searched again
in a separate deck at 0.2 ps, ten times finer, and must agree within 3.2 ps. A factor of 2 or a swapped edge
moves them by 39 ps or more.

.. list-table::
   :header-rows: 1

   * - value
     - stage (ps)
     - fine search (ps)
     - other edge (ps)
   * - setup of D rising, grid point (1, 1)
     - 347.1
     - 345.9
     - 291.4
   * - hold of D rising, grid point (1, 1)
     - -83.8
     - -85.6
     - -122.6

The capacitance of D, 1.999 fF, is compared in ``tests/test_characterize_spice.py`` with a hand calculation
from the extracted netlist (two thirds of the gate oxide capacitance, the overlaps and the coupling
capacitors), 2.52 fF. The ratio 0.79 must lie between 0.67 and 1.5, which a factor of 2 leaves.

Timing tools
------------

``vemta/tcl/map.tcl`` maps a four-bit shift register of reset flops with ``dfflibmap`` and the written library,
and ``tests/test_sta.py`` asserts that every flop is an sg13g2_dfrbp_1 instance. ``vemta/tcl/time.tcl`` times
the mapped netlist in OpenSTA, and the test asserts that the CLK to Q delay and slew that ``report_checks``
prints equal the project's own bilinear interpolation of the table at two points, one of them in the last
interval of both axes. The comparison runs on the committed ``lib/ci`` library and on one written from a
made-up JSON in ``tests/cases/liberty``.

``tests/cases/design/cell_kinds.v`` holds one part for each cell kind of the library: a four-bit shift register
of reset flops, a scan chain of three sg13g2_sdfbbp_1, a latch between two flops, and a Johnson counter behind a
clock gate. Yosys infers no scan flop, so the chain instantiates sg13g2_sdfbbp_1. ``tests/cases/design/map.tcl``
inserts the clock gate with ``clockgate -liberty``, maps the flops and the latch with ``dfflibmap``, and maps the
inverters with a fixed techmap, because ABC refuses a library whose only logic cell is an inverter.
``clockgate -liberty`` passes over a clock gate marked ``dont_use``, as the kit's is, and the map then stops.
``tests/test_design.py`` asserts the cells of each part by its instance counts, times the netlist with POCV
(``tests/cases/design/time.tcl``), and asserts a register-to-register path with a finite slack in each part,
one into and one out of the latch. It runs on ``lib/slow_1p08V_125C.lib``, ``lib/low_1p08V_m40C.lib``,
``lib/low_1p08V_125C.lib`` and on a library of made-up scalar
tables in ``tests/cases/design``, and it fails and names each cell that a library lacks. OpenSTA reads the
assembled library with no warning. In OpenSTA 3.1 ``report_checks -format json`` leaves the sigma out of its
arrivals and slacks, so the test reads the text report. Only setup paths are asserted, and the clocks are ideal,
so the delays of the clock gate and of the latch's gate inverter are not in the clock paths.

Sigma
-----

Two methods give the standard deviation of each LVF arc's delay and output transition. Both run on the
extracted cell with the clock-arc stimulus of the nominal tables, one deck a perturbation or a sample, each deck
stepping through its points with ``alterparam``.

The sensitivity model rewrites the cell (``vemta/mismatch.py``) with three hooks on each transistor, each a
named parameter: a source in the gate lead for VTH0, a width factor for beta (w' = w (1 + dbeta/beta)) and a
length change (l' = l + dL) for the drawn length. The fitted model gives sigma_VTH0 and sigma_beta of every
instance from its own W and L as the extracted netlist has them, at the corner's temperature, so each half of a
split finger gets the sigma of its own width. sigma_L is one value a polarity at that temperature. Each of the
three perturbations of a transistor is a step of 0.5 sigma, one-sided, on the nominal cell, and its variance is
((x - x0) / 0.5)^2. The sigma of a point is the square root of the sum over the transistors:

.. math::

   \sigma^2 = \sum_i (s_{vth,i} \sigma_{VTH0,i})^2 + (s_{\beta,i} \sigma_{\beta,i})^2 + (s_{L,i} \sigma_{L,i})^2

A screening pass steps all 102 perturbations of sg13g2_dfrbp_1 (34 transistors) at the fastest and the slowest
point of the LVF grid, the length changes screened like the others. The perturbations that carry 99.5 % of a
screening point's variance, summed over the delays and slews of both arcs, run on the whole grid and at the
judged points. The others are left out of the tables. Their variance at the two screening points is reported
beside each table, because added at every point it would raise the fast points' delay sigma by up to 27 %
(design review F1 and F2).

With no mismatch the rewritten cell must give the nominal tables at every LVF point within their own bound, 5 %
or 2 ps, or the stage stops. In the CI profile the largest difference is 0.26 ps.

The direct Monte Carlo draws the kit's own mismatch section of the corner (``mos_ss_mismatch`` at the CI
corner), one deck a sample holding every judged point, with ``.option seed`` fixed for each sample. The draw
stays the same through a deck's points. The same samples serve the direct method and the sigma gate, so the
kit's Monte Carlo runs once per cell and corner. The full profile also runs the model's own draws through the
rewriter as a second check (``model_samples``), and it is not run in CI. Each sample draws three values a
transistor, a gate offset, a beta change and a length change, each truncated at 3 sigma.

The LVF tables hold the sensitivity sigma on a 4 x 4 grid of the delay template's indices (the first, last and
two inner indices of each axis: 0.0186, 0.174, 0.6408 and 2.5074 ns, 0.001, 0.0122, 0.0648 and 0.3 pF). They
are ``ocv_sigma_cell_rise``, ``ocv_sigma_cell_fall``, ``ocv_sigma_rise_transition`` and
``ocv_sigma_fall_transition``, each with ``sigma_type : early_and_late``, in the library's time unit, over their
own ``lvf_template_4x4``. In the full profile the slew axis takes every slew of the arc's delay table, so the
tables are 7 x 4 (``lvf_template_7x4``), or 9 x 4 for the inverter, whose slew axis was refined. A table whose model misses the gate is listed under ``[[sigma.omit]]`` in
``vemta.toml`` with its measured error. It is then left out of the record and the library, and stands on the
pending list.

Sigma gate
----------

``vemta verify`` reads each written library back with the project's Liberty parser, scales the ocv tables by the
file's ``time_unit``, interpolates them bilinearly at the judged points and compares them with the kit's Monte
Carlo sigma there. A point outside a table is an error, never extrapolated. The bound is one figure for every
LVF table:

.. math::

   |\sigma_{lib} - \sigma_{mc}| \le \max(0.15\,\sigma_{mc},\ 1\ \mathrm{ps})

Each error is printed with its standard error, 1/sqrt(2 (N - 1)) of the ratio, and the chance that sampling alone
misses the bound if the Liberty value were the true sigma. A miss, an arc or table of the record that the file
lacks, an ocv table without Monte Carlo data, and a table that the record omits and the file still carries each
fail the command. A file without ``time_unit``, a table whose size does not match its indices, and a garbled line
are errors. The CI profile judges 200 samples at two points whose clock slews keep a deck short, (0.06 ns,
0.009 pF) and (0.13 ns, 0.09 pF). Each lies between the indices of the NLDM grid and of the LVF grid in both
axes. The full profile adds (1.9 ns, 0.24 pF), in the last interval of each axis, and (2.0 ns, 0.002 pF)
(``sigma_peak_points``), at a slow clock slew and a light load, where the delay tables' sigma/mean is
largest. Each point takes 800 samples. A record sampled at other points than the profile's
fails the gate.

The peak point runs in decks of its own, one a kit sample with the sample's seed and one a perturbation of the
sensitivity pass, so the cached decks of the other three points served unchanged when it was added. ngspice
keeps a sample's draw through a deck's points and draws the same devices from the same seed in another deck
(``tests/test_sigma_spice.py``, where the peak point of a two-point deck equals that of a one-point deck of the
same seed).

The planted fault S5.4 (``tests/faults/sigma_ns_for_ps.patch``) makes the writer write picoseconds into the
nanosecond library. Its ``[[fault]]`` entry in ``signoff/lib_ci.toml`` rewrites the library with the patched
writer and runs ``vemta verify``, which prints ``FAIL sigma gate`` for every table.

Sigma at the CI corner
----------------------

From the CI-profile run that wrote ``lib/ci/slow_1p08V_125C.lib`` and ``reports/sigma.md`` (the three-parameter
model, fitted on the CI profile, seeds 1000 to 1199, with three perturbations a transistor; kit samples from
seed 71000), in ps:

.. list-table::
   :header-rows: 1

   * - arc and table
     - point (ns, pF)
     - sensitivity at the point
     - Liberty, interpolated
     - kit Monte Carlo
     - error
   * - CLK to Q cell_rise
     - 0.06, 0.009
     - 5.35
     - 5.53
     - 6.20
     - -10.7 % +/- 4.5 % (within 1 ps)
   * - CLK to Q cell_rise
     - 0.13, 0.09
     - 11.84
     - 12.20
     - 12.37
     - -1.4 % +/- 4.9 %
   * - CLK to Q_N cell_fall
     - 0.06, 0.009
     - 5.97
     - 5.81
     - 6.45
     - -9.9 % +/- 4.5 % (within 1 ps)
   * - CLK to Q rise_transition
     - 0.13, 0.09
     - 13.51
     - 14.01
     - 13.42
     - +4.4 % +/- 5.2 %
   * - CLK to Q_N rise_transition
     - 0.13, 0.09
     - 13.12
     - 13.78
     - 13.95
     - -1.3 % +/- 4.9 %

The sixteen judged comparisons pass, and ``reports/sigma.md`` lists all of them. The two rise-transition tables,
which the two-parameter model missed by +26.3 % and +21.3 % at (0.13 ns, 0.09 pF) and which were left out, are
written again (design review F3 and G1). At the slowest grid point each rise transition's variance sits in its
output pmos (X15 for Q, X20 for Q_N): 62 % in its length, 32 % in its threshold and 6 % in its beta.

The sensitivity stage took 948 core-s on 2 jobs against its budget of 700, while other simulations shared the
machine, and the kit's Monte Carlo 466 core-s against 600. 42 of the 102 parameters were retained. The 16-point
decks of the retained parameters took 673 core-s of the 948, and the screening 275.

The CI profile was also run once as a score at base seed 47000, with kit samples from seed 84000 (a copy of
``vemta.toml`` with ``sigma_seed = 84000``, run with ``--seed 47000``). There the two-parameter model had failed
CLK to Q_N cell_rise at (0.13 ns, 0.09 pF) by +17.6 %. The three-parameter model passes all sixteen comparisons,
and the nearest its bound is that same table at +6.9 %, 0.46 of the bound. A score gates nothing, and no table
missed.

CI budget
---------

The CI profile's budget in core-seconds, with the stage costs that the CI-profile run behind
``reports/devices.md`` and ``reports/sigma.md`` recorded on 2 jobs, while other simulations shared the 8-core
machine. ``vemta.toml`` holds each budget, and each stage
writes its cost to the run manifest.

.. list-table::
   :header-rows: 1

   * - stage
     - budget
     - measured
   * - device Monte Carlo, 200 decks
     - 2400
     - 2649
   * - nominal tables
     - 1000
     - 984
   * - sensitivity sigma
     - 700
     - 948
   * - kit Monte Carlo for sigma, 200 samples at two points
     - 600
     - 466
   * - AOCV
     - 700
     - not built
   * - signoff, OpenSTA, Yosys, fault copies, tests
     - 600
     - not measured by stage
   * - total
     - 6000 (50 min on 2 cores)
     -

A clean-clone run of ``.ci/run`` pinned to 2 cores of an otherwise idle machine measured the devices at 1689,
the nominal tables at 725, the sensitivity at 756 and the kit's Monte Carlo at 358 core-s, and ended in 36
minutes. The sensitivity stage stays over its budget, and its row stands on the pending list. With the secant
search, a clean-clone run at commit 2d129b7 on 2 cores of an otherwise idle machine measured the devices at
2096, the nominal tables at 620 (searches of 735 transients, where halving took 1118), the sensitivity at 1050
and the kit's Monte Carlo at 423 core-s, and ended in 44 minutes. Its device stage, which did not change, took
a quarter longer than in the run before, so its core-seconds are not comparable with that run's.

With the refined constraint grids and the proof, a clean-clone run at commit b0f4bab, pinned to 2 cores while
another run of ``.ci/run`` and a 4-job characterisation used the other six, measured the devices at 1934, the
nominal tables at 1771 (974 s), the sensitivity at 908, the kit's Monte Carlo at 394 and the proof at 149
core-s, and ended in 52 minutes 48 seconds, within the hour that CI is given. The nominal tables are 1.8 times
their budget, and their row stands on the pending list.

With the quiet energy windows, a clean-clone run at commit b03fcd0, pinned to 2 cores while niced full-profile
characterisations used every core at a lower priority, measured the devices at 1014, the nominal tables at 988
(573 s), the sensitivity at 597, the kit's Monte Carlo at 270 and the proof at 77 core-s, and ended in 32
minutes 50 seconds. The nominal tables came under their budget in this one run only, so their row stays.

Full profile
------------

The full profile builds its library one part at a time. ``make full-cells CELLS=... CORNERS=...`` runs
``vemta run --profile full --cells ... --corners ...``, which characterises the named cells at the named corners,
computes their sigma with 800 kit samples at four judged points and the model's own 200 samples through the
rewriter, and writes one fragment a cell and corner, ``lib/CORNER/CELL.lib``, a complete library of that cell.
``vemta verify`` judges each fragment, and ``vemta report`` writes ``lib/CORNER/CELL.md`` beside it with both
sigma methods, the gate and the cost. ``vemta liberty`` then assembles ``lib/CORNER.lib`` from every fragment of
the corner (``vemta/assemble.py``). Fragments must share their header apart from templates. Two templates of the
same grid become one, and a name that two fragments give to different grids is renamed in the second, with its
tables. ``vemta proof`` judges the named cells' tables off the grid and assembles the library again without
those that missed (Proof off the grid). The target then runs the sigma gate on every fragment of the corner and
``signoff run signoff/lib.toml`` on the assembled library, keeps signoff's verdict in ``lib/signoff-lib.txt``,
and writes ``lib/CORNER.md`` (``vemta report --library``) with each cell's counts, its kit median and largest
nominal error from signoff's run, its sigma gate and its cost. Without ``--cells`` and ``--corners`` the full
profile's cell stages stop, and ``make full`` runs its device stages alone. The run manifest keeps the runs of
every part, so the costs of cells built in separate invocations stay together.

The full profile differs from the CI profile in five settings. Its LVF tables take every slew of the delay
tables (``lvf_slews = "whole"``), because on four slews the last interval ran from 0.33 to 2.51 ns. The
inverter's tables take every load as well (``lvf_whole_loads``), because at low_1p08V_m40C its fall_transition
sigma bends between 0.0648 and 0.3 pF. On four loads the written table read 26.9 ps at (1.9 ns, 0.24 pF), where
the model at the point gave 23.7 ps and the kit's samples 22.9 ps, +17.6 % +/- 2.9 % and past the gate. On ten
loads it lies at +5.4 %. The inverter's sensitivity pass costs 20 to 26 core-s, so the other cells keep four loads.
Its searches run at a largest step of 0.01 ns (``search_step``). It judges a fourth point, (2.0 ns, 0.002 pF).
The model's own Monte Carlo runs 200 samples, which still tell an excess of 15 % from none, where 800 cost as
much as the kit's samples. It is a second check that gates nothing, so it runs at slow_1p08V_125C only
(``model_corners``), and the sigma record of any other corner says so.

``vemta liberty`` writes the sigma summary ``lib/CORNER/CELL.sigma.json`` beside each fragment for the audit,
and the library report lists every LVF table, written or left out, with its comparison nearest the bound and
that comparison's standard error.

The eight cells of the profile were built at slow_1p08V_125C from the committed full-profile fit of the
three-parameter model (520 samples, seeds 20000 to 20519), with kit samples from seed 72000, and rebuilt with the
secant search by ``make full-cells`` at commit 0f1961d. They were run again with the fourth judged point, by
``make full-cells`` runs whose code is that of commit 12c9128, in which only the peak point's decks, the
inverter's ten-load grid and the reports were new. The figures below are from those runs
(``lib/slow_1p08V_125C.md``) and from ``signoff run signoff/lib.toml`` on both assembled libraries (signoff 1.6c,
``lib/signoff-lib.txt``).

.. list-table::
   :header-rows: 1

   * - cell
     - kit median
     - LVF tables written
     - cost (core-s)
   * - sg13g2_dfrbp_1
     - 1.66 %
     - 8 of 8
     - 7692
   * - sg13g2_dfrbp_2
     - 2.49 %
     - 8 of 8
     - 10497
   * - sg13g2_dfrbpq_1
     - 1.25 %
     - 4 of 4
     - 7249
   * - sg13g2_dfrbpq_2
     - 2.43 %
     - 4 of 4
     - 7712
   * - sg13g2_sdfbbp_1
     - 1.66 %
     - 8 of 8
     - 14135
   * - sg13g2_dlhq_1
     - 1.07 %
     - 4 of 4
     - 4059
   * - sg13g2_slgcp_1
     - 1.85 %
     - 4 of 4
     - 2825
   * - sg13g2_inv_1
     - 4.21 %
     - 4 of 4
     - 592


signoff ends SIGNOFF PASS on both corners: liberty 72 of 72, logic 44 of 44, arcs 597 of 597, and a kit median
of 1.95 % over the slow library (bound 10 %). Among the points that signoff simulated at the slow corner, the
largest difference of a table from ngspice is -2.4 % (sg13g2_dlhq_1 D to Q fall delay). All 44 LVF tables are
written, and their 176 comparisons at four points pass the sigma gate. The one nearest its bound is
sg13g2_dlhq_1 GATE to Q cell_fall at (1.9 ns, 0.24 pF), +9.1 % with a standard error of 2.7 %, 0.61 of the bound.
At the peak point the nearest is sg13g2_dfrbpq_1 CLK to Q cell_rise, +7.5 % +/- 2.7 %, 0.50 of the bound. With
ten loads the inverter's cell_fall at (1.9 ns, 0.24 pF) moved from +11.5 % to +8.0 %. The 16 tables that the
two-parameter model missed by +15.1 % to +33.6 % pass: sg13g2_dfrbp_1 CLK to Q rise_transition at
(1.9 ns, 0.24 pF) lies at -1.8 % (+23.7 % before) and its cell_rise there at +7.2 % (+15.1 %).

Characterisation and sensitivity of the eight cells took 20658 core-s against the corner's budget of 15000
(``budget_corner``). Characterisation took 7459 core-s in the run at 0f1961d, on 8 jobs while nothing else ran on
the 8-core machine. The sensitivity pass took 13197, of which the run at 0f1961d measured 12711 for the grid and
the three judged points, and it sets the miss. Its screening, every transistor's three perturbations at the
fastest and the slowest grid point, took 1986 core-s. The retained perturbations at the other 26 grid points and
the three judged points took 10725 (9009 transients). The peak point and the inverter's ten loads added 486.
The kit's 800 samples at four points cost 26935 core-s, of which the peak point took 7896, and the
model's own 200 samples 7168, of which it took 2054.

The sensitivity pass is unchanged, because no cheaper screening that was measured keeps the retained set. Two
were computed from the screening results of the run before, with a script outside the repository:

- Holding the beta and length perturbations of each transistor whose gate offset carries less than 1e-4 of a
  screening point's variance holds 26 of the 684 perturbations and no retained one, which saves under 1 % of
  the stage. At 1e-3 it holds 94 and drops 4 retained ones. The gate offset is no sign of an idle transistor: a
  held width or length perturbation carried up to 0.67 % of a point's variance.
- Screening at the fastest point alone misses 1 to 3 retained perturbations of each flop, and at the slowest
  alone 6 to 41.

The screening is 16 % of the stage, so even a screening that cost nothing would leave the corner over its
budget. The miss stands on ``signoff/pending`` (``vemta:budget:corner``). Every LVF sigma and every retained set
of the flops equals the run at 0f1961d, because their sensitivity decks are the same. At the mean of all four
parts, 6845 core-s a cell, the whole library, eight cells at seven corners, would take about 106 core-hours,
13 hours on 8 cores.

Low corner
----------

low_1p08V_m40C is the cold end of the team's low supply: the typical process section ``mos_tt`` at 1.08 V and
-40 C, with the ``typ`` header's thresholds, units and templates. The kit ships no library there, so signoff
judges its liberty, logic and arcs and compares no kit median (``unlike_kit`` in ``signoff/lib.toml``). -40 C is
the edge of the fitted model's range. The device runs list three misses there, in dIoff and in the direct fit of
dIdlin, and the library report names them beside the LVF tables. The applied model predicts dVth, dIdlin and
dIdsat at the held-out geometry and -40 C within 2.9 % (``reports/devices-full.md``), and the kit's Monte Carlo
judges every table at the four points. The kit's samples take the same seeds, 72000 to 72799, at every corner,
so each sample of ``mos_tt_mismatch`` is the same draw of the devices at each low corner.

The eight cells were characterised into the build's cache ahead of this part, and ``make full-cells``, run
with the code of commit 12c9128, took every one of the 1757 characterisation decks from that cache and made
their sigma, libraries and reports (``lib/low_1p08V_m40C.md``). Every template axis kept the shipped indices and
gained loads between 0.0038 and 0.0122 pF on the clock arcs where the midpoint check asked. The inverter's slew axis gained 0.0381 and 0.0576 ns, because its midpoints missed linear
interpolation by up to 6.1 % on the slew axis and 13.5 % on the load axis. The scan flop's SET_B arcs gained five
loads, 0.0038 to 0.0178 pF.

.. list-table::
   :header-rows: 1

   * - cell
     - largest against ngspice
     - LVF tables written
     - cost (core-s)
   * - sg13g2_dfrbp_1
     - -1.2 %
     - 8 of 8
     - 6992
   * - sg13g2_dfrbp_2
     - -1.3 %
     - 8 of 8
     - 8935
   * - sg13g2_dfrbpq_1
     - -0.6 %
     - 4 of 4
     - 6228
   * - sg13g2_dfrbpq_2
     - -0.7 %
     - 4 of 4
     - 7187
   * - sg13g2_sdfbbp_1
     - -1.2 %
     - 8 of 8
     - 14390
   * - sg13g2_dlhq_1
     - +1.9 %
     - 4 of 4
     - 3724
   * - sg13g2_slgcp_1
     - -1.8 %
     - 4 of 4
     - 2689
   * - sg13g2_inv_1
     - -2.2 %
     - 4 of 4
     - 486

All 44 LVF tables are written, and their 176 comparisons pass the sigma gate. The one nearest its bound is
sg13g2_inv_1 A to Y cell_fall at (1.9 ns, 0.24 pF), +11.2 % with a standard error of 2.8 %, 0.74 of the bound,
and at the peak point sg13g2_inv_1 A to Y rise_transition, +13.0 % +/- 2.8 %, 0.54 of the bound. Characterisation
took 9582 core-s (1387 s on 8 jobs) and the sensitivity pass 12425, 22006 against the budget of 15000, so the
corner misses it as the slow one does (``vemta:budget:corner``). The kit's samples at four points cost 28626
core-s.

low_1p08V_125C is the hot end of the same range, ``mos_tt`` at 1.08 V and 125 C, with the same header, the same
kit seeds and the same four judged points. 125 C is one of the fit's own temperatures, so no device miss is named
beside its tables. ``make full-cells`` built all eight cells with the code of commit 2b0304e, in which the leakage's
operating point holds only the nets at a logic level (Measurements). A first attempt stopped on that state of
sg13g2_dfrbp_1, and its 1080 core-s of characterisation decks, run while the unit tests ran beside the 8 jobs,
were taken from the cache. The figures below are from ``lib/low_1p08V_125C.md`` and from
``signoff run signoff/lib.toml`` on the three assembled libraries (signoff 1.6c, ``lib/signoff-lib.txt``), which
ended SIGNOFF PASS: liberty 108 of 108, logic 66 of 66, arcs 897 of 897. Once the proof had left its misses out
(Proof off the grid), the same run ends SIGNOFF PASS with arcs 726 of 726, and notes the arcs left out.

.. list-table::
   :header-rows: 1

   * - cell
     - largest against ngspice
     - LVF tables written
     - cost (core-s)
   * - sg13g2_dfrbp_1
     - -1.3 %
     - 8 of 8
     - 5293
   * - sg13g2_dfrbp_2
     - -1.0 %
     - 8 of 8
     - 6616
   * - sg13g2_dfrbpq_1
     - +1.5 %
     - 4 of 4
     - 4384
   * - sg13g2_dfrbpq_2
     - -0.6 %
     - 4 of 4
     - 5028
   * - sg13g2_sdfbbp_1
     - +0.8 %
     - 8 of 8
     - 9860
   * - sg13g2_dlhq_1
     - -2.1 %
     - 4 of 4
     - 2621
   * - sg13g2_slgcp_1
     - -0.4 %
     - 4 of 4
     - 1942
   * - sg13g2_inv_1
     - -0.5 %
     - 4 of 4
     - 404

All 44 LVF tables are written, and their 176 comparisons pass the sigma gate. The one nearest its bound is
sg13g2_dfrbp_2 CLK to Q_N rise_transition at (1.9 ns, 0.24 pF), -9.7 %, 0.65 of the bound. Characterisation took
6669 core-s (803 s on 8 jobs, at a load average of 0.4 to 5.8 on the 8-core machine) and the sensitivity pass
9300 (at 5.8 to 8.2, which counts the run's own 8 jobs), 15969 against the budget of 15000. The corner misses it
by 969 core-s (``vemta:budget:corner``), less than the other two. At 1.08 V the cells are faster at 125 C than at
-40 C (sg13g2_dfrbp_1 CLK to Q rise 195 against 206 ps at the fastest grid point, 1.58 against 1.73 ns at the
slowest), which may account for part of that. The cost of a transient at the two corners was not compared. The kit's samples at four points cost 20179 core-s.

Audit
-----

``make audit`` runs ``vemta audit``, which reads the committed library of each corner at the team's 1.08 V
supply (slow_1p08V_125C and the four low corners, ``[audit]`` in ``vemta.toml``) and the sigma summary beside
each cell's fragment, and writes ``reports/audit.md``. It simulates nothing. sigma/mean is taken at every point
of each LVF table, with sigma from the ocv table and the mean from the nominal table of the same arc at the same
slew and load, both scaled by the library's units. An LVF index that the nominal table lacks is an error, and
no mean is interpolated.

A table holds a high-spread finding where sigma/mean lies above 5 % at a grid point, and exactly 5 % is none.
For each cell, arc and table the report gives the largest sigma/mean and where it lies, the grid points above
5 % with the span of their slews and loads, and the transistors that carry the variance there: the three largest
of the sensitivity model at the largest point, and every transistor among the three largest at any point above
the limit. A transistor's share is the sum of the shares of its gate offset, beta and length perturbations in
the retained variance of the point. Each row names the run of its summary.

``vemta liberty`` writes the summary ``lib/CORNER/CELL.sigma.json`` from the cell's sigma record. It holds the
transistor shares at every grid point, the kit's Monte Carlo at the judged points, and each table left out with
its reason and its sensitivity sigma. For a table left out the finding comes from the kit's Monte Carlo at the
judged points, and the rest of the grid is reported as not determined, with the region of the sensitivity
table over the nominal table as a bound that is no better than the model which missed the gate. The audit is
then not clean.

On the three built corners (``reports/audit.md``, from ``make audit`` on the committed libraries), every delay
table's sigma/mean is largest at the slowest clock slew and the lightest load, 2.5074 ns and 0.001 pF, and no
transition table reaches 5 %. 18 of the 44 tables of slow_1p08V_125C, 21 of the 44 of low_1p08V_m40C and 22 of
the 44 of low_1p08V_125C hold a finding. The four reset flops and the latch lie above 5 % at 2.5074 ns only,
from 0.001 pF up to 0.0234 pF at the slow corner (5.1 to 6.1 %), up to 0.0648 pF at -40 C (5.5 to 6.4 %) and up
to 0.0648 pF (0.108 pF on sg13g2_dfrbpq_2) at 125 C (5.7 to 7.1 %). There the nmos of the clock or enable input
inverter (X5 of sg13g2_dfrbp_1, whose gate is CLK) carries 93 to 99 % of the variance, so the input stage, not
the output stage, sets the spread. On the typical process at 1.08 V the largest sigma/mean of every delay table
of the eight cells is higher at 125 C than at -40 C, by 0.1 to 14.3 points, as the written tables give it and
with no standard error. sg13g2_sdfbbp_1 stays at or below 4.98 % at the slow corner and reaches 5.35 % at
-40 C and 5.63 % at 125 C. The clock gate's CLK to GCLK rise reaches 8.7 to 9.0 % at the first two corners and
10.2 % at 125 C, from a clock slew of 0.6408 ns. The inverter's fall delay reaches 15.3 % (slow) and 14.0 %
(-40 C), and at 125 C its rise delay reaches 26.0 % and its fall delay 18.7 %.

Drive swap
~~~~~~~~~~

For each point of a finding of sg13g2_dfrbp_1 and sg13g2_dfrbpq_1, the audit reads the same arc of the kit's
drive-2 cell (sg13g2_dfrbp_2 and sg13g2_dfrbpq_2, ``swaps`` in ``[audit]``) at the same corner, slew and load.
The two cells' LVF load axes differ (0.0122 pF of sg13g2_dfrbp_1 against 0.0234 pF of sg13g2_dfrbp_2), so the
drive-2 cell's ocv_sigma table and its nominal table are each interpolated bilinearly at the finding's point, as
OpenSTA interpolates them, and never extrapolated. The swap clears the point where that sigma/mean is 5 % or
less. The kit has no other drive of sg13g2_sdfbbp_1, sg13g2_dlhq_1 or sg13g2_slgcp_1, nor a drive above 2 of the
two flops, and the report says "no drive-strength variant in the kit clears it" for each of their findings. A test
reads the kit's cell netlist and checks that list. The findings of the two cells outside S3.1, sg13g2_dfrbpq_2 and
sg13g2_inv_1, are reported without a swap.

On the three built corners the swap clears 1 of the 38 points of findings that it judges: sg13g2_dfrbp_1 CLK to
Q cell_rise at 2.5074 ns and 0.0122 pF at the slow corner, where sg13g2_dfrbp_2 reads 4.99 % against 5.27 %. At
the other 37 the drive-2 cell stays above 5 %, 5.1 to 6.8 %, and at 13 of them its sigma/mean is higher than the
drive-1 cell's. At every point the clock input inverter's nmos carries 91 to 99 % of the variance in both cells
(X5 of sg13g2_dfrbp_1 and sg13g2_dfrbpq_1, X8 of sg13g2_dfrbp_2, X9 of sg13g2_dfrbpq_2, each with its gate on
CLK). That inverter is the same in both drives, a 0.74 um nmos and a 1.12 um pmos, so the swap does not reach the
transistor that sets the spread.

For every point of a swap the report names the transistors that carry the variance in both cells, at the
finding's grid point of the cell and at the drive-2 cell's grid point that weighs most in the interpolation, each
with its polarity, gate and drain. These come from ``lib/transistors.json``, which ``make transistors`` writes
with ``vemta transistors`` from the extracted cells (``vemta/transistors.py``). A drive-2 cell, table, summary or
transistor that is missing fails the audit. A drive-2 table left out of the library leaves the swap not
determined and the audit not clean.

The audit fails when a required cell (the six cells of S3.1), one of its LVF arcs, a written table or a
corner's library is absent, or when a summary is missing or garbled, and the report lists each absence at its
top. It exits 0 only when clean. ``tests/test_audit.py`` runs it on small libraries in ``tests/cases/audit``:
a table exactly at 5 % and one just above it, two arcs with unequal peaks in both orders, a left-out table, a
missing corner, cell, LVF arc, library, summary and written table, and garbled summaries, each with its expected
result. One sigma/mean is compared with a hand calculation from the written tables, 0.0123 ns over 0.246 ns, in
a nanosecond and a picosecond library. The swap runs on a case of its own in ``tests/cases/swap``, whose drive-2
cell has other slew and load axes: a drive-2 value exactly at 5 % and one just above, a point off the drive-2
grid in both axes and one in the last interval of both, each against a bilinear hand calculation, the largest
point in either order, a missing drive-2 cell, summary or table, a drive-2 table left out, a finding with no
variant, and a missing or garbled transistor list. The same test file audits the committed libraries, compares
the result with the committed report, and checks one swap figure of the slow corner by hand from the two written
tables (sg13g2_dfrbp_2 at 2.5074 ns and 0.0122 pF, midway between its loads 0.001 and 0.0234 pF:
0.04147105 / 0.83053 = 4.99 %).

POCV in OpenSTA
---------------

``vemta/tcl/pocv.tcl`` sets ``sta_pocv_mode`` to ``normal`` before ``read_liberty`` (in OpenSTA 3.1 here,
changing it after a timing update aborts in malloc), times the mapped shift register, and reports each arc's
mean and sigma with ``report_edges -report_variance`` and ``report_slews -report_variance``. ``tests/test_sta.py``
asserts that the sigma of the launching CLK to Q arc equals the bilinear interpolation of the ocv tables at its
slew and load, to 2e-6 ns, that the mean still equals the NLDM table, and that the path delay is the mean plus or
minus three sigmas. A library without LVF gives zero sigma, and a late-only table fails the check. The check runs
on a library written from a made-up sigma record in ``tests/cases/liberty``, whose table corners all differ, and
on the committed ``lib/ci`` library. At 0.3 ns and 0.03 pF OpenSTA gives the committed CLK to Q rise 486.6 ps
with a sigma of 9.0 ps.

Limits
------

- Constraints pass while CLK to Q is pushed out by less than 10 % against the delay at the far end of the
  search. The kit's definition is not published, and the median of the constraints against the kit is 25 % on
  the refined grids (22 % on the 4 x 4 grid).
- The constraint and pulse-width tables of the three committed corners lie on refined grids (``make
  constraints``), but for sg13g2_dfrbpq_1 at low_1p08V_125C. There the characterisation's own check of one hold
  point failed (1.6 ps against 1.55 ps), so the cell keeps its 4 x 4 grid at 2 ps with pulse widths at one slew,
  and the proof left its setup of D and its pulse widths out.
- Refinement probes every interval of the constraint grids for two rounds, and the points that the second
  round adds are not probed again. The eight hold cases at (0.25 ns, 0.8 ns) lie within 1.9 ps of the proof's
  searches on the rebuilt tables. At (0.33 ns, 0.8 ns), inside the halves that the second round made, the hold
  rise of D of sg13g2_dfrbp_1 and sg13g2_dfrbp_2 at low_1p08V_m40C is written 2.7 and 3.0 ps below the proof's
  search (two proof cases), and both tables are left out.
- The committed corners' constraints were searched at a largest step of 10 ps. At the proof's first point the
  hold of D of sg13g2_dfrbpq_1 and sg13g2_dfrbpq_2 at low_1p08V_m40C is written 2.3 and 2.7 ps below the
  proof's search at 2.5 ps, and both tables are left out. A finer step for the full profile waits for the
  corners to be characterised again (pending row ``vemta:step:full``).
- The proof judges three constraint points a table, not every interval, and each power table at one point.
- An asynchronous arc's power table holds, at each grid point, the side state of the longest delay. Where two
  states are about as slow and draw different energies, the table between grid points mixes them, and the
  proof, which takes the slowest state at its own point, finds the RESET_B to Q_N rise power of sg13g2_dfrbp_2
  and sg13g2_sdfbbp_1 6 to 13 % off at some corners.
- A pin's capacitance is written from one state, and in other states it differs by up to 73 % (the clock gate's
  GATE at low_1p08V_125C), which one Liberty value cannot follow.
- A capacitance sweep's operating points start from the state's nets, but an operating point has no history, and
  at a latch it may land on the other level. The measured state is judged even so, because the
  characterisation's transient kept the outputs there.
- Each output pin carries the whole energy of a clock event, as signoff's energy check expects. A tool that
  adds the Q and Q_N groups counts it twice.
- Capacitance is measured in one side state per pin at the fastest slew, and rise and fall are equal.
- The constraint grids grow where they bend, so a cell's characterisation costs more than on the 4 x 4 grid (in
  the CI profile 1771 and 1865 core-s in two clean-clone runs of ``.ci/run``, against 542 to 620 before).
- The characterize stage took 1005 core-s on 6 parallel jobs against its budget of 1000 in one run, and 950 in
  another, while other runs shared the machine.
- An energy window's ends are judged quiet over the 0.5 ns before each, so a tail that decays more slowly than
  that and stays under 0.5 % of the energy there is not seen.
- The sensitivity model is linear, and beta carries the kit's width draw beside its factuo draw.
- The left-out parameters' variance is known only at the two screening points, and it is not added to the
  tables.
- The CI gate judges two points at fast clock slews. The slow-slew region, where sigma/mean exceeds 5 %, is
  judged only in the full profile, at (1.9 ns, 0.24 pF) and (2.0 ns, 0.002 pF).
- The omissions of ``[[sigma.omit]]`` are set by hand from a run of ``vemta verify`` on every table (a copy of
  ``vemta.toml`` without the full profile's entries), so a new cell or corner needs that run before its fragment
  is final.
- Only slow_1p08V_125C, low_1p08V_m40C and low_1p08V_125C are built. low_1p08V_27C and low_1p08V_75C have no
  library, so the audit fails, and its trend rule is not built.
- The swap's verdict is read from the written tables, whose sigma the gate holds within 15 % of the kit's
  samples. The one point that it clears, at 4.99 % against the limit of 5 %, is not decided by that accuracy.
- The swap compares the two cells at the same input slew. The drive-2 cell's CLK pin capacitance, and the clock
  slew that it gives its driver, are not taken into account.
- The drive-2 cell's transistors are named at its grid point that weighs most in the interpolation, not
  interpolated between grid points.
- The audit takes the LVF arcs that a cell must carry from the cell's sigma summary, which the sigma stage
  writes from the cell's plan. An arc that the plan itself left out would not be seen as absent.
- A transistor's share in the audit is its share of the retained sensitivity variance. The perturbations not
  retained are not counted, and each fragment report gives their share at the two screening points.
- The audit names the profile and the fragment report of each table's run, not a commit.
