Design review
=============

The design has been read three times. The plan was reviewed before design
work by readers who had only the specification, the plan and the limits
file, and who worked concrete cases by hand (R1 to R8, then cases 9 to 12
from a second reading). The first whole circuit was reviewed with its
netlists, its benches and a whole sign-off run on the schematic, with
operating points and dc sweeps at the corners (R9 to R19). The parts that
changed after that were read again, with cases worked by hand and checked
by scratch decks on the schematic (C1 to C10). Each table keeps the
finding, what was done about it and the run that covers it.

Unless a row says otherwise, a figure named "sign-off run" comes from the
whole ``signoff run signoff/gorse_trip.toml`` at commit 051fccc, which
simulates the drawn core from its extracted layout and the bias, gain
stage and output buffer from their schematics. In that run the trim, trip
and drift benches cap the time step at 5 ns (C1).

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 33 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The search judged the trip with every load a diode, so the stage
       after the loads decided it, while the judged midpoint (hysteresis
       on) was decided by the latch. The trimmed offset would miss 1 mV.
     - high
     - The search runs with hysteresis off, and the gain stage compares
       the same two loads at the same density in both modes (see the
       gain stage below), so only the hysteresis slices differ. The
       midpoint shift is up to 0.66 mV over 48 samples (slow_cold, sign-off run), against a 0.3 mV budget, and open (C3).
     - trim bench prints ``midpoint_shift_mv`` per sample; row
       offset_trimmed
   * - R2
     - Loads and M1:M2 sized for matching put picofarads on ib and vr,
       and the delay ran to microseconds.
     - high
     - Loads and M1:M2 (20 um by 1 um in ten fingers) are sized for
       speed, because the trim removes their static mismatch. The trip
       bench finds the hysteresis-off trip with a ``.dc`` sweep and the
       hysteresis-on trips from a 0.5 mV/us triangle. The trim and drift
       benches read trips from ramps at 1 and 2 mV/us, and a run at half
       those rates moved them by under 0.02 mV in the trim bench's offsets and under 0.04 mV in the drift bench's. The hysteresis moved by 0.25 mV, so the hysteresis-on trips are now read at 0.1 mV/us (doc/notes/ramp-rate.md).
     - delay at every corner and three codes; trip bench
   * - R3
     - Search steps of 500 ns read the last bits before they had settled,
       so the residual reached 2.5 LSB.
     - high
     - The search clock is 5 us. The search takes 8 clocks after start.
     - function bench at every corner; offset_trimmed at three processes;
       logic testbench with offsets at odd quarter-LSB points
   * - R4
     - A large overdrive at slow_cold starved the follower, put M1 in
       deep triode and reversed the decision, and the pair drew unbounded
       current.
     - high
     - A current-comparing floor on vr bounds M1 and M2: one finger of
       M1 is compared with a reference unit, and a follower supplies vr
       once the finger outruns it. The series PMOS limiter's gate is on
       inn, so it holds d2 near v1 and no longer caps ia by itself; the
       floor's bound on M2 does. M1 stays at 10.1 to 11.4 uA tripped
       (operating points at inp 0.6 V, schematic).
     - function bench with inp at 0.6 V and 0.9 V at every corner; power
       300 mV past the trip in both directions; floor_phase_margin
   * - R5
     - Full scale to v1 compresses (ln(1 + It/I4) / (gm/ID)), and a
       keep-if-unchanged search left up to one LSB of residual.
     - medium
     - Full scale is 63.5 units, 0.487 to 0.502 of I4 (operating-point
       table, schematic), and a half unit is added with the final code
       in the sign's direction.
     - trim_range_up and trim_range_down at every corner; offset_trimmed
   * - R6
     - M1 had no headroom at slow_cold with inp above the trip.
     - medium
     - M3 and M4 at low inversion and M1 in weak inversion. The gm/ID
       sweep (doc/notes/gmid.md) gives the VSG figures. At slow_cold and
       code +63, vdd - v1 is 0.289 V against a saturation voltage of
       0.107 V (scratch operating point, schematic).
     - function bench case inp 25 mV above the trip at slow_cold;
       offset_over_temperature
   * - R7
     - The CPU estimate for CI was half counted.
     - medium
     - Hysteresis-off figures from ``.dc`` sweeps; transients only for
       the search and hysteresis-on trips. The drift bench reloads the
       code instead of searching again at each extreme.
     - wall time of the whole CI run, given in the closing record of each CI run
   * - R8
     - The v1 pole is near 19 MHz with the n-well, and the kit extracts
       no n-well capacitance.
     - low
     - 40 fF of n-well estimate on v1 at the top level, outside the core.
     - loop_phase_margin at every corner and three codes
   * - 9
     - The half unit moved the trial levels with the final ones, so the
       search could stop almost one LSB short.
     - medium
     - trim_search holds the half unit off during the sign and bit trials
       and turns it on with the final code.
     - logic testbench; offset_trimmed
   * - 10
     - Load mismatch spreads the hysteresis: the rising and falling trips
       depend on opposite load ratios. The nominal trip rows never see
       it.
     - medium
     - The hysteresis is set by slices of the loads' own fingers (see
       R10). The project row hysteresis_mismatch reads the hysteresis of
       every trim sample: 9.50 to 11.55 mV over 48 samples (sign-off run).
     - row hysteresis_mismatch (trim bench)
   * - 11
     - A search at each power-up, at whatever temperature, replaces the
       27 C trim that the drift row assumes.
     - medium
     - trim_search has load and code_in, which restore a stored code with
       hysteresis on and done high. The search is meant to run once at
       27 C.
     - drift bench: search at 27 C and 1.2 V, then reset and load at the
       four supply and temperature extremes in the same run
   * - 12
     - The trimmed offset and the delay are binding on the extracted
       core, but the plan's analog configuration had one unnamed row.
     - medium
     - The core is drawn (layout/core.tcl). signoff/core.toml holds it to
       the kit's DRC deck, an LVS match and its own half_unit_ratio row,
       and signoff/gorse_trip.toml names its layout, so every row of the
       whole circuit, offset_trimmed and delay among them, simulates the
       extracted core.
     - ``signoff run signoff/core.toml``; every row of the sign-off run

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 33 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R9
     - The trim step grew 1.65 times from 27 C to 125 C at tt, so a
       sample trimmed by 15 codes missed by 5.2 mV hot.
     - high
     - Every current of the bias, the fold and the DAC is built from
       whole units at matched drain voltages, and the DAC unit is a PMOS
       source, 1/51 of a 1 uA feeder (doc/notes/trim_dac-tracking.md).
       The step follows 1/(gm/ID of M4) within 0.7% at -40 and 125 C for
       tt, ss and ff, except -2.0% at ff and 125 C (operating-point
       table, schematic). offset_over_temperature: at most 1.97 mV over 48 runs (slow_cold, sample 7, code -15, CI run of commit 913462b, drift bench at 3 ns steps, C1).
     - offset_over_temperature at tt, ss and ff; ``make optable``
   * - R10
     - The latch's trips followed a load leaving saturation, so the
       hysteresis spanned 6.0 to 16.2 mV and the midpoint shift reached
       0.95 mV.
     - high
     - The gain stage was redesigned from a written analysis
       (doc/notes/gain_stage-latch.md): every trip is a ratio of load
       fingers at equal gate and drain voltages, so the falling side is
       saturated at the trip by construction. Hysteresis 6.8 to 14.8 mV at codes 0, -63 and +63 at five corners (sign-off run);
       hysteresis_mismatch 9.50 to 11.55 mV over 48 samples (sign-off run); midpoint shift up to 0.66 mV over 48 samples (slow_cold, sign-off run), against a 0.3 mV budget, and open (C3).
     - hysteresis at five corners and three codes; hysteresis_mismatch
       and offset_trimmed over 48 samples
   * - R11
     - The drift row ran at tt only.
     - medium
     - The locked row runs at typical, slow_cold and fast_hot, with the
       search at 27 C and 1.2 V.
     - offset_over_temperature, 48 runs
   * - R12
     - The vr floor is a feedback loop with no stability bench.
     - medium
     - The floor bench opens vr in both tripped states at codes 0, -63
       and +63 and reads its return ratio. Project row
       floor_phase_margin: 58.1 to 71.1 deg at five corners (sign-off run), with every operating point started in the tripped-low state (doc/notes/floor-operating-point.md).
     - floor_phase_margin at five corners
   * - R13
     - Power margin was thin in the tripped state.
     - low
     - The floor bounds M1 and M2 at 10.1 to 11.4 uA tripped, and the
       bias draws 1 uA less. Power 37.9 uW at typical (sign-off run).
     - power
   * - R14
     - Dead measurement code, a constant figure and a false size comment.
     - low
     - trips, decisions, delay, average and worst were removed from
       benches/lib/measure.tcl with their tests. The drift bench prints
       no constant and still fails a run whose phases differ in the
       reference diode's width. The DAC's size comments were rewritten
       from the operating-point table.
     - reading of measure.tcl, drift.tcl and trim_dac.sp
   * - R15
     - Codes that steer to ia starved the latch hot (no hysteresis from
       code -40 at fast_hot).
     - high
     - Full scale is near 0.5 I4 at every corner, so code -63 leaves the
       latch I3 - It = 1.25 to 1.31 uA (operating-point table). The trip,
       delay and loop benches read codes 0, -63 and +63, each value
       under its figure's name.
     - hysteresis, delay and loop_phase_margin at three codes and five
       corners
   * - R16
     - The drift bench stored a code the search would not find, because
       its ramp started before the last bit.
     - high
     - The ramp starts 20 us after the search's last clock, the run
       fails if done is not high before it, and the stored code is
       printed. Its codes are those of the trim bench for the same
       samples.
     - offset_over_temperature; ``code`` in the drift and trim logs
   * - R17
     - The half unit was 0.63 to 0.79 of an LSB.
     - medium
     - Two unit fingers in series at the same gate. 0.493 to 0.501 of
       the unit (operating-point table, schematic); half_unit_ratio
       0.493 to 0.524 on the extracted core (signoff/core.toml at commit a12b84d).
     - half_unit_ratio (signoff/core.toml); operating-point table
   * - R18
     - At large positive codes the vr floor's clamp took the mirror loop
       at slow_cold.
     - medium
     - The floor compares a finger of M1 with a reference unit, so it
       acts only when M1 carries ten units, and it has no level shift.
       At balance its follower carries no current at every code and
       corner of the operating-point table.
     - loop_phase_margin at three codes; floor_phase_margin;
       operating-point table
   * - R19
     - M5 was in triode hot, which was most of I3's fall.
     - medium
     - d3 now follows vbn. The lowest margins are 89 mV for M5 and
       80 mV for Ib (ff, 125 C) and 88 mV for Mcg (ss, -40 C), and I3
       moves 2.502 to 2.578 uA over the table (schematic).
     - operating-point table; offset_over_temperature

