=========================
shim-bias design review
=========================

The architecture of shim-bias was reviewed before design work by working
concrete cases through it at the worst corner. A second review later read
the architecture and the specification again, and a third read the first
cut of the circuit and ran it beyond the project's own benches. A fourth
read the plan of the second release, with its regulated-cascode outputs and
NMOS sink bank, a fifth read the first release and measured it beyond its
benches, and a sixth did the same with the regulated outputs. Every finding is listed below with its failing case, its
severity, the fix, the test or run that covers it and its status. A status
names the run that gave its figure. `signoff run` means `signoff run
signoff/shim_bias.toml` with the drawn blocks extracted from their layouts
(capacitance only) and the remaining banks as schematics, which sign-off
reports as "on the schematic" because some blocks are schematics. Up to
commit 1ac4a8c the drawn blocks were shim_startup, shim_core and
shim_cascode, and from commit 963a98d shim_rcbank as well. The core's own configuration
(`signoff run signoff/shim_core.toml`) extracts shim_core with wire
resistance.

1 First review
==============

The first review found the eleven faults below. Each fix is part of the
first cut of the circuit, and R1 and R2 were changed again by C4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 14 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A diode-connected pull-up lifts the kick gate K only to about 0.5 V at
       ss_cold and sf_cold, below the threshold of MNK, so the core does not
       start or restart when cold.
     - blocks startup_time, enable_restart
     - MPU had its gate on NG, so that K rose to VDD while the core was off.
       Since C4 the gates are on VSS, which also takes K to VDD.
     - startup and enable benches at every corner, 40-sample start-up set
     - Met in the first release. Start-up 0.388 us at ss_cold and
       0.386 us at sf_cold, restart 1.056 us and 0.979 us, and 0.248 us to
       0.267 us over the 40 samples (`signoff run`). With the start-up block
       of E8, start-up 4.50 us at ss_cold and 3.72 us at sf_cold, restart
       3.08 us and 2.48 us, and 3.37 us to 4.21 us over the 40 samples
       (`signoff run`, commit 8b453d8, blocks 1 to 3 extracted).
   * - R2
     - A single 0.42/20 pull-up with VSG = VDD idles at 0.6 uA to 0.75 uA
       at ff_hot and fs_hot.
     - blocks startup_current
     - First two 0.42/20 devices in series with the gate on NG. Since C4
       four 0.42/20 devices in series with the gates on VSS.
     - startup_current at every corner, 105 C
     - Met in the first release, 0.205 uA at ff_hot and 0.199 uA at fs_hot,
       0.5 uA allowed (`signoff run`). The PG sense of E8 raised it to
       0.338 uA at ff_hot and 105 C on the schematic, above the 0.3 uA
       budget of the architecture. `signoff run`, commit 8b453d8 gives 0.339 uA at
       ff_hot and 0.309 uA at fs_hot, 105 C (blocks 1 to 3 extracted).
   * - R3
     - A kick left partly on drains PG through MPA and is invisible on the
       start-up block's own supply.
     - risks startup_current
     - shim_bias_split brings out VDDSU and VSSSU, and the figure is the
       larger of the two ammeters. MNS held K low in the first release.
       Since E8 an inverter driven from a sense of PG holds it.
     - startup bench, kick_released row
     - Met in the first release, K at 16.3 mV at worst (fs_hot, -40 C) with
       50 mV allowed (`signoff run`). With the start-up block of E8 K sits
       far below 1 mV on the schematic, and at 3.1e-5 mV at worst (fs_hot,
       105 C) in `signoff run`, commit 8b453d8.
   * - R4
     - A core resting at zero passes the benches, because a 1 pA final value
       is crossed during the ramp.
     - risks startup_time, enable_restart, shutdown_output, supply_power
     - Every deck checks that each output runs inside its window and has
       settled before it prints, or prints a failing value. t90 is the last
       upward crossing. The window is 1 uA to 50 uA since C1.
     - planted fault with the kick gate tied to VSS, caught by startup_time
     - Met. The fault, now in the schematic and the layout of the start-up
       block, is caught (`signoff run`, faults check).
   * - R5
     - MN2's drain follows VDD, and the core passes 2% to 3% of supply
       dependence to the outputs.
     - blocks line_regulation
     - MNC2 cascodes MN2 with its gate on NC, I·RN above NG.
     - line bench at every corner, drain-sensitivity row of shim_core
     - Met. 0.128% at sf_cold, 0.095% at tt and at most 0.131% at any corner
       (`signoff run`). The core alone moves by 0.032% to 0.077% over
       0.36 V of drain (`signoff run signoff/shim_core.toml`, extracted with
       capacitance only and again with wire resistance).
   * - R6
     - I·RC is proportional to absolute temperature and cascode body effect
       adds more, so the mirror sits at its saturation edge when cold.
     - risks output_compliance, line_regulation
     - Cascodes in source-tied wells at a quarter of the mirror's current
       density.
     - compliance bench at every corner, runs at codes 0 and 31
     - Met. Compliance 0.041% at sf_cold and at most 0.046% at any corner or
       trimmed code (`signoff run`). At codes 0 and 31, every corner and
       both temperature ends it is 0.017% to 0.059% (`make range-ends`,
       extracted).
   * - R7
     - A mirror of W/L = 40 and WL = 1000 um² gives 1.46% against the 1.5%
       limit.
     - risks output_mismatch
     - Mirror devices of 360/6 (2160 um²), output cascodes of 120/0.5.
     - mismatch bench, 40 samples
     - Met. 1.00% at 3 sigma (`signoff run`).
   * - R8
     - The headroom table mixed device sizes and left 0.01 V at sf_cold.
     - risks every row at sf_cold
     - Mirror W/L of 60, and the input branch budgeted at the current the
       core carries at -40 C.
     - every row at sf_cold, headroom bench
     - Met. At sf_cold and 1.62 V the slack on MNC2 is 148 mV at code 16
       (headroom bench in `signoff run`, reported row).
   * - R9
     - A 2.5% to 3.5% step and a range of about 40% cannot both hold with
       RS = R0 + (31 - code)·Ru.
     - risks trimmed_accuracy
     - The needed range is only -15% to +17%. Segments of 2^i unit
       resistors, R0 = 25 Ru (design notes, section 1.3).
     - trim bench at every corner, tcltest cases of the trim procedure
     - Met. Worst trimmed error 1.45% at ss_cold (`signoff run`). The step
       over codes 8 to 22 is 2.38% to 3.64%, just outside its budget at
       both ends.
   * - R10
     - The switch on-resistance is worst at fs_hot swept to 1.62 V, not at
       sf_cold.
     - minor
     - Switches of 120/0.15 with 12 fingers, about 10 Ohm on at that point.
     - line bench at fs_hot
     - Met. 0.084% at fs_hot (`signoff run`).
   * - R11
     - A command bench that starts ngspice for every code adds about 630
       starts to sign-off.
     - risks CI time
     - The trim bench runs its whole code sweep in one ngspice process.
     - wall time printed by CI
     - Met. The model bench also runs its fit, comparison and model in
       five ngspice processes for each corner. The whole sign-off run of
       shim_bias.toml, model and stretch rows included, took 6.0 minutes on
       8 cores (`signoff run`).

