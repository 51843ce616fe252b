=====================
shim-bias datasheet
=====================

1 Description
=============

shim-bias is a 10 uA constant-gm current reference on SKY130 (sky130A) with
four wide-swing cascoded PMOS outputs (IOUT1 to IOUT4), two
regulated-cascode PMOS outputs (IRC1 and IRC2) and four wide-swing cascoded
NMOS sinks (ISNK1 to ISNK4). It biases the analog front
end of an optical-link receiver and runs from 1.62 V to 1.98 V over -40 C to
105 C. An NMOS beta multiplier (MN1 and eight copies MN2) sets its current
through a trimmed res_high_po source resistor RS, so the transconductance of
devices matched to MN1 is held near 1/RS while the current itself rises
with temperature. Its PMOS mirror is a wide-swing cascode whose cascode gates
are biased through a resistor RC in the input branch.

The regulated outputs hold the drain of each copy at PD, the drain of the
input mirror device MPA, with a folded-cascode error amplifier. They serve
loads that need a higher output resistance than the plain cascode gives.
The sinks serve loads that take their bias pulled to ground, such as the
tail of a PMOS pair. A start-up block kicks the core at power-up and after a supply dip, and a
sense of PG stops the kick as soon as the mirror conducts, so PG is not
driven past its operating point. The enable pin shuts the reference down
and restarts it.

The reference is built from six leaf blocks, wired as shown below.

.. code-block:: text

    VDD ──┬──────────────┬──────────────────────────┬──────────────────────────
          │              │ shim_cascode             │ shim_outbank
          │              │ MPA  MPB   360/6         │ MPO1..4   360/6
          │              │ MPCA MPCB  120/0.5       │ MPCO1..4  120/0.5
    EN ── shim_startup   │ RC (12 k) from PG to PC  │   IOUT1..4 ─► loads
          MPU  MNK ─► PG │ PD, the drain of MPA     │
          MPS ◄─ PG      │      │PC      │NC        │ shim_rcbank
          EN switches    │ shim_core                │ MPR1, MPR2   360/6
                         │ MNC2 (gate NC)           │ MPCR1, MPCR2 240/0.5
                         │ RN (16 k) from NC to NG  │ AR1, AR2 hold X1, X2 at PD
                         │ MN2 (8 x MN1)            │   IRC1, IRC2 ─► loads
                         │ MN1 (diode, NG)          │
                         │ RS = 25 Ru + 16, 8, 4, 2, 1 Ru ◄── TRIM4..0
                         │                          │ shim_sinkbank
                         │                          │ MPS0 90/6, MPCS0 30/0.5
                         │                          │ RB (94 k) from NCB to NMB
                         │                          │ MNCB 10/0.5, MNB 25/6
                         │                          │ MNCO1..4 40/0.5 (gate NCB)
                         │                          │ MNO1..4 100/6 (gate NMB)
                         │                          │   ISNK1..4 ◄─ loads
    VSS ──┴──────────────┴──────────────────────────┴──────────────────────────

shim_startup, shim_core, shim_cascode and shim_rcbank are drawn in Magic.
shim_outbank stays a schematic with estimated wire loads until the product
places the outputs beside their loads. shim_sinkbank is not drawn yet, and
it is simulated from its schematic with estimated wire loads.

2 Pins
======

The product subcircuit shim_bias in spice/shim_bias.spice has the eighteen
pins below, in this order.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Pin
     - Type
     - Description
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - ground
     -
   * - EN
     - input, VDD domain
     - High runs the reference, low shuts it down
   * - TRIM4 to TRIM0
     - input, VDD domain
     - Trim code 0 to 31, default 16. A higher code shorts more of RS and
       gives more current
   * - IOUT1 to IOUT4
     - output
     - 10 uA each, sourced through a wide-swing cascode into loads between
       0.2 V and VDD - 0.6 V
   * - IRC1, IRC2
     - output
     - 10 uA each, sourced through a regulated cascode into loads between
       0.2 V and VDD - 0.6 V
   * - ISNK1 to ISNK4
     - output
     - 10 uA each, sunk through a wide-swing cascode from loads between
       0.35 V and VDD - 0.2 V

3 Ratings and operating conditions
==================================

3.1 Absolute maximum ratings
----------------------------

The IP uses only the kit's 1.8 V devices nfet_01v8 and pfet_01v8 and the
resistor res_high_po. No stress, reliability, ESD or latch-up figure was
simulated for it, so the kit's ratings for those devices apply. The IP holds
no protection device of its own. The ratings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Parameter
     - Rating
     - Note
   * - Supply VDD to VSS
     - kit rating of the 1.8 V devices
     - characterised from 1.62 V to 1.98 V only
   * - EN, TRIM4 to TRIM0
     - VSS to VDD
     - gates of nfet_01v8 and pfet_01v8 devices
   * - IOUT1 to IOUT4, IRC1, IRC2
     - VSS to VDD
     - p+ drains of the output cascodes

No pin may go beyond the rails. Each output is the p+ drain of a PMOS
cascode whose n-well is tied to its source, which sits a little below VDD,
so an output above VDD forward-biases that junction. EN and the trim pins
reach only gates, and no clamp limits them.

3.2 Operating conditions
------------------------

Every figure in this datasheet holds under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 1.62 V to 1.98 V
     -
   * - Temperature
     - -40 C to 105 C
     -
   * - Process corners
     - tt, ss, ff, sf, fs
     - resistors and capacitors high with ss and sf, low with ff and fs
   * - Output voltage
     - 0.2 V to VDD - 0.6 V
     - the compliance window, on every output. Sign-off runs the sinks only
       from 0.35 V to VDD - 0.2 V and not below 0.35 V (section 8.1)
   * - Supply ramp at power-up
     - 5 us from 0 V
     - as simulated
   * - Trim code
     - 0 to 31
     - chosen once at 27 C and 1.8 V

Sign-off runs the five corners below. A row may also run a corner at the
other end of the temperature range or at the trimmed code, and its Where
says so.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 105 C
     - low
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C
     - high
   * - fs_hot
     - fs
     - 1.98 V
     - 105 C
     - low

3.3 Loads and input levels
--------------------------

Each of the six sourcing outputs drives an nfet_01v8 diode of W/L = 2/1
with 0.2 pF of wire capacitance in every bench, and each sink is fed by a
pfet_01v8 diode of W/L = 100/2 from VDD with 0.2 pF, unless the bench holds
that output on a voltage source to sweep or drive it. The supply is applied through 1 Ohm.
EN is driven through 1 kOhm from a source that follows the supply, rail to
rail in the VDD domain. In the shutdown bench it falls, and in the enable
bench it falls and rises again, with 1 ns edges. Each trim pin is driven
through 1 kOhm from a source at VDD for a high bit and at VSS for a low bit,
and the code stays constant during each run.

EN and TRIM4 to TRIM0 are characterised only with rail-to-rail levels, as
the benches drive them. A high level must lie within 0.1 V of VDD and a low
level within 0.1 V of VSS. No switching threshold was measured, and no
level between the rails was run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Input level
     - Value
     - Note
   * - High level on EN and TRIM4 to TRIM0
     - VDD - 0.1 V to VDD
     - run at VDD
   * - Low level on EN and TRIM4 to TRIM0
     - VSS to VSS + 0.1 V
     - run at VSS
   * - Switching threshold
     - not measured
     -

4 Electrical characteristics
============================