Architecture changes since the review
-------------------------------------

These changes came from simulation and were read again against every
finding above.

Trim DAC. The unit is a PMOS source finger, and every bit is steered to
the sum node or dumped, never switched off, because an off NMOS leaked half
a unit per micron at ff and 125 C and moved the code-zero trip by 12.5 mV.
The sum goes to ia or v1 through transmission gates. The DAC draws its full
scale at all times.

Bias. The reference current runs through four Mcg units and then the
reference diode, so vcg and vbn come straight from the reference. The first
bias made vbp and vcg from each other, which had a second state with no
current at slow_cold (doc/notes/bias-dead-state.md). The reference input
now sits at vcg, 0.24 V below vdd at slow_cold, so the chip's reference
source needs that compliance.

Input stage. The floor compares currents (R4, R18), and the limiter's gate
is on inn, which removed an 8.2 mV systematic offset of a fixed gate line.

Gain stage. The specification asks for a gain stage whose cross-coupled
load sets the hysteresis, with a static pin that disables it. The gain
stage keeps that structure in function, not in devices. Its two loads
share one gate line, which switches join to the winning node, so the
winning load is a diode and the losing load copies it, and a pair of small
slices of the same fingers is enabled by the decision. That positive
feedback through the loads sets the hysteresis, and hyst_en is a static
pin that turns both slices on and holds the gate line on ia. There are no
cross-coupled NMOS devices. Kit sweeps showed that such a latch is set by
how far the losing diode conducts and by output conductance, which move
with corner, and that at ff and 125 C no long NMOS stays saturated at the
trip (doc/notes/gain_stage-latch.md). With the gate line every trip is a
ratio of finger counts. A Schmitt trigger on the stage's own output drives
the switches.

