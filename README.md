# shim-bias

shim-bias is a 10 uA constant-gm current reference with four wide-swing
cascoded PMOS outputs, two regulated-cascode PMOS outputs and four
wide-swing cascoded NMOS sinks on SKY130 (sky130A). It biases the analog front end of
an optical-link receiver and runs from 1.62 V to 1.98 V over -40 C to 105 C.
An NMOS beta multiplier sets the current through a trimmed res_high_po source
resistor, and its PMOS mirror is a wide-swing cascode whose gates are biased
through a resistor in the input branch. The two regulated outputs hold the
drain of each copy at the drain of the input mirror device (PD) with a
folded-cascode error amplifier, for loads that need a higher output
resistance. The sinks take a quarter of the current from one more PMOS
copy into an NMOS mirror whose cascode gates are biased through a resistor
in the same way, for loads that need their bias pulled to ground. A kick
circuit starts the core and restarts it after a supply
dip, and it stops as soon as a sense of PG sees the mirror conduct, so PG is
not driven past its operating point. An enable pin shuts the reference down
and restarts it. The leaf blocks are xschem schematics and the top level is
hand-written SPICE. The start-up block, the core, the cascode mirror and
the regulated bank are drawn in Magic, and sign-off simulates their
extracted netlists with the output bank and the sink bank as schematics.

## 1 Block diagram

The six leaf blocks are wired as shown below.

```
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
```

The start-up departs from the specification's description, a
diode-connected pfet_01v8 with a long pull-up driving a kick nfet that a
core-sensing nfet turns off. The long pull-up remains, as four 0.42/20 pfets
with their gates on VSS, but the kick is released by MPS, one finger of the
mirror device on PG, against a mirror of the pull-up's current, through an
inverter on the kick gate. A diode-connected pull-up lifted the kick gate
only to VDD - VSG, below the kick device's threshold at ss_cold and sf_cold
and 1.62 V, so the reference did not start cold. A core-sensing nfet on NG
released the kick only after NG rose, with PG far below its operating
point, and the outputs peaked at up to 16 times their final value (design
review R1 and E8, design notes 1.11 and 1.16). Every start-up, restart,
peak and brown-out row of section 2 is met with the built block.

## 2 Results

The figures below come from one `signoff run signoff/shim_bias.toml` at
commit 8f88186, which ended in SIGNOFF OPEN (spec 45 of 46, faults 4 of 4).
The one open item is output_mismatch, which misses its limit and stands in
signoff/pending.
In it shim_startup, shim_core, shim_cascode and shim_rcbank are extracted
from their layouts (capacitance only), and shim_outbank, which the
specification keeps as a schematic, and shim_sinkbank, which is not drawn
yet, are simulated from their schematics. Sign-off reports such a figure as
"on the schematic" whenever one block is a schematic, so the netlist column
states what was simulated. Worst means the worst value over the five
corners (tt, ss_cold, ff_hot, sf_cold, fs_hot), any listed points and the
rows that repeat a row at the trimmed code, and over all ten outputs.

| Row | Limit | Worst | Where | Netlist | Run |
|---|---|---|---|---|---|
| typical_output | 9.7 uA to 10.3 uA | 10.02 uA | tt | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| trimmed_accuracy | 4% | 1.50% | ss_cold, 27 C, 1.98 V | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| output_compliance | 1.5% | 0.206% | fs_hot, code 10, -40 C | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| line_regulation | 2% | 0.279% | fs_hot, code 10, -40 C | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| startup_time | 10 us | 7.15 us | ss_cold | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| startup_time_mismatch | 10 us | 6.31 us | tt, 1.62 V, -40 C, 40 samples | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| startup_current | 0.5 uA | 0.339 uA | ff_hot, 105 C | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| output_mismatch | 1.5% at 3 sigma | 2.47%, missed | tt, 40 samples | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| output_mismatch | 1.5% at 3 sigma | 2.90%, missed | tt, 40 samples | every block a schematic | signoff sim --schematic |
| supply_power | 230 uW | 152.7 uW | tt | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| enable_restart | 10 us | 6.32 us | ss_cold | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| shutdown_output | 0.1 uA | 0.0023 uA | fs_hot | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| model_agreement | 2% | 0.523% | fs_hot | model against blocks 1 to 3 and shim_rcbank extracted | signoff run |
| supply_power_with_sinks (project row) | 230 uW | 224.9 uW | tt | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| kick_released (project row) | 50 mV | 0.000006 mV | fs_hot, 105 C | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| brownout_recovery (project row) | 10 us | 6.73 us | sf_cold, dip to 1.07 V | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| loop_peaking (project row) | 1 dB | 0 dB | every corner, -40 C and 105 C | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| startup_peak (project row) | 2 | 1.31 | ff_hot, code 10, -40 C | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| restart_peak (project row) | 2 | 1.32 | ff_hot, code 10, -40 C | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| startup_peak_mismatch (project row) | 2 | 1.37 | ff_hot, code 10, -40 C, 40 samples | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| restart_peak_mismatch (project row) | 2 | 1.41 | ff_hot, code 10, -40 C, 40 samples | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| startup_settling (project row) | 10 us | 8.28 us | ss_cold, 105 C | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| rc_compliance (project row) | 0.01% | 0.000017% | ss_cold, -40 C | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| rc_loop_peaking (project row) | 1 dB | 0 dB | every corner, 0.2 pF and 10 pF | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| rc_release (project row) | 10 us | 2.87 us | sf_cold, -40 C | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| sink_knee (reported) | none | 0.123 V to 0.190 V | every corner, -40 C and 105 C | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| sink_output_resistance (reported) | none | 64 MOhm to 120 MOhm | every corner, -40 C and 105 C | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| rc_output_resistance (reported) | none | 459 GOhm to 1,360 GOhm | every corner, -40 C and 105 C | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| plain_output_resistance (reported) | none | 0.177 GOhm to 0.215 GOhm | every corner, -40 C and 105 C | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| supply_power_corners (reported) | none | 97.3 uW to 242.5 uW | ss_cold to fs_hot | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| untrimmed_output (reported) | none | 7.09 uA to 14.47 uA | ss_cold to fs_hot | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| temperature_drift (reported) | none | 39.1% to 39.3% | every corner | blocks 1 to 3 and shim_rcbank extracted | signoff run |
| input_branch_slack (reported) | none | 106.6 mV | sf_cold, code 21, -40 C, 1.62 V | blocks 1 to 3 and shim_rcbank extracted | signoff run |