The figures of sections 4.1 to 4.3 come from one `signoff run
signoff/shim_bias.toml` at commit 8f88186, which ended in SIGNOFF OPEN. Its
spec check passed 45 of 46 items, output_mismatch missed its limit and
stands in signoff/pending, and its four planted faults were caught.
In that run shim_startup, shim_core, shim_cascode and shim_rcbank are
simulated from their extracted layouts (capacitance only), while
shim_outbank and shim_sinkbank are simulated from their schematics. That
mix is called "extracted" below. Sign-off itself labels these figures "on
the schematic", because some blocks are schematics. Worst is the worst value
over the five corners and every listed point of the row, and Where names
it. Run names the configuration and the commit of the run. A row on the
output current measures all ten outputs unless its name or Where says
otherwise.

Sections 4.4 to 4.6 still give the figures of the `signoff run` at commit
8b453d8, made before the sink bank was built and the regulated bank drawn,
with six outputs measured. The same rows from the run at 8f88186 are
listed in the README, section 2, and the sinks' own figures in section 8
below.

4.1 Specification rows
----------------------

The rows of the specification are listed below, each with its limit.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 28 12 12

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Run
   * - typical_output
     - 9.7 uA to 10.3 uA
     - 10.02 uA
     - tt, default code, a sink
     - extracted
     - shim_bias, 8f88186
   * - trimmed_accuracy
     - 4%
     - 1.504%
     - ss_cold, 27 C, 1.98 V
     - extracted
     - shim_bias, 8f88186
   * - output_compliance
     - 1.5%
     - 0.1030%
     - ss_cold
     - extracted
     - shim_bias, 8f88186
   * - line_regulation
     - 2%
     - 0.2419%
     - ss_cold
     - extracted
     - shim_bias, 8f88186
   * - startup_time
     - 10 us
     - 7.147 us
     - ss_cold
     - extracted
     - shim_bias, 8f88186
   * - startup_time_mismatch
     - 10 us
     - 6.307 us
     - tt, 1.62 V, -40 C, sample 4 of 40
     - extracted
     - shim_bias, 8f88186
   * - startup_current
     - 0.5 uA
     - 0.3387 uA
     - ff_hot, 105 C
     - extracted
     - shim_bias, 8f88186
   * - output_mismatch
     - 1.5% at 3 sigma
     - 2.466%, missed
     - tt, 3 sigma of 40 samples
     - extracted
     - shim_bias, 8f88186
   * - supply_power
     - 230 uW
     - 152.7 uW
     - tt, every output loaded
     - extracted
     - shim_bias, 8f88186
   * - model_agreement
     - 2%
     - 0.5226%
     - fs_hot
     - extracted
     - shim_bias, 8f88186
   * - enable_restart
     - 10 us
     - 6.319 us
     - ss_cold
     - extracted
     - shim_bias, 8f88186
   * - shutdown_output
     - 0.1 uA
     - 0.002257 uA
     - fs_hot
     - extracted
     - shim_bias, 8f88186

output_mismatch is the largest difference over all ten outputs over
their mean. It misses its limit, 2.466% in this run and 2.895% with every
block simulated from its schematic (`signoff sim signoff/shim_bias.toml
mismatch --corner tt --schematic --samples 40` at the same commit), where
the specification judges it. Section 8.2 gives the cause.
output_compliance sweeps the six sourcing outputs from 0.2 V to
VDD - 0.6 V and the four sinks from 0.35 V to VDD - 0.2 V, so sign-off does
not run a sink below 0.35 V. supply_power is taken at the VDD pin with
every bank in place. With the four sink loads'
supply counted the same run gives 224.9 uW at tt, against the project row
supply_power_with_sinks of 230 uW. Section 4.5 gives supply power at every
corner from the earlier run.

4.2 Project rows
----------------

The project adds the rows below on start-up, the core loop and the
regulated outputs.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 30 14 10

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Run
   * - kick_released
     - 50 mV
     - 6e-06 mV
     - fs_hot, 105 C
     - extracted
     - shim_bias, 8f88186
   * - brownout_recovery
     - 10 us
     - 6.73 us
     - sf_cold, dip to 1.07 V
     - extracted
     - shim_bias, 8f88186
   * - startup_peak
     - 2 times final
     - 1.270
     - ff_hot, -40 C
     - extracted
     - shim_bias, 8f88186
   * - restart_peak
     - 2 times final
     - 1.222
     - ff_hot, -40 C
     - extracted
     - shim_bias, 8f88186
   * - startup_peak_mismatch
     - 2
     - 1.373
     - ff_hot, code 10, -40 C, sample 25 of 40
     - extracted
     - shim_bias, 8f88186
   * - restart_peak_mismatch
     - 2
     - 1.408
     - ff_hot, code 10, -40 C, sample 27 of 40
     - extracted
     - shim_bias, 8f88186
   * - startup_settling
     - 10 us
     - 8.281 us
     - ss_cold, 105 C
     - extracted
     - shim_bias, 8f88186
   * - loop_peaking
     - 1 dB
     - 0 dB
     - tt, -40 C
     - extracted
     - shim_bias, 8f88186
   * - rc_compliance
     - 0.01%
     - 1.7e-05%
     - ss_cold, -40 C
     - extracted
     - shim_bias, 8f88186
   * - rc_loop_peaking
     - 1 dB
     - 0 dB
     - tt, -40 C
     - extracted
     - shim_bias, 8f88186
   * - rc_release
     - 10 us
     - 2.868 us
     - sf_cold, -40 C
     - extracted
     - shim_bias, 8f88186

4.3 Rows at the trimmed codes
-----------------------------

A trimmed part runs at the code that the trim bench picks at 27 C and
1.8 V. In this run that was code 21 at ss_cold and sf_cold (high resistors)
and code 10 at ff_hot and fs_hot (low resistors). The rows below repeat the
supply, output, start-up and regulated-output rows at those codes, the
high-resistor rows at ss_cold and sf_cold and the low-resistor rows at
ff_hot and fs_hot.