2 Second review
===============

The second review added three cases. Each is kept as a row of
signoff/shim_bias.toml or as an entry of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 14 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - With slow PMOS and high resistors at 1.62 V and 105 C, trimmed to
       code 21, the resistor drops grow with temperature and could push the
       NMOS devices of the input branch out of saturation. No binding row
       ran that point.
     - risks line_regulation, output_compliance
     - None needed in the circuit, because RC is about 12 kOhm rather than
       20 kOhm. Line and compliance rows also run ss_cold and sf_cold
       at 105 C and the trimmed code.
     - line_regulation_trimmed_high_res, output_compliance_trimmed_high_res,
       input_branch_slack_trimmed
     - Met. Line at most 0.147% and compliance at most 0.035% over those
       rows (`signoff run`).
   * - S2
     - Line, compliance, start-up and restart ran only at code 16, never at
       the code a trimmed part uses.
     - risks line_regulation, output_compliance, startup_time,
       enable_restart
     - Those rows are repeated at the codes the trim bench picks, 21 for
       high resistors and 10 for low resistors. The codes must follow the
       trim bench whenever the core changes, and the trim bench still picks
       them.
     - the rows named \*_trimmed_high_res and \*_trimmed_low_res
     - Met. The least slack is 107 mV on MNC2 at sf_cold, -40 C and
       code 21, and line over those rows is at most 0.147% (`signoff run`).
   * - S3
     - No configuration ran the whole reference with blocks 1 to 3
       extracted together, so parasitics of two drawn blocks could add up
       unseen.
     - risks trimmed_accuracy, output_compliance, line_regulation,
       model_agreement
     - The three drawn blocks have layout keys in signoff/shim_bias.toml,
       so every bench, the trim bench included, runs their extracted
       netlists with the schematic shim_outbank, and a missing layout
       fails the run.
     - every row of `signoff run`
     - Met. model_agreement, whose fit and comparison both run the
       extracted blocks, is at most 0.526% at fs_hot (`signoff run`).