The sinks are the slowest outputs at start-up at ss_cold, because their
input branch charges the gates of MNB and MNO1 to MNO4 with a quarter of
the current. output_mismatch is the largest difference over all ten
outputs over their mean, and the specification judges it on the
schematic. The second output_mismatch line comes from `signoff sim
signoff/shim_bias.toml mismatch --corner tt --schematic --samples 40` at
the same commit. The row misses its 1.5% in both, while the spread within
the six sourcing outputs is 1.17% and within the four sinks 1.12% at
3 sigma in the samples of the sign-off run (1.13% and 1.23% on the
schematic). The four sinks share one input branch at a quarter of the
current, and the errors of its PMOS copy MPS0 and NMOS diode MNB move
them together against the sources. Within the 230 uW of
supply_power_with_sinks that branch cannot carry enough current to bring
the row within its limit (datasheet section 8.2), so the row stays open.
output_compliance sweeps the sources from 0.2 V to VDD - 0.6 V and the
sinks from 0.35 V to VDD - 0.2 V, so its figure does not cover a sink
below 0.35 V. The supply power at ff_hot and fs_hot
(1.98 V, 105 C, untrimmed code 16, where each output carries 14.5 uA) is
above 230 uW. The specification binds supply power at typical only, so
those corners are reported.

Each drawn block also has a configuration of its own, which checks its DRC in
the kit's KLayout deck and in Magic's full rules, its LVS against the
schematic and its own rows on its extracted netlist. The configurations of
the core and the regulated bank extract them with wire resistance, so that
the returns of RS, S0 and MN1 and the drop along the bank's rails are seen.
The figures below come from `signoff run signoff/CELL.toml` for each block
at commit 963a98d, all with SIGNOFF PASS.

| Block | Area | Budget | Block row | Worst |
|---|---|---|---|---|
| shim_startup | 947 um² | 1,500 um² | kick_current, at least 20 uA | 35.0 uA at ss_cold |
| shim_core | 6,218 um² | 10,000 um² | drain_sensitivity, at most 1% | 0.077% at fs_hot |
| shim_core | | | trim_step, codes 0 to 22, 1.5% to 4.5% | 1.81% to 3.91% |
| shim_cascode | 7,369 um² | 9,000 um² | copy_error, at most 1.5% | 0.017% at sf_cold |
| shim_rcbank | 9,110 um² | 9,500 um² | copy_error of IRC1 and IRC2, at most 1.5% | 0.041% at ss_cold |

The steps of the core's current from code 22 to code 31 are reported and
not gated. They reach 5.40% at fs_hot, against the 4.5% of trim_step,
because RS = 25 Ru + (31 - code) Ru puts the top steps at 4.7% to 5.0%
even on the schematic.

The reported rows for a receiver designer (output noise, supply rejection
against frequency, supply current when shut down and the transconductance
of a load) are in doc/datasheet.rst, section 4.

The planted faults are caught in the same run. The kick gate tied to VSS
fails startup_time. The amplifier inputs of IRC1 swapped, in schematic and
layout alike, fail rc_compliance. The gates of the four sink cascodes wired to NMB instead of
NCB fail typical_output. The 16-unit RS segment drawn with 8 units, in
schematic and layout alike, fails model_agreement, because the model's unit
count against code is the drawn one and no fit reaches the slipped currents.
An RS segment contact left out of the core's layout fails the LVS of
shim_core. signoff/pending lists every row and part that is not met or not
built yet, and CI prints it. The ends of the trim range and the crossing
corners were run outside CI for the first release (`make range-ends`, `make
crossings`), and doc/design_notes.rst records their figures. They have not
been run again with the regulated bank, the sink bank and the new start-up
block.

## 3 Layout

