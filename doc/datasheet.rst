=====================
shim-bias datasheet
=====================

1 Description
=============

shim-bias is a 10 uA constant-gm current reference with four wide-swing
cascoded PMOS outputs on SKY130 (sky130A). It biases the analog front end of
an optical-link receiver and runs from 1.62 V to 1.98 V over -40 C to
105 C. An NMOS beta multiplier (MN1 and eight copies MN2) sets its current
through a trimmed res_high_po source resistor RS, so the transconductance of
devices matched to MN1 is held near 1/RS while the current itself rises
with temperature. Its PMOS mirror is a wide-swing cascode whose cascode gates
are biased through a resistor RC in the input branch. A start-up block kicks
the core at power-up and after a supply dip, and the enable pin shuts the
reference down.

The reference is built from four leaf blocks, wired as shown below.

.. code-block:: text

    VDD ──┬──────────────┬──────────────────────────┬───────────────────
          │              │ shim_cascode             │ shim_outbank
          │              │ MPA  MPB   360/6         │ MPO1..4   360/6
          │              │ MPCA MPCB  120/0.5       │ MPCO1..4  120/0.5
    EN ── shim_startup   │ RC (12 k) from PG to PC  │     │
          MPU  MNK ─► PG │      │PC      │NC        │  IOUT1..4 ─► loads
          MNS ◄─ NG      │ shim_core
          EN switches    │ MNC2 (gate NC)  RN (16 k) from NC to NG
                         │ MN2 (8 x MN1)   MN1 (diode, NG)
                         │ RS = 25 Ru + 16, 8, 4, 2, 1 Ru ◄── TRIM4..0
    VSS ──┴──────────────┴──────────────────────────────────────────────

shim_startup, shim_core and shim_cascode are drawn in Magic. shim_outbank
stays a schematic, with estimated wire loads, until the product places the
outputs beside their loads.

2 Pins
======

The product subcircuit shim_bias in spice/shim_bias.spice has the pins below.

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
     - 10 uA each, sourced into loads between 0.2 V and VDD - 0.6 V

3 Operating conditions
======================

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
     - the compliance window
   * - Supply ramp at power-up
     - 5 us from 0 V
     - as simulated
   * - Trim code
     - 0 to 31
     - chosen once at 27 C and 1.8 V

4 Electrical characteristics
============================