3 Review of the first cut
=========================

The third review read the first cut and its CI run, and ran start-up over
200 mismatch samples, the ends of the trim range, slow supply ramps, supply
dips, the core's closed-loop response and the trim procedure on sweeps of
its own. It found the six faults below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 14 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - The running check refused outputs outside 5 uA to 15 uA, but the
       reference runs from 4.8 uA (code 0, -40 C, high resistors) to
       25.7 uA (code 31, fs_hot, 105 C), so the ends of the trim range
       could not be measured.
     - risks every row at the range ends
     - The window is 1 uA to 50 uA, with the reason beside it in
       benches/settled.inc.
     - line and compliance at codes 0 and 31, every corner, both
       temperature ends (`make range-ends`)
     - Met. Every output ran inside the window, from 4.79 uA to 25.7 uA.
       Compliance is at most 0.059% and line at most 1.08% (ff_hot,
       code 31, 105 C) against 2% (`make range-ends`, extracted).
   * - C2
     - At tt, ss_cold and sf_cold every kick_mv was below 1 mV, so a run
       of those corners reported kick_released as not measured.
     - minor
     - kick_mv in the startup bench's as_printed.
     - startup bench at tt
     - Met. kick_released was measured at every corner, 8.96 mV to
       10.04 mV at tt, in the first release (`signoff run`). The start-up
       block of E8 holds K far below 1 mV, and kick_mv stays in as_printed,
       so the figure is still read.
   * - C3
     - The trim procedure returned code 0 or 31 without a word when the
       target lay outside the sweep or the sweep was flat, and read a
       cut-off last line as 1.32 A.
     - risks trimmed_accuracy in production test
     - A sweep that moves by less than 1% and a target outside the sweep
       are refused as out of trim range, and a current above 1 mA as
       garbled. The trim bench prints its failing figure for a part out of
       range.
     - tcltest cases of the trim procedure
     - Met. Eleven new cases (out of range above and below, a falling
       sweep, a flat sweep, targets at and just past both ends, a cut-off
       last line, a garbled current in a list and 1 mA itself), all
       passing (`make unit`).
   * - C4
     - After a 20 us supply dip to about 0.95 V, NG kept about 0.5 V, MNS
       stayed partly on and MPU charged K with a few nA, so the outputs took
       11 us to 16 us to recover at ss_cold and sf_cold.
     - risks start-up in the field
     - MPU is four 0.42/20 devices with their gates on VSS and MNS was 2/2,
       after three recorded attempts (design notes, section 1.7). Since E8
       a sense of PG replaces MNS (design notes, section 1.11).
     - brownout bench and brownout_recovery row, every corner, fifteen
       depths from 0 V to 1.5 V
     - Met in the first release, 3.55 us at worst (ss_cold, 1.07 V), with
       startup_current at most 0.205 uA (`signoff run`). With the start-up
       block of E8, 4.47 us at worst on the schematic (sf_cold, 1.07 V) and
       6.29 us (sf_cold, 1.07 V) in `signoff run`, commit 8b453d8, extracted.
   * - C5
     - The beta multiplier's loop stability was not shown.
     - minor
     - Loop bench that injects current into NG and into PG and reads the
       peaking of each node's response.
     - loop_peaking row, every corner at -40 C and 105 C
     - Met. 0 dB at every point, 1 dB allowed (`signoff run`).
   * - C6
     - The crossings that the specification's ranges allow had not been
       run.
     - risks every row
     - Function and start-up benches at 40 crossing corners, outside CI.
     - `make crossings`, design notes section 4.4
     - Met. The reference runs and every start-up row holds at every
       crossing (`make crossings`, extracted).

