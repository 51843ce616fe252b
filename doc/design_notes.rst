=========================
shim-bias design notes
=========================

Each note below records one design failure met while the first cut was
built, with its cause and its fix. Together they are the record of attempts
for any row of the specification that stays unmet. Figures come from the
schematic netlists unless a note says otherwise.

1 Circuit
=========

1.1 Unit resistors placed with m= ran in parallel
--------------------------------------------------

The first RS was drawn as one res_high_po instance per segment with m set to
the number of unit resistors. The kit's m puts copies in parallel, so the
segments were 1/n² of their intended value and the core ran at about 30 uA in
an exploratory transient at tt. Every unit resistor is now its own instance in
series, which is also what the interdigitated layout will need.

1.2 MN2 left saturation behind a small MNC2
-------------------------------------------

With MNC2 at W/L = 40/1 and RN near 10 kOhm, an exploratory operating point
at tt showed VDS(MN2) of only 37 mV, so MN2 ran in triode and the loop gain
moved with supply. MNC2 was widened to 200/1, which lowers its VGS in weak
inversion, and RN was raised to about 16 kOhm (two res_high_po_0p69 of
L = 15.5 um). The headroom bench now reads VDS(MN2) of 115 mV at sf_cold and
1.62 V (`signoff sim signoff/shim_bias.toml headroom --corner sf_cold`).

1.3 Trim step uneven with R0 = 19 Ru
------------------------------------

With R0 = 19 Ru the trim steps were uneven across the range and code 16 did
not land on 10 uA. In moderate inversion the core current follows RS^-1.19
rather than 1/RS, so the steps grow toward high codes. R0 was raised to
25 Ru with Ru of about 195 Ohm (res_high_po_5p73, L = 2.15 um), which puts
10.02 uA at code 16 at tt. The trim sweep of `signoff run
signoff/shim_bias.toml` shows a step of 2.37% to 3.64% over codes 8 to 22 at
tt, sf_cold and fs_hot. This is slightly outside the 2.5% to 3.5% budget at
both ends, and the trimmed error stays below 1.5% at every corner (section 2),
so the budget miss is recorded and not chased further.

1.4 MSB transition too large from switch resistance
---------------------------------------------------

The first trim switches were nfet_01v8 of W/L = 40/0.15. At fs_hot swept to
1.62 V each had about 31 Ohm on, and the step from code 15 to code 16 was
3.8%. The switches are now 120/0.15 with 12 fingers, about 10 Ohm on at that
point, which brings the MSB step inside the others.

1.5 RC smaller than the first estimate
--------------------------------------

The first estimate put RC near 20 kOhm from VDS1/IIN. The short-channel cascodes MPCA
and MPCB have a VSG about 0.15 V below that of the long-channel mirror at the
same current, and that difference already adds to every mirror VDS. A full
20 kOhm would therefore spend input-branch headroom that the mirror does not
need, so RC is three res_high_po_0p69 of L = 7.36 um, about 12 kOhm. The
headroom bench reads 207 mV of VSD on MPA at sf_cold and 1.62 V, and the
compliance row holds within 0.05% at every corner.

1.6 Default code near the top of the running window
---------------------------------------------------

At ff_hot and fs_hot with low resistors the untrimmed output is 14.45 uA to
14.47 uA at code 16, which is close to the 15 uA upper bound of the running
check that every bench applies. A bench that runs those corners at a higher
code reports a failing value even though the circuit runs. No row does so
now, and any future row above code 16 at a low-resistor corner must expect
this.

2 Benches
=========

2.1 Trim bench saw only one block
---------------------------------

The trim command bench first named shim_core alone in its cell key, and
sign-off then handed it a netlist without the other three blocks, so the
bench stopped with an error at every corner. The bench now lists all four
leaf cells.

2.2 Start-up time read as a missing unit
----------------------------------------

At tt, ff_hot and fs_hot the outputs already sit above 90% of final when the
5 us ramp ends, so t90 is a few nanoseconds and sign-off took 0.002 us for a
figure printed without its prefix. The startup bench declares the figure as
printed.

2.3 Trapezoidal ringing on the loads
------------------------------------

With trapezoidal integration the output nodes rang from one time step to the
next, and the settle check saw outputs that never settled. Every deck uses
Gear integration.

3 Runs at the corners named for the first cut
==============================================

The figures below come from one `signoff run signoff/shim_bias.toml` on the
schematic netlists, read from its spec/values.csv. They are given for the
corners that each design-review finding names.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figure
   * - startup_time
     - ss_cold, sf_cold
     - 0.335 us, 0.446 us
   * - startup_time_mismatch, 40 samples at 1.62 V and -40 C
     - tt
     - 0.244 us to 0.271 us
   * - startup_current at 105 C
     - ff_hot, fs_hot
     - 0.107 uA, 0.095 uA
   * - line_regulation
     - sf_cold, tt, fs_hot
     - 0.128%, 0.094%, 0.083%
   * - output_compliance
     - sf_cold, fs_hot
     - 0.040%, 0.024%
   * - trimmed_accuracy, 1.62 V and 1.98 V
     - sf_cold (code 21)
     - 1.30%, 1.41%
   * - trimmed_accuracy, 1.62 V and 1.98 V
     - fs_hot (code 10)
     - 0.86%, 0.98%

The input branch at sf_cold and 1.62 V, code 16, was read from the settled
transient of the headroom bench at 38 us to 40 us. The core carries 7.10 uA.

.. list-table::
   :header-rows: 1

   * - Element
     - Drop
   * - VSG(MPA)
     - 1.2015 V
   * - I·RC
     - 94 mV
   * - VDS(MNC2), the branch's slack
     - 148 mV
   * - VDS(MN2) = I·RN
     - 115 mV
   * - I·RS
     - 61 mV

The saturation voltages of the devices were not read, because sign-off
renumbers devices and the bench reads node voltages only. MNC2 runs in weak
inversion at 7 uA, where about 4 UT (80 mV at -40 C) keeps it saturated.