The table below holds every row of the specification, every row that the
project added and every reported row. Unless the source says otherwise, a
figure comes from one `signoff run signoff/shim_bias.toml`, in which
shim_startup, shim_core and shim_cascode are simulated from their extracted
layouts (capacitance only) and shim_outbank from its schematic ("extracted"
below). Sign-off itself labels those figures "on the schematic", because one
block is a schematic. Worst is the worst value over the five corners and
every listed point, and Where names it.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 24 12 12

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Run
   * - typical_output
     - 9.7 uA to 10.3 uA
     - 10.015 uA
     - tt, default code
     - extracted
     - signoff run
   * - trimmed_accuracy
     - 4%
     - 1.445%
     - ss_cold, 27 C, 1.98 V, code 21
     - extracted
     - signoff run
   * - output_compliance
     - 1.5%
     - 0.046%
     - ff_hot, code 10, -40 C
     - extracted
     - signoff run
   * - line_regulation
     - 2%
     - 0.147%
     - ss_cold, code 21, -40 C
     - extracted
     - signoff run
   * - startup_time
     - 10 us
     - 0.395 us
     - ss_cold, code 21
     - extracted
     - signoff run
   * - startup_time_mismatch
     - 10 us
     - 0.267 us
     - tt, 1.62 V, -40 C, 40 samples
     - extracted
     - signoff run
   * - startup_current
     - 0.5 uA
     - 0.205 uA
     - ff_hot, 105 C
     - extracted
     - signoff run
   * - output_mismatch
     - 1.5% at 3 sigma
     - 0.997%
     - tt, 40 samples
     - extracted
     - signoff run
   * - supply_power
     - 230 uW
     - 108.4 uW
     - tt, outputs loaded
     - extracted
     - signoff run
   * - model_agreement
     - 2%
     - 0.526%
     - fs_hot, code 15, 1.62 V
     - model against extracted
     - signoff run
   * - enable_restart
     - 10 us
     - 1.056 us
     - ss_cold
     - extracted
     - signoff run
   * - shutdown_output
     - 0.1 uA
     - 0.00026 uA
     - fs_hot
     - extracted
     - signoff run
   * - kick_released (project)
     - 50 mV
     - 16.3 mV
     - fs_hot, -40 C
     - extracted
     - signoff run
   * - brownout_recovery (project)
     - 10 us
     - 3.55 us
     - ss_cold, dip to 1.07 V
     - extracted
     - signoff run
   * - loop_peaking (project)
     - 1 dB
     - 0 dB
     - every corner, -40 C and 105 C
     - extracted
     - signoff run
   * - untrimmed_output (reported)
     - none
     - 7.09 uA to 14.46 uA
     - sf_cold to fs_hot, default code
     - extracted
     - signoff run
   * - temperature_drift (reported)
     - none
     - 39.1% to 39.3%
     - every corner, -40 C to 105 C
     - extracted
     - signoff run
   * - input_branch_slack (reported)
     - none
     - 106.7 mV
     - ss_cold, code 21, -40 C, 1.62 V
     - extracted
     - signoff run
   * - output noise density (reported)
     - none
     - 23.1, 9.87, 5.68, 2.23 pA/√Hz at 1 kHz, 10 kHz, 100 kHz, 1 MHz
     - fs_hot
     - extracted
     - signoff run
   * - output noise, 1 kHz to 10 MHz (reported)
     - none
     - 6.65 nA rms
     - fs_hot
     - extracted
     - signoff run
   * - supply rejection (reported)
     - none
     - 41.7, 34.8, 16.4, 8.8, -4.8 dB at 10 Hz, 10 kHz, 100 kHz, 1 MHz, 10 MHz
     - sf_cold and ss_cold
     - extracted
     - signoff run
   * - shutdown supply current (reported)
     - none
     - 1.99 nA
     - sf_cold, 105 C
     - extracted
     - signoff run
   * - gm of a 20/2 diode on one output (reported)
     - none
     - 154.1 uS to 204.5 uS
     - ss_cold 105 C to ff_hot -40 C
     - extracted
     - signoff run
   * - gm of the 2/1 bench load (reported)
     - none
     - 81.5 uS to 112.4 uS
     - ss_cold 105 C to ff_hot -40 C
     - extracted
     - signoff run
   * - poly resistor noise over 4kTR (reported)
     - 0.9 to 1.1
     - 1.000
     - both resistor kinds, every corner
     - kit resistors alone
     - signoff run

The noise figures hold the thermal noise of the poly resistors, which the
kit models (the noise of each kind is 1.000 times 4kTR), but not their
flicker noise, which the kit does not model. A .noise run at tt outside
sign-off put most of the output noise power in the output's own mirror
fingers (70%) and in MN1 (14%). The rejection falls to -4.8 dB at 10 MHz at
the cold corners. A hand sweep at sf_cold outside sign-off showed a notch
near 5 MHz and then a rise that behaves as about 65 fF from VDD to each
output, and the path was not traced. A receiver that needs rejection above
1 MHz must therefore filter VDD. The gm of a 20/2 diode moves by 2.9% to
3.7% over temperature at one corner while the current drifts by 39%. Its
spread over the corners (32.7% at the default code) follows the spread of
RS, and it was not run at the trimmed codes.