4 Review of the second-release plan
===================================

The fourth review read the plan of the second release in the architecture,
section 11, against the specification and the built first release. It found
the four faults below, and the plan was fixed. shim_rcbank and
shim_sinkbank are built as schematics and take part in `signoff run`, and
neither block is drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 14 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The plan's 173 uW at tt and 1.8 V left out the 40 uA that four sink
       loads draw if they hang on the same supply. With them the supply
       power was 245 uW against 230 uW.
     - blocks supply_power
     - Sink input branch at 2.5 uA and each amplifier at 1 uA, budgeted at
       152.5 uW at the VDD pin and 224.5 uW with the sink loads' supply
       counted. Each amplifier of shim_rcbank draws 2 x I/20, 1.00 uA at
       tt and code 16.
     - power bench printing both figures
     - Met. With both banks in place `signoff run`, commit 1ac4a8c, gives
       152.7 uW at the VDD pin (supply_power) and 225.0 uW with the sink
       loads' supply counted (project row supply_power_with_sinks, at
       most 230 uW), both at tt with blocks 1 to 3 extracted. The sink
       bank draws 2.5 uA at tt.
   * - D2
     - A pfet diode load holds a sink at VDD - VSG(p), about 0.40 V at
       sf_cold and 1.62 V, below the planned window start of 0.6 V, so the
       benches would read a sink at its knee.
     - blocks the sinks' rows
     - In the plan: a sink window from 0.35 V to VDD - 0.2 V, a knee budget
       of 0.25 V at -40 C and pfet_01v8 diodes of 100/2 as bench sink
       loads.
     - compliance bench on the sinks from 0.35 V, sink_knee reported at
       -40 C
     - Met. The compliance bench sweeps each sink from 0.35 V to
       VDD - 0.2 V with a pfet_01v8 100/2 diode on every other sink, and
       output_compliance reads at most 0.205% (fs_hot, code 10, -40 C).
       sink_knee reads 0.122 V to 0.130 V at -40 C and 0.178 V to
       0.191 V at 105 C, every corner (`signoff run`, commit 1ac4a8c,
       blocks 1 to 3 extracted).
   * - D3
     - The amplifier must pull the cascode gate to about 0.30 V at sf_cold,
       1.62 V and code 21. A folded stage whose NMOS cascodes are biased
       from NG alone bottoms out near 0.8 V, where IRC collapses.
     - blocks IRC1, IRC2 at the slow corners
     - The NMOS cascodes of each folded-cascode amplifier (4/0.5, low
       current density) take their gate from NC, and MPCRk is
       20 x 12/0.5, twice MPCA. At sf_cold and code 21 G1 sits at 0.331 V
       with every device at least 0.115 V above saturation (design notes,
       section 4.9).
     - rows rc_compliance_trimmed_high_res (ss_cold and sf_cold, code 21,
       -40 C and 105 C) and rc_compliance at every corner
     - Met on the schematic: 1.41e-5 % at ss_cold and 1.12e-5 % at
       sf_cold, code 21, against 0.01% (design notes 4.9, schematics of
       all five blocks). `signoff run`, commit 8b453d8 gives 1.41e-5 % at ss_cold
       and 1.14e-5 % at sf_cold, blocks 1 to 3 extracted.
   * - D4
     - shim_cascode drew the same common-centroid 360/6 pair in 7,369 um²,
       so two copies, two amplifiers and the EN holds cannot fit in
       7,000 um².
     - blocks the area row when drawn
     - Budgets of 9,500 um² for shim_rcbank and 8,000 um² for
       shim_sinkbank, whose quarter-size input branch frees room.
     - area row of each block's analog configuration
     - Met. shim_rcbank is drawn in 9,109.8 um² against its 9,500 um²
       budget (`signoff run signoff/shim_rcbank.toml`). shim_sinkbank is
       not drawn yet.

5 Review of the first release
=============================