Each drawn block is placed and wired by one Magic Tcl script in layout/, run
in batch into build/layout/. Every block has its pins on metal2 or metal3 at
its outline and rails along its edges, and every current-carrying path runs
in metal. The matching is listed below.

| Block | Matching |
|---|---|
| shim_startup | Every device in its own guard ring, MPU as four 0.42/20 strips joined end to end, MPS (one 18/6 finger of the mirror device, drawn as two 9 um fingers) beside the inverter with a 9 um S between them |
| shim_core | MN1 in the middle of the eight MN2 copies with a dummy at each end, RS as 16 columns of four units with a dummy column at each end, RN as two strips between dummies. The segments of bits 4 to 1 and R0 have their centroids at the array's centre, and bit 0 is a single unit next to it. The array has no dummy rows. Every return of RS, S0 and MN1 runs in metal to a metal2 trunk and the VSS rail |
| shim_cascode | MPA and MPB as two rows of two-finger units in the order A B A B over B A B A, with a dummy finger at each row end, MPCA and MPCB each in a well tied to its source, RC as three strips. The VDD rail feeds MPA and MPB alone |
| shim_rcbank | MPR1 and MPR2 in the same common-centroid rows with a dummy finger at each row end, MPCR1 and MPCR2 each in a well tied to its source, and the two amplifiers side by side, drawn alike |

The layout pictures in doc/plots/ are generated from the layouts by `make
pictures`.

## 4 Pins

The top-level subcircuit shim_bias in spice/shim_bias.spice has the pins
below. shim_bias_split has the same pins plus VDDSU and VSSSU, the start-up
block's own supply and ground, and the inner nets PG, PC, NC and NG, so that
the start-up and loop benches can measure and inject there.

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | |
| EN | input, VDD domain | High runs the reference, low shuts it down |
| TRIM4 to TRIM0 | input, VDD domain | Trim code 0 to 31, default 16. A higher code gives more current |
| IOUT1 to IOUT4 | output | 10 uA sourced into loads between 0.2 V and VDD - 0.6 V |
| IRC1, IRC2 | output | 10 uA sourced through a regulated cascode into loads between 0.2 V and VDD - 0.6 V |
| ISNK1 to ISNK4 | output | 10 uA sunk from loads between 0.35 V and VDD - 0.2 V |

## 5 Use

The project needs the machine's tools on PATH (ngspice, xschem, magic,
netgen, klayout, openvaf, tclsh and make) and the sky130A kit under
PDK_ROOT. It also needs `signoff`,
the sign-off command of this machine, which judges every figure against the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything failing stands in signoff/pending.

The main simulation netlists the schematics and draws the layouts into
build/, then runs the function bench at tt:

    make

Every test, that is the check of the generated files, the tcltest files and
`signoff run` on each configuration in signoff/, runs with:

    make test

CI runs .ci/run, which installs what it needs, runs `make test` and prints
signoff/pending. On a fresh clone of commit 535a8e0 with an empty HOME it
took 1,114 s on eight cores, shim_bias.toml 917 s of it.

The layout pictures are plotted by Magic on a virtual frame buffer (Debian
package xvfb) and written as PNG by Tcl:

    make pictures

The datasheet plots are drawn by gnuplot (Debian package gnuplot-nox) from
`signoff sim` runs of the extracted reference, in about four minutes:

    make plots

The behavioural model is compiled by OpenVAF into build/model/, and `make
grid` fits it at every corner and runs it over the full grid of code,
temperature, supply and output voltage:

    make model
    make grid

The model is also held against the transistors where its fit does not
reach (below 1.62 V, 0.15 V and 0.05 V below the rail, from 0 V of supply
and through trim code changes) by a recorded run outside CI:

    make model-checks

The centroid of each RS segment in the drawn core is printed from its GDS
by:

    make centroids

This design has no logic, so the specification's items for logic (a
self-checking bench around the model, a reset test in Icarus and the
OpenROAD flow) do not apply to it.

## 6 Files

The sources are laid out as follows.

| Path | Contents |
|---|---|
| xschem/ | The six leaf schematics and the xschemrc |
| spice/ | shim_bias.spice, the hand-written top level |
| benches/ | ngspice decks, their shared pieces, the trim and model command benches, and the plot decks in plots/ |
| layout/ | One Magic Tcl script for each drawn block |
| model/ | shim_bias.va, the Verilog-A model |
| scripts/ | Tcl trim procedure, model fit, ngspice runner, crossing-corner writer, full-grid and model-check script, datasheet plot script, and the layout picture and RS centroid scripts |
| signoff/ | shim_bias.toml, one configuration for each drawn block, the copy of the locked limits, and pending |
| tests/ | tcltest files, their inputs in cases/ and the planted faults in faults/ |
| doc/ | datasheet.rst, design_review.rst, design_notes.rst, and the plots and layout pictures in plots/ |

The code sweeps in tests/cases/ are typed out by tests/cases/trim_cases.tcl.
Edit the script and run `make cases`. `make test` checks that the committed
files match it. The plots in doc/plots/ are generated by scripts/plots.tcl
and scripts/layout_png.tcl and say so in each picture.
