=========================
shim-bias design review
=========================

The architecture of shim-bias was reviewed before design work by working
concrete cases through it at the worst corner. A second review later read
the architecture and the specification again, and a third read the first
cut of the circuit and ran it beyond the project's own benches. Every
finding is listed below with its failing case, its severity, the fix, the
test or run that covers it and its status. A status names the run that gave
its figure. `signoff run` means `signoff run signoff/shim_bias.toml` with
shim_startup, shim_core and shim_cascode extracted from their layouts
(capacitance only) and the schematic shim_outbank, which sign-off reports as
"on the schematic" because one block is a schematic.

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
     - Met. Start-up 0.388 us at ss_cold and 0.386 us at sf_cold, restart
       1.056 us and 0.979 us, and 0.248 us to 0.267 us over the 40 samples
       (`signoff run`).
   * - R2
     - A single 0.42/20 pull-up with VSG = VDD idles at 0.6 uA to 0.75 uA
       at ff_hot and fs_hot.
     - blocks startup_current
     - First two 0.42/20 devices in series with the gate on NG. Since C4
       four 0.42/20 devices in series with the gates on VSS.
     - startup_current at every corner, 105 C
     - Met. 0.205 uA at ff_hot and 0.199 uA at fs_hot, 0.5 uA allowed
       (`signoff run`).
   * - R3
     - A kick left partly on drains PG through MPA and is invisible on the
       start-up block's own supply.
     - risks startup_current
     - shim_bias_split brings out VDDSU and VSSSU, and the figure is the
       larger of the two ammeters. MNS holds K low.
     - startup bench, kick_released row
     - Met. K sits at 16.3 mV at worst (fs_hot, -40 C) with 50 mV allowed
       (`signoff run`).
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
       0.36 V of drain (`signoff run signoff/shim_core.toml`, extracted).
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
     - Met. kick_released is measured at every corner, 8.96 mV to
       10.04 mV at tt (`signoff run`).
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
     - MPU is four 0.42/20 devices with their gates on VSS and MNS is 2/2,
       after three recorded attempts (design notes, section 1.7).
     - brownout bench and brownout_recovery row, every corner, fifteen
       depths from 0 V to 1.5 V
     - Met. 3.55 us at worst (ss_cold, 1.07 V), with startup_current at
       most 0.205 uA (`signoff run`).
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