.. list-table::
   :header-rows: 1
   :widths: 32 12 12 24 10 10

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Run
   * - line_regulation_trimmed_high_res
     - 2%
     - 0.2244%
     - ss_cold, code 21, -40 C
     - extracted
     - shim_bias, 8f88186
   * - line_regulation_trimmed_low_res
     - 2%
     - 0.2794%
     - fs_hot, code 10, -40 C
     - extracted
     - shim_bias, 8f88186
   * - output_compliance_trimmed_high_res
     - 1.5%
     - 0.1024%
     - sf_cold, code 21, 105 C
     - extracted
     - shim_bias, 8f88186
   * - output_compliance_trimmed_low_res
     - 1.5%
     - 0.2058%
     - fs_hot, code 10, -40 C
     - extracted
     - shim_bias, 8f88186
   * - startup_time_trimmed_high_res
     - 10 us
     - 6.747 us
     - ss_cold, code 21
     - extracted
     - shim_bias, 8f88186
   * - startup_time_trimmed_low_res
     - 10 us
     - 3.715 us
     - fs_hot, code 10
     - extracted
     - shim_bias, 8f88186
   * - startup_current_trimmed_high_res
     - 0.5 uA
     - 0.1329 uA
     - sf_cold, code 21, 105 C
     - extracted
     - shim_bias, 8f88186
   * - startup_current_trimmed_low_res
     - 0.5 uA
     - 0.3387 uA
     - ff_hot, code 10, 105 C
     - extracted
     - shim_bias, 8f88186
   * - enable_restart_trimmed_high_res
     - 10 us
     - 5.939 us
     - ss_cold, code 21
     - extracted
     - shim_bias, 8f88186
   * - enable_restart_trimmed_low_res
     - 10 us
     - 4.338 us
     - fs_hot, code 10
     - extracted
     - shim_bias, 8f88186
   * - startup_peak_trimmed_high_res
     - 2 times final
     - 1.224
     - ss_cold, code 21, -40 C
     - extracted
     - shim_bias, 8f88186
   * - startup_peak_trimmed_low_res
     - 2 times final
     - 1.310
     - ff_hot, code 10, -40 C
     - extracted
     - shim_bias, 8f88186
   * - restart_peak_trimmed_high_res
     - 2 times final
     - 1.088
     - ss_cold, code 21, -40 C
     - extracted
     - shim_bias, 8f88186
   * - restart_peak_trimmed_low_res
     - 2 times final
     - 1.324
     - ff_hot, code 10, -40 C
     - extracted
     - shim_bias, 8f88186
   * - startup_settling_trimmed_high_res
     - 10 us
     - 7.901 us
     - ss_cold, code 21, 105 C
     - extracted
     - shim_bias, 8f88186
   * - startup_settling_trimmed_low_res
     - 10 us
     - 4.975 us
     - fs_hot, code 10, 105 C
     - extracted
     - shim_bias, 8f88186
   * - rc_compliance_trimmed_high_res
     - 0.01%
     - 1.4e-05%
     - ss_cold, code 21, -40 C
     - extracted
     - shim_bias, 8f88186
   * - rc_compliance_trimmed_low_res
     - 0.01%
     - 1.5e-05%
     - fs_hot, code 10, -40 C
     - extracted
     - shim_bias, 8f88186
   * - rc_loop_peaking_trimmed_high_res
     - 1 dB
     - 0 dB
     - ss_cold, code 21, -40 C
     - extracted
     - shim_bias, 8f88186
   * - rc_loop_peaking_trimmed_low_res
     - 1 dB
     - 0 dB
     - ff_hot, code 10, -40 C
     - extracted
     - shim_bias, 8f88186
   * - rc_release_trimmed_high_res
     - 10 us
     - 2.583 us
     - sf_cold, code 21, -40 C
     - extracted
     - shim_bias, 8f88186
   * - rc_release_trimmed_low_res
     - 10 us
     - 2.507 us
     - ff_hot, code 10, -40 C
     - extracted
     - shim_bias, 8f88186

Apart from supply_power_with_sinks (224.9 uW against 230 uW),
startup_settling is the row closest to its limit, at 8.281 us against
10 us (ss_cold, 105 C).

4.4 Reported rows
-----------------

The rows below have no limit, except the resistor noise rows, and gate
nothing. Each gives the least and the greatest value with the corner of
each. The supply rows give the worst of the six outputs at each frequency.

.. list-table::
   :header-rows: 1
   :widths: 26 12 30 12 10 10

   * - Row
     - Limit
     - Range
     - Where
     - Source
     - Run
   * - untrimmed_output
     - none
     - 7.093 uA to 14.459 uA
     - ss_cold to fs_hot, default code
     - extracted
     - shim_bias, 8b453d8
   * - input_branch_slack
     - none
     - 147.9 mV to 254.2 mV
     - sf_cold -40 C to fs_hot 105 C, 1.62 V, default code
     - extracted
     - shim_bias, 8b453d8
   * - input_branch_slack_trimmed
     - none
     - 106.7 mV to 186.0 mV
     - sf_cold -40 C to ss_cold 105 C, 1.62 V, code 21
     - extracted
     - shim_bias, 8b453d8
   * - rc_output_resistance
     - none
     - 460 GOhm to 1402 GOhm
     - ss_cold -40 C to ff_hot 105 C, the lower of IRC1 and IRC2
     - extracted, regulated bank schematic
     - shim_bias, 8b453d8
   * - plain_output_resistance
     - none
     - 0.177 GOhm to 0.215 GOhm
     - ff_hot -40 C to ss_cold 105 C, IOUT1
     - extracted
     - shim_bias, 8b453d8
   * - supply_rejection_10hz
     - none
     - 41.7 dB to 49.5 dB
     - sf_cold to ff_hot
     - extracted
     - shim_bias, 8b453d8
   * - supply_rejection_10khz
     - none
     - 34.1 dB to 39.6 dB
     - sf_cold to ff_hot
     - extracted
     - shim_bias, 8b453d8
   * - supply_rejection_100khz
     - none
     - 16.1 dB to 20.7 dB
     - ss_cold to ff_hot
     - extracted
     - shim_bias, 8b453d8
   * - supply_rejection_1mhz
     - none
     - 10.6 dB to 13.2 dB
     - ss_cold to ff_hot
     - extracted
     - shim_bias, 8b453d8
   * - supply_rejection_10mhz
     - none
     - -5.7 dB to 7.9 dB
     - sf_cold to fs_hot
     - extracted
     - shim_bias, 8b453d8
   * - supply_sensitivity_10hz
     - none
     - 0.168 %/V to 0.509 %/V
     - ff_hot to sf_cold
     - extracted
     - shim_bias, 8b453d8
   * - supply_sensitivity_10khz
     - none
     - 0.532 %/V to 1.220 %/V
     - ff_hot to sf_cold
     - extracted
     - shim_bias, 8b453d8
   * - supply_sensitivity_100khz
     - none
     - 4.64 %/V to 9.66 %/V
     - ff_hot to ss_cold
     - extracted
     - shim_bias, 8b453d8
   * - supply_sensitivity_1mhz
     - none
     - 11.1 %/V to 18.3 %/V
     - ff_hot to ss_cold
     - extracted
     - shim_bias, 8b453d8
   * - supply_sensitivity_10mhz
     - none
     - 20.5 %/V to 119.5 %/V
     - fs_hot to sf_cold
     - extracted
     - shim_bias, 8b453d8
   * - shutdown_supply_current
     - none
     - 2.32 nA to 2.93 nA
     - ss_cold to sf_cold, 105 C
     - extracted
     - shim_bias, 8b453d8
   * - poly_thermal_noise_rs (over 4kTR)
     - 0.9 to 1.1
     - 1.000
     - every corner
     - kit resistor alone
     - shim_bias, 8b453d8
   * - poly_thermal_noise_rn (over 4kTR)
     - 0.9 to 1.1
     - 1.000
     - every corner
     - kit resistor alone
     - shim_bias, 8b453d8

The sensitivity is the output change over its DC current per volt of ripple
at the supply pin, and the rejection is 20 log of (dV/V)/(dI/I). The
rejection falls to -5.7 dB at 10 MHz at sf_cold and -5.4 dB at ss_cold, so
a receiver that needs rejection above 1 MHz must filter VDD. The kit models
the thermal noise of both poly resistor kinds but not their flicker noise.

4.5 Supply power at every corner
--------------------------------

supply_power binds at typical only, as the specification states it, and
the reported row supply_power_corners gives the other corners below. The
power is taken at the VDD pin, behind the 1 Ohm source, with all six outputs
on their loads and at the default code, so it includes the current sourced
into the loads.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Supply power
     - Source
     - Run
   * - tt
     - 148.2 uW
     - extracted
     - shim_bias, 8b453d8
   * - ss_cold
     - 94.4 uW
     - extracted
     - shim_bias, 8b453d8
   * - ff_hot
     - 235.1 uW
     - extracted
     - shim_bias, 8b453d8
   * - sf_cold
     - 94.5 uW
     - extracted
     - shim_bias, 8b453d8
   * - fs_hot
     - 235.3 uW
     - extracted
     - shim_bias, 8b453d8

At ff_hot and fs_hot the reference draws more than 230 uW. Those corners
run at 1.98 V and 105 C with low resistors, where the untrimmed outputs
carry 14.4 uA. A part there is trimmed to code 10, which lowers its
current, but supply power at the trimmed code was not run.