Loop bench. The decision path has its own supply in the loop bench, because
at full-scale codes the unbalanced pair passes part of the probe's signal
to the latch, whose supply current reached the mirror loop through the
harness's supply resistance (doc/notes/input_stage-loop-full-scale-codes.md).
The floor bench reads the tripped states, where the decision path sits at a
rail.

Review of the changed parts
---------------------------

Cases were worked by hand from the device sizes and the kit figures, and
checked with scratch decks on the schematic without mismatch, one
simulator at a time. Extracted figures in this table come from the whole
sign-off run at commit 1bcc042.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 33 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The Schmitt trigger's edge stopped transients with "timestep too
       small": a plain ramp at ss, 27 C and 1.2 V, code zero, at the
       rising trip; 4 of 48 trim runs; the trip bench at fast_cold and
       at two crossings; the drift bench at typical, sample 12.
     - high
     - Partly mended. The runs that stop end with every node NaN, so an
       iterate reaches a bias where the kit's MOS model returns NaN; the
       device is not isolated. Options of the simulator, 20 fF on the
       trigger's internal nodes and a select driven by current
       comparators did not remove the stops on a scratch deck (80 runs
       each). Steps of at most 5 ns removed them in all 21 stopping runs
       (doc/notes/gain_stage-schmitt-timestep.md). The trim, trip and
       drift benches now cap the step at 5 ns, which takes each run about
       2.8 times as long. In the sign-off run every trim and trip run
       finished, and the drift run of typical sample 8 stopped at 5 ns.
       That run finished from its own deck at 4 ns and at 3 ns, so the
       drift bench now caps the step at 3 ns. In the CI run of commit
       913462b all 48 drift runs finished, and offset_over_temperature
       was met with at most 1.97 mV (slow_cold, sample 7). The cause was
       found later, and the caps now stand only where they are needed
       (R21 below).
     - every trim and drift sample and the trip bench at every corner
       and crossing
   * - C2
     - M3 and M4 (12 um) and the limiter (24 um) were written as single
       fingers, outside the model's width range, so the schematic
       limiter had a third of the drawn one's strength and M1:M2 erred
       by -0.2% to -1.0%.
     - medium
     - Written with four fingers as drawn, and the gm/ID sweep splits M1
       into its ten fingers (doc/notes/input_stage-single-finger-width.md).
       The sign-off rows simulate the extracted core and were not
       affected.
     - LVS of the core; ``make gmid``; ``make optable``
   * - C3
     - The midpoint shift reached 0.675 mV at slow_cold, sample 2
       (sign-off run at 1bcc042), more than twice its 0.3 mV budget,
       with a mean that moves with process.
     - medium
     - Out of reach with this latch, after three slice changes
       (doc/notes/gain_stage-midpoint-shift.md). Slices of the loads' own
       0.15 um fingers take the process out of the mean but keep a sigma
       of 0.18 mV (static dc sweeps, ss, 16 seeds). Slices of 16 times
       the area at 16 and 24 um cut the sigma to 0.064 mV but moved the
       mean to +0.57 mV and the hysteresis to 16.4 mV (trim bench,
       slow_cold, 16 samples). The sigma follows the square root of the
       area of every load and slice, and the budget needs about three
       times the present area, beyond the gain stage's node capacitance.
       The present slices stay, and midpoint_shift stays in
       signoff/pending with 0.66 mV. offset_trimmed is met with it.
     - midpoint_shift_mv per trim sample; offset_trimmed
   * - C4
     - The drift row passed on 16 samples, but for the largest codes the
       drift is 0.30 to 0.32 of the correction, so a sample at 4 sigma
       (about 25 codes) would drift about 3.2 mV (hand).
     - medium
     - The DAC tracks within 0.6% on both signs without mismatch
       (scratch deck, tt), so the cause is the gain stage's loads, whose
       share of the untrimmed offset is larger than planned and does not
       follow the step. The offset budget (doc/notes/offset-budget.md) gives the gain stage 1.69 mV of the 2.38 mV untrimmed sigma at 27 C, and 0.67 mV of sigma left after a 27 C trim at 125 C. A drift run with 64 samples has not been made.
     - offset_over_temperature; doc/notes/offset-budget.md
   * - C5
     - With hysteresis off the gain stage still has a dead band hot:
       0.35 mV at code zero and 0.76 mV at code -63 at fast_hot, at most
       0.07 mV at 27 C. The conducting select switch passes 5 to 6.5 nA
       of gate current that follows the decision.
     - low
     - No change. The search runs at 27 C, where the band is under
       0.1 mV. The band is stated in the gain stage note, and a
       hysteresis-off trip taken hot must be the mean of an up and a
       down sweep.
     - offset_trimmed
   * - C6
     - The reference input sits 0.24 V below vdd at slow_cold, and the
       benches' ideal reference source cannot show a source that leaves
       saturation.
     - low
     - The compliance is stated in doc/notes/bias-dead-state.md and in
       the README's port table.
     - reading
   * - C7
     - The specification asks for a cross-coupled load, which the gain
       stage no longer has.
     - low
     - Recorded above under the gain stage, with its reason.
     - reading
   * - C8
     - Notes, pending, README and this table lagged the circuit.
     - low
     - The tracking note, the gm/ID note, the operating-point table,
       signoff/pending, the README and this table were brought to the
       present circuit.
     - reading
   * - C9
     - Neither circuit fault was caught once the core was drawn.
       sign_steering_swapped patched the schematic DAC, which the trip
       bench no longer simulates, and with slice_enable_swapped the trip
       bench stopped on its slow-ramp check, giving no value instead of
       a failing one (sign-off run).
     - medium
     - The steering fault is planted in the drawing script and rebuilds
       the layout. The trip bench runs its triangle again with the slow
       parts starting 10 mV before the hysteresis-off trip when a trip
       lies outside them, and prints the hysteresis as read
       (doc/notes/planted-faults-extracted-core.md).
     - the faults of signoff/gorse_trip.toml
   * - C10
     - The loop bench found no operating point at slow_mos_fast_passives
       (make crossings).
     - low
     - The bench starts its sweep with out low, the one state at its
       first point (doc/notes/loop-operating-point.md).
     - ``make crossings``

