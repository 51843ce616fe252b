=========================
shim-bias design review
=========================

The architecture of shim-bias was reviewed before design work by working
concrete cases through it at the worst corner. A second review later read
the architecture and the specification again. Every finding is listed below
with its failing case, its severity, the fix, the test or run that covers it
and its status. A status names the run that gave its figure. All figures so
far come from the schematic netlists, because no block is drawn yet.

1 First review
==============

The first review found the eleven faults below. Each fix is part of the
first cut of the circuit.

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
     - MPU has its gate on NG, so K rises to VDD while the core is off.
     - startup and enable benches at every corner, 40-sample start-up set
     - Met. Start-up 0.335 us at ss_cold and 0.446 us at sf_cold, restart
       0.681 us and 0.645 us, and 0.244 us to 0.271 us over the 40 samples
       (`signoff run signoff/shim_bias.toml`).
   * - R2
     - A single 0.42/20 pull-up with VSG = VDD idles at 0.6 uA to 0.75 uA
       at ff_hot and fs_hot.
     - blocks startup_current
     - MPU's gate on NG cuts its VSG to VDD - NG. Two 0.42/20 devices in
       series.
     - startup_current at every corner, 105 C
     - Met. 0.107 uA at ff_hot and 0.095 uA at fs_hot, 0.5 uA allowed
       (`signoff run`).
   * - R3
     - A kick left partly on drains PG through MPA and is invisible on the
       start-up block's own supply.
     - risks startup_current
     - shim_bias_split brings out VDDSU and VSSSU, and the figure is the
       larger of the two ammeters. MNS holds K low.
     - startup bench, kick_released row
     - Met. K sits at 2.0 mV at ff_hot and 105 C with 50 mV allowed, and
       startup_current is 0.107 uA there (`signoff run`).
   * - R4
     - A core resting at zero passes the benches, because a 1 pA final value
       is crossed during the ramp.
     - risks startup_time, enable_restart, shutdown_output, supply_power
     - Every deck checks that each output runs at 5 uA to 15 uA and has
       settled before it prints, or prints a failing value. t90 is the last
       upward crossing.
     - planted fault with the kick gate tied to VSS, caught by startup_time
     - Met. The fault gives t90 = 40 us at all five corners and is caught
       (`signoff run`, faults check).
   * - R5
     - MN2's drain follows VDD, and the core passes 2% to 3% of supply
       dependence to the outputs.
     - blocks line_regulation
     - MNC2 cascodes MN2 with its gate on NC, I·RN above NG.
     - line bench at every corner
     - Met. 0.128% at sf_cold, 0.094% at tt and at most 0.130% at any corner
       (`signoff run`).
   * - R6
     - I·RC is proportional to absolute temperature and cascode body effect
       adds more, so the mirror sits at its saturation edge when cold.
     - risks output_compliance, line_regulation
     - Cascodes in source-tied wells at a quarter of the mirror's current
       density.
     - compliance bench at every corner, crossing runs at codes 0 and 31
     - Compliance met, 0.040% at sf_cold and at most 0.046% at any corner or
       trimmed code (`signoff run`). The crossing runs at codes 0 and 31
       (`signoff sim signoff/shim_bias.toml compliance --at code=0,31`) gave
       0.024% to 0.056% wherever the outputs stay within the 5 uA to 15 uA
       of the running check. Code 0 with high resistors at -40 C runs below
       5 uA, and code 31 at tt and at every corner at 105 C runs above
       15 uA, so the bench prints its failing value there and the output
       knee at code 31 and 105 C is not measured yet.
   * - R7
     - A mirror of W/L = 40 and WL = 1000 um² gives 1.46% against the 1.5%
       limit.
     - risks output_mismatch
     - Mirror devices of 360/6 (2160 um²), output cascodes of 120/0.5.
     - mismatch bench, 40 samples
     - Met. 0.86% at 3 sigma (`signoff run`).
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
       resistors, R0 = 25 Ru (section 1.3 of the design notes).
     - trim bench at every corner, tcltest cases of the trim procedure
     - Met. Worst trimmed error 1.46% at ss_cold (`signoff run`). The step
       over codes 8 to 22 is 2.37% to 3.64%, just outside its budget at
       both ends.
   * - R10
     - The switch on-resistance is worst at fs_hot swept to 1.62 V, not at
       sf_cold.
     - minor
     - Switches of 120/0.15 with 12 fingers, about 10 Ohm on at that point.
     - line bench at fs_hot
     - Met. 0.083% at fs_hot (`signoff run`).
   * - R11
     - A command bench that starts ngspice for every code adds about 630
       starts to sign-off.
     - risks CI time
     - The trim bench runs its whole code sweep in one ngspice process.
     - wall time printed by CI
     - Met. The whole sign-off run took about 30 s on this machine.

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
       20 kOhm. Line and compliance rows now also run ss_cold and sf_cold
       at 105 C and the trimmed code.
     - line_regulation_trimmed_high_res, output_compliance_trimmed_high_res,
       input_branch_slack_trimmed
     - Met. At sf_cold, 105 C, 1.62 V and code 21 the core carries 12.2 uA,
       MNC2 keeps 153 mV, line is 0.106% and compliance 0.022%
       (`signoff run`).
   * - S2
     - Line, compliance, start-up and restart ran only at code 16, never at
       the code a trimmed part uses.
     - risks line_regulation, output_compliance, startup_time,
       enable_restart
     - Those rows are repeated at the codes the trim bench picks, 21 for
       high resistors and 10 for low resistors. The codes must follow the
       trim bench whenever the core changes.
     - the rows named \*_trimmed_high_res and \*_trimmed_low_res
     - Met. The least slack is 107 mV on MNC2 at sf_cold, -40 C and
       code 21, and line there is 0.132% (`signoff run`).
   * - S3
     - No configuration runs the whole reference with blocks 1 to 3
       extracted together, so parasitics of two drawn blocks could add up
       unseen.
     - risks trimmed_accuracy, output_compliance, line_regulation,
       model_agreement
     - Once drawn, the extracted shim_startup, shim_core and shim_cascode
       are all included in the benches of signoff/shim_bias.toml with the
       schematic shim_outbank, and the build fails when an extracted
       netlist is missing.
     - extracted_whole_circuit in signoff/pending
     - Not built yet. No block is drawn.