4.6 Drift, noise and transconductance
-------------------------------------

The drift, noise and transconductance benches stopped in the run of
commit 8b453d8, because they had not yet been given the regulated outputs
and each miscounted its own loop. Commit a734c4c mends the three benches,
and the figures below come from `signoff sim signoff/shim_bias.toml drift
noise gm --samples 0` at that commit, with blocks 1 to 3 extracted and the
output and regulated banks as schematics. Drift is given for the plain and
the regulated outputs, noise for IOUT1, and the gm of the bench load and of
a 20/2 diode sized like MN1 over -40 C, 27 C and 105 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drift, -40 C to 105 C
     - Noise at 1 kHz, 10 kHz, 100 kHz, 1 MHz
     - Noise, 1 kHz to 10 MHz
     - gm of the 2/1 load
     - gm of the 20/2 diode
   * - tt
     - 39.16%, 39.17%
     - 18.9, 8.04, 4.32, 1.56 pA/√Hz
     - 5.16 nA rms
     - 89.1 uS to 99.9 uS
     - 172.5 uS to 178.2 uS
   * - ss_cold
     - 39.27%, 39.29%
     - 16.1, 6.80, 3.49, 1.25 pA/√Hz
     - 4.29 nA rms
     - 81.5 uS to 90.3 uS
     - 154.1 uS to 158.6 uS
   * - ff_hot
     - 39.10%, 39.11%
     - 23.0, 9.81, 5.46, 2.00 pA/√Hz
     - 6.42 nA rms
     - 98.7 uS to 112.4 uS
     - 197.1 uS to 204.5 uS
   * - sf_cold
     - 39.19%, 39.21%
     - 16.1, 6.77, 3.47, 1.25 pA/√Hz
     - 4.30 nA rms
     - 83.1 uS to 91.7 uS
     - 154.4 uS to 159.2 uS
   * - fs_hot
     - 39.19%, 39.20%
     - 23.1, 9.86, 5.49, 2.01 pA/√Hz
     - 6.43 nA rms
     - 96.6 uS to 110.4 uS
     - 196.7 uS to 203.8 uS

The gm of the 20/2 diode moves by 2.9% to 3.6% over temperature at one
corner while the current drifts by 39%, which is the constant-gm property.

5 Trim procedure
================

Each part is trimmed once, at 27 C and 1.8 V, with its outputs on their
loads. The mean output current is measured at every code from 0 to 31, and
the code whose current lies nearest 10 uA is stored and driven on TRIM4 to
TRIM0 from then on. Two codes whose offsets from the target differ by less
than 1e-6 % of it count as a tie, and a tie goes to the lower code. The
procedure is shim::trim::pick in scripts/trim.tcl, which reads a sweep of
two columns (code and current in amperes) with shim::trim::pick_file.

The procedure refuses a sweep in each of the cases below, so that a part
that cannot be trimmed is never given a code.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Sweep
     - Reason
   * - A code missing, repeated or outside 0 to 31
     - the sweep is incomplete or garbled
   * - A current that is not a positive number or exceeds 1 mA
     - a garbled line, such as one cut short before its exponent
   * - A current outside the running window of 1 uA to 50 uA at any code
     - a dead or runaway code, the same window as the benches'
   * - A current that does not rise at every code step
     - a falling, glitched or bit-reversed sweep
   * - A change of less than 1% over all codes
     - a trim bus that never reaches the core
   * - A target outside the sweep
     - a part out of trim range
   * - Neighbours of the chosen code that do not bracket the target
     - a guard on the checks above

One code moves the current by 2.38% to 3.64% between codes 8 and 22 at
every corner (the code sweeps of the run below, at 27 C and 1.8 V), so the
trimmed error is at most about 1.8% before supply and mismatch are added.
The trim bench of sign-off runs the same procedure on the simulated sweeps,
averaging all six outputs, and chose the codes below in `signoff run
signoff/shim_bias.toml` at commit 8b453d8.

.. list-table::
   :header-rows: 1
   :widths: 20 15 20 20 25

   * - Corner
     - Code
     - Error at 1.62 V
     - Error at 1.98 V
     - Source
   * - tt
     - 16
     - 0.111%
     - 0.193%
     - extracted, shim_bias, 8b453d8
   * - ss_cold
     - 21
     - 1.327%
     - 1.445%
     - extracted, shim_bias, 8b453d8
   * - ff_hot
     - 10
     - 0.801%
     - 0.893%
     - extracted, shim_bias, 8b453d8
   * - sf_cold
     - 21
     - 1.302%
     - 1.405%
     - extracted, shim_bias, 8b453d8
   * - fs_hot
     - 10
     - 0.824%
     - 0.934%
     - extracted, shim_bias, 8b453d8

6 Behavioural model
===================

6.1 Equations
-------------

model/shim_bias.va is a Verilog-A model with the eighteen pins of
shim_bias. The core current I solves

.. math::

   I \cdot R_S = U_T \left[ F\!\left(\frac{I}{I_{spec}}\right)
                 - F\!\left(\frac{I}{K \, I_{spec}}\right) \right],
   \qquad F(i) = 2 \ln\!\left(e^{\sqrt{i}} - 1\right)

which is the drop across RS set by MN1 and the K = 8 times wider MN2 at the
same current, with F the inverse of the EKV interpolation. It runs from
I = U_T ln(K) / R_S in weak inversion to the square law in strong inversion.
RS holds the drawn unit count, 25 units plus a segment of 2^bit units for
every low trim bit, each unit of r_unit. r_unit and I_spec follow
1 + tc1 dT + tc2 dT² about 27 C. The core law settles over
tau_core = 20 ns through a time derivative on its core node, which leaves
the operating point unchanged and lets a transient step the trim code.

Each output is

.. math::

   I_{out,k} = g_k \, I \, e^{s_{line} (V_{DD} - 1.8)} \, F_{floor}(V_{DD}, I)
               \, e^{\lambda (h - V_{DD}/2)} \,
               \frac{x}{\left(1 + x^{n}\right)^{1/n}},
   \qquad x = \frac{h}{v_k}, \quad v_k = v_{knee}
   \left(\frac{I}{10\,\mu A}\right)^{knee\_exp}

with h = VDD - Vout rounded over 2 mV, so that an output above the rail
carries a vanishing current and never a reverse one. The supply floor rises
along a ramp

.. math::

   F_{floor} = \left(1 + r^{-m}\right)^{-1/m}, \qquad
   r = \frac{\ln\!\left(1 + e^{k u}\right)}{k}, \qquad
   u = \frac{V_{DD} - (v_{floor} + r_{floor} I)}{v_{ramp} + r_{ramp} I}

with k = 6 and m = 11, so the outputs fall from full current at
v_floor + r_floor I + v_ramp + r_ramp I of supply to nothing near
v_floor + r_floor I, with an exponential tail below. Every floor and knee
parameter follows 1 + tc1 dT + tc2 dT² about 27 C. IRC1 and IRC2 have their
own gain and knee scale, and they take the plain outputs' sharpness n. The
supply draws supply_ratio times the output scale besides the outputs. The
pins EN and TRIM4 to TRIM0 switch at VDD/2 over a width of 0.1 V.

6.2 Valid range
---------------

The model is valid from 0 V to 1.98 V of supply and from -40 C to 105 C, and
no output sinks current at any supply or output voltage. It holds the
transistors within 2% from 1.62 V to 1.98 V, which model_agreement checks
at every corner (section 6.4). Below 1.62 V it follows their fall within
1.5% down to 1.30 V, and only within a factor of 2 near 1.0 V, where the
transistors carry 0.13 uA to 1.6 uA. A sweep of the model alone from 0 V
gave no output current below +1.5e-28 A.