Review of the drawn core
------------------------

The drawn core was read with its extracted netlist and a whole sign-off
run on the clean clone of commit bfea7f4 (R20 to R22). The fourth row was
found while the transients were shortened. Figures named "CI run" in this
table come from the CI run of commit d3d92bc.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 33 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R20
     - Hysteresis over mismatch is read only at 27 C and near code zero,
       so a sample held at +63 at slow_hot could sit about 2 sigma under
       16 mV.
     - low
     - No change to the rows. The slices did not change, so the
       hysteresis was not re-centred. The drift bench now prints each
       sample's hysteresis at its own code at the four extremes of
       supply and temperature (hysteresis_*_mv), which gives that spread.
     - hysteresis at three codes and five corners; hysteresis_mismatch;
       the drift bench's hysteresis figures
   * - R21
     - The simulator stop is numerical and sets the cost of sign-off.
     - high
     - Found and not removed. Voltage probes on every node show the
       Newton iteration of a 100 ns step running away across the
       comparator's fold until the models return NaN, after which no
       smaller step converges (doc/notes/gain_stage-schmitt-timestep.md).
       The bench reference as a PMOS mirror, 20 fF on the trigger's
       inner nodes and the bias without its rhigh filters each left 8 to
       14 of 48 uncapped trim runs stopping, and the slices switched at
       their gates 3 of the first 7. The caps stay only on the transients that read
       hysteresis-on trips and on the searches, which are now short.
     - every trim, drift and trip run of the sign-off run (CI run of
       commit d3d92bc: none stopped); a second draw of samples
       (``--seed 2``): all 48 drift runs finished, and one of 48 trim
       runs stopped in its window pass at 5 ns, so the stop stays open
   * - R22
     - Hysteresis-on trips are read at a rate that only the hysteresis
       needs.
     - medium
     - The trim and trip benches find both trips on a 2 mV/us triangle,
       then read them in 0.1 mV/us windows of 2.8 mV placed at those
       trips. The drift bench reads midpoints only and runs at 2 mV/us
       over 12 mV either side. The new readings agree with the capped
       ones on the 16 slow_cold samples (doc/notes/ramp-rate.md).
     - offset_trimmed; hysteresis_mismatch; hysteresis; ramp-rate note
   * - C11
     - The drift bench read its four extreme phases with hysteresis off.
       After a reset inside one ngspice run the search model keeps its
       state, and hyst_en, high before and after, makes no event, so its
       bridge stayed at 0 V while done and the code reached theirs. The
       extreme offsets were hysteresis-off trips, up to the midpoint
       shift away from the specification's midpoint.
     - high
     - Each phase is now a new ngspice run on the same netlist and seed
       (the same mismatch sample, checked by the reference diode's drawn
       width), whose search model starts from its reset state. The bench
       prints each phase's hysteresis enable, and the drift measurement
       fails a phase read with it below half the supply. The trim
       bench's window pass on the loaded code runs the same way.
     - offset_over_temperature; tests/measure_test.tcl
       (drift_hysteresis_off)