Each drawn block has a configuration of its own, which checks its DRC in
the kit's KLayout deck and in Magic's full rules, its LVS against the
schematic and one row of its own on its extracted netlist. The rows below
come from `signoff run signoff/CELL.toml`, each with SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - Block
     - Row
     - Worst
     - Where
   * - shim_startup
     - kick_current, at least 20 uA
     - 357 uA
     - ss_cold
   * - shim_core
     - drain_sensitivity, at most 1%
     - 0.077%
     - fs_hot
   * - shim_cascode
     - copy_error, at most 1.5%
     - 0.017%
     - sf_cold

5 Trim procedure
================

Each part is trimmed once, at 27 C and 1.8 V, with its outputs on their
loads. The mean output current is measured at every code from 0 to 31, and
the code whose current lies nearest 10 uA is stored and driven on TRIM4 to
TRIM0 from then on. A tie goes to the lower code. The procedure is
shim::trim::pick in scripts/trim.tcl, which reads a sweep of two columns
(code and current in amperes) with shim::trim::pick_file. It refuses a sweep
with a missing or repeated code, a current that is not a positive number or
that exceeds 1 mA, a sweep that moves by less than 1% over the codes, and a
target outside the sweep.

One code moves the current by 2.4% to 3.6% between codes 8 and 22, so the
trimmed error is at most about 1.8% before supply and mismatch are added.
The trim bench of sign-off runs the same procedure on simulated sweeps and
chose the codes below.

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
     - 0.100%
     - 0.194%
     - extracted, signoff run
   * - ss_cold
     - 21
     - 1.316%
     - 1.445%
     - extracted, signoff run
   * - ff_hot
     - 10
     - 0.791%
     - 0.893%
     - extracted, signoff run
   * - sf_cold
     - 21
     - 1.291%
     - 1.405%
     - extracted, signoff run
   * - fs_hot
     - 10
     - 0.813%
     - 0.934%
     - extracted, signoff run

6 Behavioural model
===================

6.1 Equations
-------------

model/shim_bias.va is a Verilog-A model with the pins of shim_bias. The core
current I solves

.. math::

   I \cdot R_S = U_T \left[ F\!\left(\frac{I}{I_{spec}}\right)
                 - F\!\left(\frac{I}{K \, I_{spec}}\right) \right],
   \qquad F(i) = 2 \ln\!\left(e^{\sqrt{i}} - 1\right)

which is the drop across RS set by MN1 and the K = 8 times wider MN2 at the
same current, with F the inverse of the EKV interpolation. It runs from
I = U_T ln(K) / R_S in weak inversion to the square law in strong inversion.
RS holds the drawn unit count, 25 units plus a segment of 2^bit units for
every low trim bit, each unit of r_unit. r_unit and I_spec follow
1 + tc1 dT + tc2 dT² about 27 C. Each output gives

.. math::

   I_{out,k} = g_k \, I \, \bigl(1 + s_{line} (V_{DD} - 1.8)\bigr)
               \bigl(1 + \lambda (h - V_{DD}/2)\bigr) \tanh(h / v_{knee})

with h = VDD - Vout, and the supply draws supply_ratio times I besides the
outputs. The pins EN and TRIM4 to TRIM0 switch at VDD/2 with a smooth step.

6.2 Parameters and fit
----------------------

The model bench (benches/model.tcl) fits the parameters at every corner of
sign-off from the transistors, blocks 1 to 3 extracted. Codes 0 and 31 at
-40 C, 27 C and 105 C and 1.8 V give r_unit and I_spec at each temperature
and so their temperature coefficients, code 16 at 1.62 V, 1.8 V and 1.98 V
gives the line slope, and output 1 at 0.2 V, 1.2 V and 1.7 V gives the
output slope and the knee. The unit count against code and K are the drawn
ones and are never fitted, so a segment of the wrong size leaves currents
that no fit can reach. The parameters fitted at tt are listed below.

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
     - 3.49e-3 /K, 6.5e-8 /K²
     - its temperature coefficients
   * - line
     - 2.58e-3 /V
     - output change per supply volt
   * - lambda
     - 4.49e-4 /V
     - output change per volt below VDD/2
   * - v_knee
     - 56.2 mV
     - headroom scale of the output knee
   * - gain1 to gain4
     - 1.0000
     - each output over their mean
   * - supply_ratio
     - 2.01
     - internal supply current over one output