The knee is fitted at every fit temperature and at codes 0 and 31. At
VDD - 0.15 V the model was within 0.36% of the transistors and at
VDD - 0.05 V within 0.90%, on IOUT1 and IOUT2 at codes 0, 16, 29 and 31 and
at 1.62 V and 1.98 V, every corner at its own temperature. The model is
meant for outputs from 0.2 V to VDD - 0.05 V. Closer to the rail it runs
low, by 5% to 7% at VDD - 0.025 V (hand runs on the schematic at tt, ss_cold
and ff_hot before commit d9b30d5, the design notes, section 5.8). The knees
of IRC1 and IRC2 were fitted at VDD - 0.05 V and VDD - 0.15 V but not
checked at held-out points.

The other figures of this section below 1.62 V and near the rail come from
`make model-checks` (model against extracted), recorded in the design notes,
section 4.7. That run was made on the working tree of commit d9b30d5 before
it was committed, when the top level had no regulated outputs yet. The
check below 1.62 V ran at tt and ss_cold only, and none of these checks was
repeated at commit 8b453d8.

6.3 Parameters and fit
----------------------

The model bench (benches/model.tcl) fits the parameters at every corner of
sign-off from the transistors, blocks 1 to 3 extracted. Codes 0 and 31 at
-40 C, 27 C and 105 C and 1.8 V give r_unit and I_spec at each temperature
and so their temperature coefficients. Code 16 at 1.62 V, 1.8 V and 1.98 V
gives the line slope. The outputs at 0.2 V and VDD - 0.6 V give the output
slope, with the knee's share taken out of both ends. In the code windows
IOUT1 and IRC1 sit at VDD - 0.05 V and IOUT2 and IRC2 at VDD - 0.15 V, which
gives the knee at each fit temperature and code end. Two supplies on the
floor's ramp at codes 0 and 31 give the four floor parameters at each fit
temperature. The unit count against code and K are the drawn ones and are
never fitted, so a segment of the wrong size leaves currents that no fit can
reach. The parameters fitted at tt in `signoff run signoff/shim_bias.toml`
at commit 8b453d8 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Parameter
     - tt
     - Meaning
   * - r_unit
     - 186.0 Ohm
     - one RS unit at 27 C, heads and wiring included
   * - tc1_unit, tc2_unit
     - 5.11e-4 /K, -1.20e-6 /K²
     - its temperature coefficients
   * - i_spec
     - 8.22 uA
     - specific current of MN1 as seen at an output
   * - tc1_spec, tc2_spec
     - 3.49e-3 /K, 6.1e-8 /K²
     - its temperature coefficients
   * - line
     - 2.38e-3 /V
     - output change per supply volt
   * - v_floor, r_floor
     - 0.926 V, 5.08 kOhm
     - start of the supply ramp
   * - v_ramp, r_ramp
     - 0.197 V, 13.9 kOhm
     - span of the supply ramp
   * - lambda
     - 2.21e-4 /V
     - output change per volt below VDD/2
   * - v_knee, knee_exp
     - 59.7 mV, 0.227
     - headroom scale of the plain outputs' knee at 10 uA, and its power
       of the current
   * - knee_sharp
     - 3.09
     - sharpness n of every knee
   * - v_knee_rc1, v_knee_rc2
     - 56.8 mV, 56.6 mV
     - knee scales of IRC1 and IRC2 at 10 uA
   * - knee_exp_rc1, knee_exp_rc2
     - 0.264, 0.253
     - their powers of the current
   * - gain1 to gain4
     - 0.99996 to 1.00001
     - each plain output over the mean
   * - gain_rc1, gain_rc2
     - 1.00004
     - each regulated output over the mean
   * - supply_ratio
     - 2.22
     - internal supply current over one output

Each floor and knee parameter also has a tc1 and a tc2, which the card of
each corner lists. The sink gains gain_snk1 to gain_snk4, fitted in the run
at commit 8f88186, are 1.00048 to 1.00071 at every corner.

6.4 Agreement
-------------

The bench then runs the transistors and the compiled model over the supply
sweep (1.62 V, 1.71 V, 1.8 V, 1.89 V and 1.98 V) at codes 4, 7, 8, 10, 15,
16, 21 and 27, none of them a fit point, at the corner's temperature, with
all ten outputs on their loads. The worst difference at each corner is
listed below, from `signoff run signoff/shim_bias.toml` at commit 8f88186
(model against blocks 1 to 3 and shim_rcbank extracted). In every corner
the worst point is a sink.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Corner
     - Worst error
     - Where
   * - tt
     - 0.300%
     - code 15, 1.62 V, ISNK1
   * - ss_cold
     - 0.249%
     - code 16, 1.98 V, ISNK2
   * - ff_hot
     - 0.509%
     - code 15, 1.62 V, ISNK1
   * - sf_cold
     - 0.206%
     - code 16, 1.98 V, ISNK2
   * - fs_hot
     - 0.523%
     - code 15, 1.62 V, ISNK1

Each sink is modelled as the core current times its own gain, with a knee
towards VSS whose headroom is the pin voltage itself, and its own output
slope taken about 0.9 V. ISNK1 is held at 0.1 V in the fit to place the
knee. With a sink at 0.05 V, well below its window, the model is off by up
to 4.5% when hot (the steps of `make model-checks`, run outside CI with
the schematic sink bank).

Under the planted fault tests/faults/rs_segment_short.patch, which draws the
16-unit segment with 8 units in both schematic and layout, the fit finds no
law that passes codes 0 and 31, and model_agreement fails with 100% at every
corner in the same run.

6.5 Use
-------

The model is compiled by OpenVAF (`make model` writes
build/model/shim_bias.osdi) and loaded in ngspice with pre_osdi. The model
bench writes each corner's card as shim_bias_CORNER.lib into its run folder,
and a deck instantiates the model as an N device with all eighteen pins.

.. code-block:: text

    .include shim_bias_tt.lib
    nref vdd 0 en trim4 trim3 trim2 trim1 trim0 iout1 iout2 iout3 iout4 irc1 irc2 shim_bias_tt
    .control
    pre_osdi build/model/shim_bias.osdi
    ...
    .endc

The model holds no start-up, shutdown transient, noise or mismatch. `make
grid` runs it over the full grid of code, temperature, supply and output
voltage, and the design notes record the result (section 4.6).

7 Regulated outputs
===================

7.1 Operation
-------------

Each regulated output k copies the input mirror device MPA with MPRk (20
fingers of 18/6 with gate PG, sized as MPB) and passes its current to the
pin through the cascode MPCRk (20 fingers of 12/0.5, in its own n-well tied
to its source Xk). An error amplifier drives the cascode gate Gk so that Xk
follows PD, the drain of MPA. The copy then sees the drain-source voltage
of MPA whatever the output voltage, and the output resistance rises by the
amplifier's gain over that of a plain cascode.

Each amplifier is a folded cascode. Its NMOS input pair (MNIkA on Xk and
MNIkB on PD, 4/1) runs in weak inversion and folds into two single 18/6
fingers of the MPA geometry (MPFkA and MPFkB, gate PG), so the folding nodes
sit near PD. The PMOS cascodes take their gate from PC, and the NMOS
cascodes (4/0.5, at a low current density) take theirs from NC, so Gk can
reach down to about 0.2 V with the amplifier's mirror still saturated. A
wide-swing NMOS mirror closes the stage, and the tail MNTk (1/2) is biased
from NG. The amplifier is therefore biased from PG and NG of the core and
follows its current over code and temperature. Each draws one tenth of the
core current from VDD, through its two folding sources of I/20.

