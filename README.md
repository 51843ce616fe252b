# shim-bias

shim-bias is a 10 uA constant-gm current reference with four wide-swing
cascoded PMOS outputs on SKY130 (sky130A). It biases the analog front end of
an optical-link receiver and runs from 1.62 V to 1.98 V over -40 C to 105 C.
An NMOS beta multiplier sets the current through a trimmed res_high_po source
resistor, and its PMOS mirror is a wide-swing cascode whose gates are biased
through a resistor in the input branch. A kick circuit starts the core, and
an enable pin shuts it down and restarts it. The leaf blocks are xschem
schematics and the top level is hand-written SPICE.

## 1 Block diagram

The four leaf blocks are wired as shown below.

```
 VDD ──┬──────────────┬──────────────────────────┬──────────────────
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
```

## 2 Results

The figures below come from `signoff run signoff/shim_bias.toml` on the
schematic netlists of all four blocks. No block is drawn yet, so no figure is
extracted, and the rows that the specification binds with blocks 1 to 3
extracted are met on the schematic only. Worst means the worst value over the
five corners (tt, ss_cold, ff_hot, sf_cold, fs_hot) and any listed points.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| typical_output | 9.7 uA to 10.3 uA | 10.02 uA | tt | schematic |
| trimmed_accuracy | 4% | 1.46% | ss_cold, 27 C, 1.98 V | schematic |
| output_compliance | 1.5% | 0.046% | ff_hot, code 10, -40 C | schematic |
| line_regulation | 2% | 0.146% | ss_cold, code 21, -40 C | schematic |
| startup_time | 10 us | 0.446 us | sf_cold | schematic |
| startup_time_mismatch | 10 us | 0.271 us | tt, 1.62 V, -40 C, 40 samples | schematic |
| startup_current | 0.5 uA | 0.111 uA | ff_hot, code 10, 105 C | schematic |
| kick_released (project row) | 50 mV | 2.0 mV | ff_hot, 105 C | schematic |
| output_mismatch | 1.5% at 3 sigma | 0.86% | tt, 40 samples | schematic |
| supply_power | 230 uW | 108.3 uW | tt | schematic |
| enable_restart | 10 us | 0.681 us | ss_cold | schematic |
| shutdown_output | 0.1 uA | 0.0008 uA | fs_hot | schematic |
| model_agreement | 2% | not measured | | the model is not built |
| untrimmed_output (reported) | none | 7.10 uA to 14.47 uA | sf_cold to fs_hot | schematic |
| temperature_drift (reported) | none | 39.1% to 39.3% | all corners | schematic |

The worst figures of line, compliance and start-up include the rows that
repeat them at the trimmed code. signoff/pending lists every row and part
that is not met or not built yet, and CI prints it.

## 3 Pins

The top-level subcircuit shim_bias in spice/shim_bias.spice has the pins
below. shim_bias_split has the same pins plus VDDSU and VSSSU, the start-up
block's own supply and ground, for the start-up bench.

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | |
| EN | input, VDD domain | High runs the reference, low shuts it down |
| TRIM4 to TRIM0 | input, VDD domain | Trim code 0 to 31, default 16. A higher code gives more current |
| IOUT1 to IOUT4 | output | 10 uA sourced into loads between 0.2 V and VDD - 0.6 V |

## 4 Use

The project needs the machine's tools on PATH (ngspice, xschem, tclsh and
make) and the sky130A kit under PDK_ROOT. It also needs `signoff`,
the sign-off command of this machine, which judges every figure against the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything failing stands in signoff/pending.

The main simulation netlists the schematics into build/ and runs the
function bench at tt:

    make

Every test, that is the schematic check, the tcltest files and `signoff run`
on each configuration in signoff/, runs with:

    make test

## 5 Files

The sources are laid out as follows.

| Path | Contents |
|---|---|
| xschem/ | The four leaf schematics, the script that types them out, and the xschemrc |
| spice/ | shim_bias.spice, the hand-written top level |
| benches/ | ngspice decks, their shared pieces and the trim command bench |
| scripts/ | Tcl trim procedure and ngspice runner |
| signoff/ | shim_bias.toml, the copy of the locked limits, and pending |
| tests/ | tcltest files, their inputs in cases/ and the planted fault in faults/ |
| doc/ | design_review.rst and design_notes.rst |

The schematics in xschem/ are typed out by xschem/leaf_schematics.tcl, and
the code sweeps in tests/cases/ by tests/cases/trim_cases.tcl. Edit a script
and run `make schematics` or `make cases`. `make test` checks that the
committed files match their scripts.