The bench then runs the transistors and the compiled model over the supply
sweep (1.62 V, 1.71 V, 1.8 V, 1.89 V and 1.98 V) at codes 4, 7, 8, 10, 15,
16, 21 and 27, none of them a fit point, at the corner's temperature, with
every output on its load. The worst difference at each corner is below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Corner
     - Worst error
     - Where
   * - tt
     - 0.298%
     - code 15, 1.62 V
   * - ss_cold
     - 0.203%
     - code 16, 1.98 V
   * - ff_hot
     - 0.520%
     - code 15, 1.62 V
   * - sf_cold
     - 0.162%
     - code 16, 1.98 V
   * - fs_hot
     - 0.526%
     - code 15, 1.62 V

These figures are from `signoff run` (model against extracted). Under the
planted fault tests/faults/rs_segment_short.patch, which draws the 16-unit
segment with 8 units in both schematic and layout, the fit finds no law
that passes codes 0 and 31 and the row fails at every corner.

6.3 Use
-------

The model is compiled by OpenVAF (`make model` writes
build/model/shim_bias.osdi) and loaded in ngspice with pre_osdi. The model
bench writes each corner's card as shim_bias_CORNER.lib into its run folder,
and a deck instantiates the model as an N device.

.. code-block:: text

    .include shim_bias_tt.lib
    nref vdd 0 en trim4 trim3 trim2 trim1 trim0 iout1 iout2 iout3 iout4 shim_bias_tt
    .control
    pre_osdi build/model/shim_bias.osdi
    ...
    .endc

The model is continuous in time and holds no start-up, shutdown transient,
noise or mismatch. `make grid` runs it over the full grid of code,
temperature, supply and output voltage, and the design notes record the
result (section 4.6).

7 Layout and area
=================

Each drawn block is placed and wired by one Magic Tcl script in layout/.
The areas below are from `signoff run signoff/CELL.toml`, against the
budgets of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 54

   * - Block
     - Area
     - Budget
     - Matching
   * - shim_startup
     - 482 um²
     - 1,500 um²
     - every device in its own guard ring
   * - shim_core
     - 6,177 um²
     - 10,000 um²
     - MN1 centred among the eight MN2 copies with dummies, RS as 16
       columns of four units with the segments interdigitated about the
       centre and a dummy column at each end, RN as two matched strips
   * - shim_cascode
     - 7,369 um²
     - 9,000 um²
     - MPA and MPB interleaved A B A B over B A B A with dummy fingers,
       MPCA and MPCB each in a well tied to its source

.. figure:: plots/shim_core_layout.png

   Layout of shim_core, generated by scripts/layout_png.py

.. figure:: plots/shim_cascode_layout.png

   Layout of shim_cascode, generated by scripts/layout_png.py

.. figure:: plots/shim_startup_layout.png

   Layout of shim_startup, generated by scripts/layout_png.py

8 Typical curves
================

The curves below are drawn by scripts/plots.tcl (`make plots`) from
`signoff sim` runs with blocks 1 to 3 extracted and the schematic output
bank, and each names its corners in its footnote.

.. figure:: plots/trim_sweep.png

   Output current against trim code at 27 C and 1.8 V, with the chosen codes

.. figure:: plots/output_sweep.png

   Output current against output voltage, with the compliance window

.. figure:: plots/supply_sweep.png

   Output change against supply at the five corners

.. figure:: plots/temperature_sweep.png

   Output current against temperature, untrimmed and trimmed

.. figure:: plots/startup.png

   Start-up after a 5 us supply ramp

.. figure:: plots/brownout.png

   Recovery from a 20 us supply dip to 1.07 V at ss_cold

.. figure:: plots/mismatch_spread.png

   Output-to-output spread in 40 mismatch samples at tt
