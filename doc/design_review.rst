Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the limits file, and who worked concrete cases
by hand. A second reading of the plan against the specification added
cases 9 to 12. Nothing in either reading was simulated. The table keeps
each finding, what was done about it and the run that covers it. Where a
fix changed after the first circuits were simulated, the row says so.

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
     - hyst_en moves a slice of the cross-coupled loads to diode
       connection (cross-to-diode ratio 1.033 plus the slice's 0.1 on,
       about 0.94 off), so the loads decide in both modes. Simulation
       showed that more than the slice differs between the modes: the
       worst midpoint shift is 0.95 mV over 48 samples (fast_hot, whole
       sign-off run, schematic), not
       0.3 mV. Open, listed in pending.
     - trim bench prints ``midpoint_shift_mv`` per sample; row
       offset_trimmed
   * - R2
     - Loads and M1:M2 sized for matching put picofarads on ib and vr,
       and the delay ran to microseconds.
     - high
     - Loads (1 um by 4 um units) and M1:M2 (20 um by 1 um) are sized for
       speed, because the trim removes their static mismatch. Trips come
       from ``.dc`` sweeps in the trip bench. The trim and drift benches
       read hysteresis-on trips from ramps at 1 and 2 mV/us. A
       rate-halving run of those ramps has not been made yet.
     - delay at every corner; trip bench (``.dc``)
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
     - A floor on vr bounds M1 and M2, and a series PMOS limiter on M2
       bounds ia. The limiter's gate follows inn rather than a fixed bias
       line, because the fixed line left M2 at the edge of saturation and
       gave an 8.2 mV systematic offset (dc sweep at typical, schematic;
       see the note on the limiter).
     - function bench with inp at 0.6 V and 0.9 V at every corner; power
       300 mV past the trip in both directions
   * - R5
     - Full scale to v1 compresses (ln(1 + It/I4) / (gm/ID)), and a
       keep-if-unchanged search left up to one LSB of residual.
     - medium
     - Full scale about 1.3 uA (about 0.55 I4, operating point at
       typical, schematic), and a half
       unit added with the final code in the sign's direction.
     - trim_range_up and trim_range_down at every corner; offset_trimmed
   * - R6
     - M1 had no headroom at slow_cold with inp above the trip.
     - medium
     - M3 and M4 at low inversion and M1 in weak inversion. The gm/ID
       sweep (doc/notes/gmid.md) gives the VSG figures.
     - function bench case inp 25 mV above the trip at slow_cold;
       offset_over_temperature
   * - R7
     - The CPU estimate for CI was half counted.
     - medium
     - Hysteresis-off figures from ``.dc`` sweeps; transients only for
       the search and hysteresis-on trips. The drift bench reloads the
       code instead of searching again at each extreme.
     - wall time of the first whole CI run
   * - R8
     - The v1 pole is near 19 MHz with the n-well, and the kit extracts
       no n-well capacitance.
     - low
     - 40 fF of n-well estimate on v1 at the top level, outside the core.
     - loop_phase_margin at every corner
   * - 9
     - The half unit moved the trial levels with the final ones, so the
       search could stop almost one LSB short.
     - medium
     - Already handled: trim_search holds the half unit off during the
       sign and bit trials and turns it on with the final code.
     - logic testbench; offset_trimmed
   * - 10
     - Load mismatch spreads the hysteresis: the rising and falling trips
       depend on opposite cross-to-diode ratios. The nominal trip rows
       never see it.
     - medium
     - Still open. A project row, hysteresis_mismatch, reads the
       hysteresis of every trim sample. Over 48 samples it spans 10.3
       to 19.6 mV (whole sign-off run, schematic), so it stays in
       pending.
     - row hysteresis_mismatch (trim bench)
   * - 11
     - A search at each power-up, at whatever temperature, replaces the
       27 C trim that the drift row assumes.
     - medium
     - Fixed: trim_search has load and code_in, which restore a stored
       code with hysteresis on and done high. The search is meant to run
       once at 27 C.
     - drift bench: search at 27 C and 1.2 V, then reset and load at the
       four supply and temperature extremes in the same run
   * - 12
     - The trimmed offset and the delay are binding on the extracted
       core, but the plan's analog configuration had one unnamed row.
     - medium
     - Not built yet. The analog configuration for the drawn core must
       hold both rows: trimmed offset over three processes with 16
       samples, and delay at all five corners. Listed in pending.
     - signoff/core.toml, when the core is drawn

Architecture changes since the review
-------------------------------------

Two changes came from simulation and were checked against the findings
above.

The limiter's fixed gate line (vlim) is gone, and the bias block has no
limiter devices. The limiter's gate is on inn. This keeps the R4 bound on
ia and removes a systematic offset.

The trim DAC no longer switches its sinks off. At ff and 125 C an off NMOS
leaks half a unit per micron, which moved the code-zero trip by 12.5 mV
(dc sweep at fast_hot, schematic).
Every bit's current is steered to the sum node or dumped to vdd, so the
DAC draws its full scale (about 1.3 uA) at all times. Power stays under
its limit (43.8 uW worst at typical, power bench in the whole sign-off
run, schematic).