While EN is low, the pfet MPHk holds Gk at VDD, so a copy that PG has turned
off cannot leak through its cascode and Gk does not float at restart. MPCk,
a pfet_01v8 of 5/5 used as a capacitor of about 0.16 pF from Gk to VDD, sets
the amplifier's dominant pole. Xk follows Gk, so the gate capacitance of
MPCRk is bootstrapped and cannot set that pole. MPCk is tied to VDD because
Gk must follow the supply with PD. Without it the loop peaked by 17.2 dB at
sf_cold and code 21 (the design notes, section 1.12, a schematic run made
before commit 8b453d8).

At sf_cold and code 21 G1 sits at 0.331 V, and the amplifier device with the
least margin is MNK1A, 0.115 V above its saturation voltage. At ff_hot and
code 10 it is MNM1A, 0.156 V above (the design notes, section 4.9,
schematic runs made before commit 8b453d8).

7.2 Performance
---------------

With shim_rcbank drawn and extracted, `signoff run signoff/shim_bias.toml`
at commit 963a98d (blocks 1 to 3 and shim_rcbank extracted) gives
rc_compliance of at most 1.65e-5 % (ss_cold, -40 C), 0 dB of loop peaking
at every corner with 0.2 pF and with 10 pF, release within 2.87 us (sf_cold,
-40 C) and an output resistance of 459 GOhm to 1,361 GOhm against 0.177
GOhm to 0.215 GOhm for IOUT1. The fuller comparison below, with the plain
outputs beside the regulated ones, comes from the `signoff run` at commit
8b453d8, where blocks 1 to 3 are extracted and both banks are schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Figure
     - IRC1, IRC2
     - IOUT1 to IOUT4
     - Where
   * - Change from the VDD/2 value, 0.2 V to VDD - 0.6 V
     - 1.64e-5 % (rc_compliance)
     - 0.043% (output_compliance)
     - ss_cold -40 C, sf_cold
   * - Same, on the bench of output_compliance
     - 0.00024%
     - 0.043%
     - ss_cold, sf_cold
   * - Output resistance at 1 Hz and VDD/2
     - 460 GOhm to 1402 GOhm
     - 0.177 GOhm to 0.215 GOhm (IOUT1)
     - every corner, -40 C and 105 C
   * - Line regulation, worst over every corner and trimmed code
     - 0.136%
     - 0.155%
     - ss_cold code 21, fs_hot code 10, -40 C
   * - Loop peaking, 0.2 pF and 10 pF
     - 0 dB
     - no loop
     - every corner, code and temperature
   * - Release after 20 us held at VDD
     - 2.785 us
     - not run
     - ss_cold, -40 C

The output resistance is read at 1 Hz, because 0.2 pF alone caps the
magnitude at 0.8 GOhm at 1 kHz. Loop peaking is the rise of the response of
Xk over PD above its 100 Hz value, and 0 dB means that it never rises above
it at any point. The release time is set by the core rather than by the
amplifier. Xk is back at PD within 0.6 us of the release, but PD itself has
moved, and the current then settles on the core loop (the design notes,
section 4.9, schematic runs made before commit 8b453d8).

IRC1 and IRC2 have no rows of their own for line regulation, supply
rejection, noise or drift. The line, compliance, start-up, restart,
brown-out, mismatch and supply rejection benches measure all ten outputs
and give the worst of them. With the sinks measured, the supply rejection
bench at tt gives 0.364 %/V at 10 Hz (`signoff sim` of the psrr bench at
tt, blocks 1 to 3 extracted, on the working tree of commit 349fcb2),
against 0.251 %/V over the six sourcing outputs in `signoff run` at commit
1ac4a8c, so a sink follows the supply more than a source does at low
frequency. The drift bench prints the regulated outputs beside
the plain ones, and the noise bench reads IOUT1 only (section 4.6). The planted fault that swaps the inputs of the first
amplifier, in schematic and layout alike, is caught by rc_compliance in
the run at 963a98d.

8 Sink outputs
==============

8.1 Operation
-------------

The sink bank takes its current from one more PMOS copy of the input mirror
device. MPS0 (five fingers of 18/6 with gate PG, a quarter of MPB) and its
cascode MPCS0 (five fingers of 6/0.5 with gate PC, in a well tied to its
source) send I/4 into node NCB. MPCS0 runs at the current density of MPCA,
so MPS0 sees the drain-source voltage of MPB and the plain copies. The
current passes through RB (four segments of 50/0.69 res_high_po in series,
about 94 kOhm) to node NMB and into the cascode MNCB (10/0.5, gate NCB), whose source is the drain of the
mirror device MNB (25/6, gate NMB). Each sink k is one cascode MNCOk (four
fingers of 10/0.5, gate NCB) over one mirror device MNOk (four fingers of
25/6, gate NMB), so it carries four times the input branch's current.

This is the wide-swing technique of the PMOS mirror, mirrored. Every NMOS
mirror device sees VDS = VGS(MNB) + I·RB/4 - VGS(MNCB), which is near
0.14 V at -40 C and near 0.25 V at 105 C at code 16. The cascodes run at a
low current density, so their VGS lies below that of MNB by a few tens of
millivolts at most and RB sets the mirror's drain voltage. The NMOS
devices set sink-to-sink matching. Each MNOk has 600 um² of gate, which
gives about 0.25% of current at one sigma with the kit's 3.36 mV·um for
nfet_01v8. The errors of MPS0 and MNB are common to the four sinks and move
them together against the sources. MPS0 must be built of the 18/6 units of
MPB at their current density to copy PG, so its gate area follows its
current, and at 2.5 uA it has 540 um² against the 2,160 um² of every
sourcing copy. MNB has 150 um².

While EN is low, MNH (0.5/0.5), driven by a local inverter, holds NMB at
VSS, and PG at VDD turns MPS0 off, so every sink is off and NMB does not
float at restart. The sink bank draws I/4 from VDD, 2.5 uA at tt and
code 16.

A sink must sit between 0.35 V and VDD - 0.2 V. The lower end is set by the
load that a sink usually serves, a pfet diode from VDD, which holds the
sink near 0.40 V at sf_cold and 1.62 V. Sign-off sweeps the sinks over this
window alone and does not run them below 0.35 V. In every bench each sink
is fed by a pfet_01v8 diode of 100/2 from VDD with 0.2 pF of wire
capacitance.

8.2 Performance
---------------

The sink figures below come from `signoff run signoff/shim_bias.toml` at
commit 8f88186, with blocks 1 to 3 and shim_rcbank extracted and the
output bank and the sink bank as schematics. The figures marked schematic
come from `signoff sim signoff/shim_bias.toml mismatch --corner tt
--schematic --samples 40` at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ISNK1 to ISNK4
     - Where
   * - Change from the VDD/2 value, 0.35 V to VDD - 0.2 V (output_compliance)
     - 0.206%
     - fs_hot, code 10, -40 C
   * - Same, at the default code
     - 0.080% to 0.103%
     - every corner
   * - Knee, the lowest output within 1.5% (sink_knee)
     - 0.123 V to 0.130 V at -40 C, 0.178 V to 0.190 V at 105 C
     - every corner
   * - Output resistance at 1 Hz and VDD/2 (sink_output_resistance)
     - 64 MOhm to 83 MOhm at -40 C, 101 MOhm to 120 MOhm at 105 C
     - every corner
   * - Supply power with the sink loads' supply counted (supply_power_with_sinks)
     - 224.9 uW
     - tt
   * - Untrimmed current at the default code
     - 10.02 uA
     - tt
   * - Spread within the four sinks, mean plus 3 sigma
     - 1.12%, schematic 1.23%
     - tt, 40 samples
   * - Mean of the sinks against the mean of the sources, sigma
     - 0.64%, schematic 0.84%
     - tt, 40 samples
   * - Spread over all ten outputs, mean plus 3 sigma (output_mismatch)
     - 2.47%, schematic 2.90%, missed
     - tt, 40 samples