The fifth review read the first release (blocks 1 to 3 drawn, the model and
the datasheet) and measured it beyond the project's own benches. It opened
the layouts, computed centroids and return paths from the GDS, estimated
wire resistance from the kit's sheet values, held the model against the
extracted transistors outside its fit, fed the trim procedure sweeps of its
own and read start-up for overshoot and settling. It found the nine faults
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 14 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - The foot of RS, the low side of S0 and the source of MN1 reached
       the VSS pin only through the tap rings' local interconnect, about
       2.8 kOhm and 2.9 kOhm against an Ru of about 195 Ohm. Code 16 then
       gave 7.9 uA instead of 10.0 uA at tt and 15 of the 31 steps fell.
       Extraction with capacitance only could not see it.
     - blocks typical_output and the trim law on silicon
     - Every return in metal, with a metal2 trunk to the VSS pin, rings
       strapped in metal1 and vias of at least two by two cuts (design
       notes 2.7 and 2.11). The core's configuration extracts with wire
       resistance, with the hand calculation of each return path in
       design notes 2.7.
     - row trim_step of the core's configuration (every step from code 0
       to 22 between 1.5% and 4.5%), extracted with wire resistance, with
       trim_step_top, current_code0, current_code16 and current_code31
       reported
     - Met for codes 0 to 22: 1.83% to 3.88% at every corner, and 9.77 uA
       at code 16 and tt against 10.01 uA on the schematic (`signoff run
       signoff/shim_core.toml`, extracted with wire resistance). The steps
       above code 22 are reported, not gated, at 3.48% to 5.36%. With
       R0 = 25 Ru and the core's law of about RS^-1.19 the top steps reach
       4.7% to 5.4%, above 4.5%, even on the schematic (4.99% at most
       there), and a larger R0 would move code 16 away from 10 uA
       (design notes 3.12).
   * - E2
     - The README and the datasheet say the RS segments are interdigitated
       about the centre, but bit 2 sat 3.1 um to one side, bit 1 3.1 um to
       the other and bit 0 in the array's bottom row, and the array has no
       dummy rows above or below.
     - minor (a claim not backed)
     - Bits 2 and 1 shared between columns 7 and 8 about the centre. Bit 0
       is a single unit and sits on a unit next to the centre. No dummy
       rows were added (design notes 2.8).
     - `make centroids`, recorded in design notes 4.8
     - Met for bits 4 to 1, each at the centre, and R0 within 0.14 um of
       it. R00 sits 3.105 um off the centre in x and 3.415 um in y. The claim in
       the README and the datasheet must name R00 and the missing dummy
       rows. Both now do.
   * - E3
     - The blocks' pins sit inside them on inner layers with no edge
       rails, and the VDD of shim_cascode comes through a 0.5 um metal1
       ring. A drawn bank drawing 40 uA through it would shift the copies'
       sources against MPA by about 0.2%.
     - risks the drawn second-release blocks
     - Edge pins and rails on each drawn block, and a VDD feed to the
       mirror sources that carries no other block's current.
     - step 6 (drawing the new blocks)
     - Met for every drawn block. shim_startup, shim_core, shim_cascode and
       shim_rcbank have their pins on metal2 or metal3 at the outline and
       rails along their edges, and the cascode's VDD rail feeds MPA and
       MPB alone. Extracted with wire resistance (tt, 10 uA a branch) every
       source of MPA and MPB sits at most 23 uV below the VDD pin, 0.011%
       of the mirror's VDS, and the copies of shim_rcbank at most 21 uV
       (design notes 2.18 and 2.20).
   * - E4
     - The model had no supply floor. At 1.30 V it gave 10.0 uA where the
       transistors give 9.11 uA (tt) and 7.08 uA for 5.26 uA (ss_cold), at
       0.5 V it sourced 9.98 uA, and near 0 V it sank current from an
       output.
     - misleads a system designer at power-up and brown-out
     - A supply floor fitted at each fit temperature from codes 0 and 31,
       and a headroom rounded so that no output sinks current (design
       notes 5.5 to 5.7).
     - `make model-checks` at 1.0 V, 1.3 V and 1.45 V at tt and ss_cold,
       and a model-only DC sweep from 0 V, recorded in design notes 4.7
     - Met. Within 1.5% of the transistors down to 1.30 V (9.20 uA for
       9.11 uA at tt, 5.34 uA for 5.26 uA at ss_cold, code 16), within a
       factor of 2 at 1.00 V, and no output below +1.5e-28 A from 0 V to
       1.98 V (`make model-checks`, model against extracted). The
       datasheet's model section must give the valid supply range:
       its section 6 states it.
   * - E5
     - The knee was fitted at one point (27 C, code 16). Beyond
       VDD - 0.6 V the model was high by 8.8% at VDD - 0.1 V (fs_hot,
       105 C, code 29) and low by 11.6% at VDD - 0.05 V (ss_cold).
     - misleads beyond the window
     - The knee x / (1 + x^n)^(1/n), fitted at each fit temperature and
       at codes 0 and 31, with a scale that follows the current (design
       notes 5.8 and 5.9).
     - `make model-checks` at VDD - 0.15 V and VDD - 0.05 V, recorded in
       design notes 4.7
     - Met. At most 0.36% off at VDD - 0.15 V and 0.90% at VDD - 0.05 V,
       at codes 0, 16, 29 and 31 and both supply ends (`make
       model-checks`, model against extracted). Closer to the rail the
       model runs low, by about 6% at VDD - 0.025 V (schematic windows,
       design notes 5.8).
   * - E6
     - The model stopped with "timestep too small" when several trim bits
       switched on one 100 ns edge through 1 kOhm (codes 29 to 16, 31 to
       0), where the transistors simulate.
     - blocks a user's transient
     - The core law settles over 20 ns through a ddt term on the core
       node, and the trim pins switch over a width of 0.1 V (design notes
       5.10).
     - model transient of those code changes in `make model-checks`,
       recorded in design notes 4.7
     - Met. The transient through codes 29, 16, 31 and 0 runs to the end
       at every corner (`make model-checks`, model only).
   * - E7
     - The trim procedure checked the target only against the sweep's
       lowest and highest current, so a dead code 0, a runaway code 31, a
       glitch row at the target, a falling sweep and a bit-reversed sweep
       passed, and a tie of 9.7 uA and 10.3 uA picked the upper code.
     - risks trimmed_accuracy in production test
     - Sweeps outside the running window of 1 uA to 50 uA or not rising at
       every code are refused, ties are compared with a tolerance of
       1e-6 %, and the chosen code's neighbours must bracket the target
       (design notes 3.13).
     - tcltest cases trim-dead-code, trim-runaway-code, trim-glitch,
       trim-falling, trim-bit-reversed, trim-tie-rounded,
       trim-window-edges and trim-equal-neighbours
     - Met. Every case passes, 165 passed and none failed in the unit
       tests (`tclsh tests/all.tcl`).
   * - E8
     - Start-up overshot. The outputs peaked at 97.5 uA (ss_cold, 9.7
       times final) and 91.5 uA (tt) just after the ramp and settled
       within 1% only 3.7 us and 2.6 us after it.
     - risks the receiver's loads at power-up and after EN
     - The kick is released by a sense of PG (MPS against a mirror of the
       MPU chain's current, with an inverter on K) and MNK is 0.42/1,
       after three recorded attempts (design notes 1.11).
     - project rows startup_peak, restart_peak and startup_settling at
       every corner, -40 C and 105 C, and at the trimmed codes
     - Met on the schematic: peak 1.00 after the ramp and after EN,
       settling at most 5.90 us (start-up and enable benches, four
       outputs). `signoff run`, commit 8b453d8 gives a worst startup_peak of 1.85 and
       restart_peak of 1.91 (ff_hot, code 10, -40 C) and startup_settling
       of 6.66 us (ss_cold, -40 C) over all six outputs, blocks 1 to 3
       extracted. The start-up block's idle
       current rose to 0.338 uA at ff_hot and 105 C (schematic), above the
       0.3 uA budget and inside the 0.5 uA limit.
   * - E9
     - The datasheet had no absolute-maximum section, no load condition,
       supply power at tt only and no EN and TRIM input levels, two corner
       labels were wrong (input_branch_slack is sf_cold, the untrimmed low
       end is ss_cold), and rows named `signoff run` without the commit.
     - minor
     - Add those sections and correct the labels in the datasheet.
     - read in review
     - Done in the datasheet's sections 3, 4 and 5.

6 Review of the regulated outputs
=================================

The sixth review read the release with IRC1 and IRC2 and the repairs of
the fifth, ran it beyond its benches (the regulated bank's devices at five
corners, output steps, supply ramps, start-up in 300 mismatch samples,
start-up and restart in 40 samples at ff_hot and fs_hot, the spread over
all six sourcing outputs and the trim procedure fed sweeps of its own), and
found the six faults below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 14 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - The trim procedure took a sweep that rose by 1.3% a code from 4 uA
       and jumped to 18 uA at code 31 and returned code 30, 41% below the
       target.
     - risks trimmed_accuracy in production test
     - Every code step must lie within 0.5% to 10%, and the chosen code
       within half the larger step to its neighbours of the target (design
       notes 3.17).
     - tcltest cases trim-spike-top, trim-spike-bottom, trim-small-step,
       trim-step-ends, trim-pick-far and trim-pick-near
     - Met. 176 passed and none failed (`tclsh tests/all.tcl`).
   * - F2
     - restart_peak was 1.91 nominally at ff_hot, code 10, -40 C, and 40
       mismatch samples there reached 2.019 after EN and 1.968 after the
       ramp.
     - blocks restart_peak and startup_peak under mismatch
     - A shorter S, MPS as two fingers sharing it, a stronger inverter
       pull-down and a weaker MNK, after six recorded attempts (design
       notes 1.16).
     - project rows startup_peak_mismatch and restart_peak_mismatch, 40
       samples at ff_hot and fs_hot, code 10, -40 C
     - Met. `signoff run`, commit 963a98d (blocks 1 to 3 and shim_rcbank
       extracted) gives startup_peak 1.313 and restart_peak 1.333 at
       worst (ff_hot, code 10, -40 C), and 1.376 and 1.397 at worst in
       the 40 samples at ff_hot (1.315 and 1.279 at fs_hot). Every
       start-up, restart, brown-out and start-up current row stays met,
       start-up at 7.19 us and settling at 8.30 us at worst (ss_cold).
   * - F3
     - output_mismatch took the larger of the spreads within the plain and
       within the regulated outputs, so a slip between the groups could
       not show. Over all six the same samples gave 1.195%.
     - the row did not see what a user matches
     - The spread over all six sourcing outputs, the sinks a group of their
       own (design notes 3.18). Since G1 the spread over all ten.
     - output_mismatch
     - Met. `signoff run`, commit 963a98d gives 1.209% at 3 sigma over
       40 samples at tt, the larger of 1.17% over the six sourcing
       outputs and 1.12% within the sinks.
   * - F4
     - The specification describes a diode-connected pfet with a long
       pull-up driving a kick nfet turned off by a core-sensing nfet. The
       built block senses PG, and neither README nor datasheet said so.
     - minor
     - State the departure, its reasons and its evidence.
     - read in review
     - Done in README section 1 and datasheet section 9.1.
   * - F5
     - scripts/centroids.py and scripts/layout_png.py were Python.
     - minor
     - Both in Tcl, the Python removed (design notes 3.19).
     - make pictures and make centroids
     - Done. `make centroids` prints the same table as the Python script on
       the same GDS, and `make pictures` drew the four pictures in
       doc/plots.
   * - F6
     - CI took 1,423 s on a fresh clone, with about 400 ngspice runs in
       shim_bias.toml alone.
     - risks the CI aim of 30 minutes
     - The brown-out dips in one transient a corner, both loads of rc_loop
       in one process, the sink knee in 20 mV steps and the KLU solver for
       the transient and DC benches (design notes 3.20 and 3.21).
     - .ci/run's printed time
     - Met. .ci/run on a fresh clone of commit 535a8e0, with an empty
       HOME, took 1,114 s in all (shim_bias.toml 917 s, shim_core.toml
       170 s), after the transient and DC benches moved to the KLU solver
       (design notes 3.21). The same script at commit 00b25a0, before that
       change, took 1,649 s.


7 Sinks against the specification
==================================

The faults below were found in the sinks' benches and documents after the
sixth review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 14 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1
     - No sink was set against a source. Over all ten outputs 2.95% on
       the schematic.
     - misses output_mismatch
     - Ten-output figure, MPCS0 at the density of MPCA. Out of reach within
       230 uW (design notes 1.17).
     - output_mismatch
     - Unmet, 2.90% on the schematic, pending.
   * - G2
     - Datasheet 3.2 and 4.1 gave output_compliance for every output from
       0.2 V, but sign-off sweeps the sinks from 0.35 V.
     - minor
     - State the sinks' sign-off window there and in the README.
     - documents
     - Done in datasheet 3.2, 4.1, 8.1 and README section 2.