The knee is the lowest sink voltage from which every point up to VDD/2 lies
within 1.5% of the VDD/2 value. The output resistance is the lowest of the
four sinks at 1 Hz and VDD/2. The offset of the sinks against the sources
is taken from the ten output currents in each sample's log.

The four sinks match each other within 1.12% at 3 sigma, over the 1.0% that
the architecture budgets and within the 1.5% of output_mismatch. Over all
ten outputs the row misses, because the errors of MPS0 and MNB move the four
sinks together against the six sources. That offset cannot be brought down
far enough within the power. Six sources and four sinks with the own errors
seen here (0.21% and 0.27% at one sigma on the schematic) would spread by
about 1.3% at mean plus 3 sigma with no offset at all, by a numerical
draw of normal errors. An input branch of
10 uA, with MPS0 as large as MPB and twice the NMOS gate area, still spread
by 1.43% on the schematic and takes supply_power_with_sinks to 238.4 uW.
The attempts are recorded in the design notes, section 1.17.

The planted fault that wires the four sink cascode gates to NMB instead of
NCB leaves each mirror device in triode with a few tens of millivolts
across it. The sinks then carry about half their current, and typical_output
catches it at tt in the same run. Shorting RB, the other slip tried, leaves
MNB and MNO in triode at about 34 mV and moves the sinks by only 1% to 3%,
so typical_output does not see it, while output_compliance reads 5% to 6.5%
(the design notes, section 1.15).

9 Start-up and enable
=====================

9.1 Operation
-------------

A chain of four 0.42/20 pfets (MPU1 to MPU4, gates on VSS) carries a small
pull-up current from node U into the diode MND (1/4). MNR (0.5/4) mirrors
half of that current into the sense node S, against MPS, one 18/6 finger of
the MPA geometry drawn as two 9 um fingers that share S, with its gate on
PG. While the mirror is off, MNR holds S low, and the inverter of MPKI
(0.42/0.5, supplied from U) and MNKI (1/0.15) drives the kick gate K high,
so MNK (0.42/1.25) pulls PG down and starts the core. S rises once MPS
carries more than half the pull-up current, which happens when the mirror
carries a small fraction of its final current whatever the absolute level
of PG. The inverter's strong pull-down trips at a low S, and S is a 9 um
track, so K falls within tens of nanoseconds and the kick stops before PG
passes its operating point. MNK is kept weak so that PG slews slowly enough
for PC to follow it through RC, because a PC that lags holds the output
cascodes shut and their charge reaches the outputs when it falls (design
notes, section 1.16). The same path fires again after a supply dip that
leaves the mirror off.

This start-up departs from the one that the specification describes, a
diode-connected pfet_01v8 with a long pull-up that drives a kick nfet,
turned off by a core-sensing nfet. The long pull-up remains as the chain,
but its gates are on VSS and the kick is released by a sense of PG. With a
diode-connected pull-up the kick gate rose only to VDD - VSG, 0.47 V to
0.54 V at ss_cold and sf_cold and 1.62 V, below the threshold of the kick
device, so the reference did not start cold (first review, finding R1).
With the core-sensing nfet on NG the kick stopped only after NG rose, with
PG 165 mV below its operating point, and the outputs peaked at up to 16
times their final value (fifth review, finding E8, and design notes,
section 1.11). The evidence for the built block is the start-up, restart,
peak, settling and brown-out rows of section 9.2, all met at every corner
and in the 40-sample mismatch sets.

While EN is low, MPE2 cuts U from VDD, MNE2 holds K low, MNE1 pulls NG to
VSS and MPE1 pulls PG to VDD, so the core and every copy are off. In
shim_rcbank MPH1 and MPH2 hold the cascode gates at VDD. When EN rises the
start-up path runs as at power-up.

9.2 Performance
---------------

The start-up figures below are the worst over every corner, -40 C and
105 C and the trimmed codes, from `signoff run signoff/shim_bias.toml` at
commit 963a98d (blocks 1 to 3 and shim_rcbank extracted). Every figure
covers all ten outputs. At ss_cold the sinks, whose input branch charges
the gates of MNB and MNO1 to MNO4 with a quarter of the current, are the
last to arrive.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 36

   * - Figure
     - Limit
     - Worst
     - Where
   * - Supply ramp end to every output at 90%
     - 10 us
     - 7.187 us
     - ss_cold
   * - Same, each of 40 mismatch samples
     - 10 us
     - 6.345 us
     - tt, 1.62 V, -40 C
   * - Peak over final after the ramp
     - 2
     - 1.313
     - ff_hot, code 10, -40 C
   * - Same, each of 40 mismatch samples
     - 2
     - 1.376
     - ff_hot, code 10, -40 C
   * - Peak over final after EN rises
     - 2
     - 1.333
     - ff_hot, code 10, -40 C
   * - Same, each of 40 mismatch samples
     - 2
     - 1.397
     - ff_hot, code 10, -40 C
   * - Supply ramp end to every output within 1%
     - 10 us
     - 8.302 us
     - ss_cold, 105 C
   * - EN rising edge to every output at 90%
     - 10 us
     - 6.319 us
     - ss_cold
   * - Recovery from a 20 us supply dip, fifteen depths
     - 10 us
     - 6.75 us
     - sf_cold, dip to 1.07 V
   * - Start-up block current with the core running
     - 0.5 uA
     - 0.339 uA
     - ff_hot, 105 C
   * - Kick gate K with the core running
     - 50 mV
     - 6.0e-6 mV
     - fs_hot, 105 C

The 40-sample sets at fs_hot give at most 1.315 after the ramp and 1.279
after EN. The kick current that MNK sinks from PG with the core off is given
with the start-up block's own run in section 10.1. The PG sense has two
costs. Start-up is slower than with the start-up block of the first
release, most at ss_cold, where the chain carries 0.082 uA and the kick
stops at about a tenth of the final current, so the core finishes on its
own loop. The start-up block draws 0.339 uA at ff_hot and 105 C, above the
0.3 uA budget of the architecture but inside the 0.5 uA limit of
startup_current. The design notes (sections 1.11 and 1.16) record the nine
attempts that led to this circuit.

10 Layout and area
==================

10.1 Drawn blocks
-----------------

Each drawn block is placed and wired by one Magic Tcl script in layout/, and
each has a sign-off configuration of its own. That configuration checks DRC
in the kit's KLayout deck and in Magic's full rules and LVS against the
schematic, and it runs the block's own rows on its extracted netlist.
shim_startup and shim_cascode are extracted with capacitance only, and
shim_core and shim_rcbank with wire resistance, so that the returns of RS,
S0 and MN1 and the drop along the regulated bank's rails are seen. The
figures below come from `signoff run signoff/CELL.toml` at commit 963a98d,
and each of the four runs ended in SIGNOFF PASS. The areas are bounding
boxes, held against the budgets of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 20 36

   * - Block
     - Area
     - Budget
     - Extraction
     - Note
   * - shim_startup
     - 946.9 um²
     - 1,500 um²
     - capacitance only
     - PG sense with a 9 um S track beside the inverter
   * - shim_core
     - 6,218.2 um²
     - 10,000 um²
     - wire resistance
     - metal returns of RS, S0 and MN1 to a VSS rail
   * - shim_cascode
     - 7,368.8 um²
     - 9,000 um²
     - capacitance only
     - VDD rail feeding MPA and MPB alone
   * - shim_rcbank
     - 9,109.8 um²
     - 9,500 um²
     - wire resistance
     - 205 um by 44 um, mirror, cascodes and two amplifiers in one row

Every block has its pins on metal2 or metal3 at its outline and rails along
its edges, and every current-carrying path runs in metal. The rails are
sized so that a block's own current moves its mirror sources by less than
0.05% of their VDS. Extracted with wire resistance at tt, the sources of MPA
and MPB sit at most 23 uV below the VDD pin of shim_cascode (0.011% of the
0.205 V mirror VDS) and the copies of shim_rcbank at most 21 uV below its
own. The VDD rail of shim_cascode must carry the mirror's current alone, so
no other block may take its supply through it when the reference is
assembled.

The rows of each block are listed below. The kick current is read with PG
held 0.7 V below VDD and the core off, where no mirror device conducts at
any corner, so that the PG sense does not stop the kick. The core rows come
from its core_trim bench, which closes shim_core with two kit pfet_01v8
devices of 40/4 and steps the code from 0 to 31. The copy error of
shim_rcbank comes from its rcbank bench, which biases the block from a bench
copy of the input branch (MPA, MPCA, RC, RN and an MN1 diode) and holds IRC1
and IRC2 at VDD/2.

.. list-table::
   :header-rows: 1
   :widths: 16 34 18 32

   * - Block
     - Row and limit
     - Worst or range
     - Where
   * - shim_startup
     - kick_current, at least 20 uA
     - 35.0 uA (to 48.8 uA)
     - ss_cold
   * - shim_core
     - drain_sensitivity, at most 1%
     - 0.077%
     - fs_hot
   * - shim_core
     - trim_step, every step from code 0 to 22 within 1.5% to 4.5%
     - 1.81% to 3.91%
     - ff_hot to fs_hot
   * - shim_core
     - trim_step_top, steps from code 22 to 31, reported
     - 3.46% to 5.40%
     - ss_cold to fs_hot
   * - shim_core
     - current_code0, 16 and 31, reported
     - 6.60, 9.77 and 17.28 uA at tt
     - 4.68 uA (ss_cold, code 0) to 25.21 uA (fs_hot, code 31)
   * - shim_cascode
     - copy_error, at most 1.5%
     - 0.017%
     - sf_cold
   * - shim_rcbank
     - copy_error, IRC1 and IRC2, at most 1.5%
     - 0.041%
     - ss_cold

trim_step gates the steps from code 0 to code 22, which hold the trim window
of codes 8 to 22 of the architecture. The steps above code 22 follow
R0 = 25 Ru and the core's law of about RS^-1.19. Of the 45 steps above
code 22 (nine at each of the five corners) 17 exceed 4.5%. They
are reported and gate nothing. A larger R0 would hold every step within
4.5% but move code 16 away from 10 uA. With wire resistance the core alone
runs at 9.77 uA at code 16 and tt, against the 10.01 uA that the same
bench gives on the schematic (the design notes, section 3.12), while the
rows of section 4 extract the core with capacitance only.

shim_sinkbank is not drawn yet. It is simulated from its schematic, and its
budget of 8,000 um² is not yet checked.

10.2 Matching
-------------

The placement of each drawn block is listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Matching and wiring
   * - shim_startup
     - Every device in its own guard ring. MPU as four 0.42/20 strips
       joined end to end, MPS as two 9 um fingers beside the inverter with
       S between them, MND and MNR under the chain. The NMOS row stands on
       the VSS rail at the bottom edge and the PMOS band hangs from the VDD
       rail at the top edge
   * - shim_core
     - MN1 in the middle of the eight MN2 copies with a dummy at each end.
       RS as 16 columns of four units with a dummy column at each end, and
       no dummy rows. RN as two strips between dummies. The foot of RS, the
       low side of S0 and the source of MN1 return through a metal2 trunk
       and metal3 risers to the VSS rail at the left edge, each tap ring is
       tied to the returns at one point, and every via on a current path
       has at least two by two cuts
   * - shim_cascode
     - MPA and MPB as two rows of two-finger units in the order A B A B
       over B A B A, with a dummy finger at each row end. MPCA and MPCB
       each in a well tied to its source, RC as three strips, and the drain
       of MPA brought out as PD. The VDD rail lies over the upper row of
       sources and feeds the lower row through a riser at each end
   * - shim_rcbank
     - MPR1 and MPR2 as two rows of ten two-finger units in the order
       1 2 1 2 over 2 1 2 1, with a dummy finger at each row end, as the
       cascode mirror. MPCR1 and MPCR2 each in a well tied to its source
       X1 or X2. The two amplifiers side by side, drawn by one procedure
       and shifted, each the mirror image of itself about its tail, with
       their folding sources in line with the upper mirror row

The RS segments are placed about the centre of the array, except the single
unit of bit 0. `make centroids` reads the unit positions from the GDS of
shim_core at commit 963a98d and gives the offsets below from the array
centre (x = 50.440 um,
y = 44.400 um).

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Segment
     - Units
     - Centroid offset, x and y
   * - R0 (fixed)
     - 25
     - +0.124 um, +0.137 um
   * - R4 (bit 4)
     - 16
     - 0, 0
   * - R3 (bit 3)
     - 8
     - 0, 0
   * - R2 (bit 2)
     - 4
     - 0, 0
   * - R1 (bit 1)
     - 2
     - 0, 0
   * - R00 (bit 0)
     - 1
     - -3.105 um, -3.415 um
   * - Dummies
     - 8
     - 0, 0

Bits 4 to 1 sit exactly about the centre and the fixed part within 0.14 um
of it. Bit 0 is a single unit, so it can only sit next to the centre, on one
of the four units around it.

10.3 Layout pictures
--------------------

The pictures below are generated from the layouts of commit 963a98d by
scripts/layout_png.tcl (`make pictures`).

.. figure:: plots/shim_core_layout.png

   Layout of shim_core

.. figure:: plots/shim_cascode_layout.png

   Layout of shim_cascode

.. figure:: plots/shim_rcbank_layout.png

   Layout of shim_rcbank

.. figure:: plots/shim_startup_layout.png

   Layout of shim_startup

11 Typical curves
=================

The curves below were drawn by scripts/plots.tcl (`make plots`) at commit
8c68fb2, from `signoff sim` runs of the first release with blocks 1 to 3
extracted (capacitance only) and the schematic output bank. They show the
four plain outputs only, with the start-up block of the first release, and
they have not been drawn again for this release. The start-up and brown-out
curves therefore show the overshoot that the present start-up block limits
(section 9). Each names its corners in its footnote.

.. figure:: plots/trim_sweep.png

   Output current against trim code at 27 C and 1.8 V, with the chosen codes

.. figure:: plots/output_sweep.png

   Output current against output voltage, with the compliance window

.. figure:: plots/supply_sweep.png

   Output change against supply at the five corners

.. figure:: plots/temperature_sweep.png

   Output current against temperature, untrimmed and trimmed

.. figure:: plots/startup.png

   Start-up after a 5 us supply ramp, first release

.. figure:: plots/brownout.png

   Recovery from a 20 us supply dip to 1.07 V at ss_cold, first release

.. figure:: plots/mismatch_spread.png

   Output-to-output spread in 40 mismatch samples at tt, first release
