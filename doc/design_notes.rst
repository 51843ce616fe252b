=========================
shim-bias design notes
=========================

Each note below records one design failure met while shim-bias was built,
drawn and extracted, with its cause and its fix. Together they are the record
of attempts for any row of the specification that stays unmet. Every figure
names the run that gave it. "Extracted" means shim_startup, shim_core and
shim_cascode from their Magic layouts (capacitance only) with the schematic
shim_outbank, and "schematic" means all four schematics.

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
14.47 uA at code 16, which was close to the 15 uA upper bound of the first
running check. A bench at a higher code at those corners printed its failing
value on a running circuit. The running check now accepts 1 uA to 50 uA
(section 3.4), and the ends of the trim range are measured (section 4.3).

1.7 Start-up slow to recover from a supply dip
----------------------------------------------

In the first cut MPU was two 0.42/20 devices with their gates on NG. After a
20 us dip to about 0.95 V, NG stayed near 0.5 V with the core at a few
hundred nA. MPU then had a source-gate voltage of only VDD - NG and charged K
with a few nA against MNS, so the kick fired late. The brown-out bench gave
11.41 us at ss_cold and 15.77 us at sf_cold for a dip to 0.95 V (`signoff
sim signoff/shim_bias.toml brownout --corner ss_cold,sf_cold`, schematic).

The start-up block was changed in the three attempts below (brown-out and
start-up benches with `signoff sim`, schematic). Attempt 1 ran at ss_cold
and sf_cold and attempt 2 at the four corners other than tt, each over
twelve depths from 0 V to 1.5 V. Attempt 3 ran at all five corners over the
same depths, and at ss_cold and sf_cold also from 1.03 V to 1.09 V in 10 mV
steps. The last column is kick_released, the kick gate with the core
running.

.. list-table::
   :header-rows: 1

   * - Attempt
     - MPU
     - MNS
     - Worst recovery
     - Worst K
   * - 1, first cut
     - 2 x 0.42/20, gates on NG
     - 4/1
     - 15.77 us (sf_cold, 0.95 V)
     - 2.0 mV
   * - 2
     - 4 x 0.42/20, gates on VSS
     - 4/1
     - 5.63 us (ss_cold, 1.0 V)
     - 4.5 mV
   * - 3
     - 4 x 0.42/20, gates on VSS
     - 2/2
     - 4.41 us (sf_cold, 1.07 V)
     - 16.2 mV

With the gates on VSS the pull-up no longer depends on NG, so a half-charged
NG cannot starve it. The slowest dips are those that leave the core just
above the current at which MNS releases K, because the core must then
recover on its own loop gain through the 100 pF of PG. A smaller MNS raises
that current. MNS of 1/2 gave 3.41 us but left K at 65 mV against the 50 mV
of kick_released at fs_hot and -40 C, and 1.5/2 gave 4.05 us with K at
25 mV. Attempt 3 was kept, because it keeps K a factor of 3 below its limit.
The extracted sign-off run gives 3.55 us at ss_cold for a dip to 1.07 V
(`signoff run signoff/shim_bias.toml`, extracted). The idle current of the
chain rose from 0.107 uA to 0.205 uA at ff_hot and 105 C, inside the 0.3 uA
budget.

1.8 Output copies modelled apart from the drawn mirror
------------------------------------------------------

Magic extracts MPA and MPB as twenty single fingers of 18/6, while the output
bank still modelled each copy as one device with nf = 20. The kit's models
give the two forms different currents at the same bias, from -0.83% at
sf_cold to +0.2% at fs_hot (hand runs of both forms outside sign-off, tt
equal), so the copies drifted from the extracted mirror. The output copies
are now twenty instances of 18/6 and their cascodes ten instances of 12/0.5,
drawn as vectored xschem instances. At sf_cold the outputs then read
7.097 uA with the extracted cascode, against 7.098 uA with all four
schematics before the change (`signoff sim ... function`). The 3-sigma output
mismatch of the 40-sample set rose from 0.86% to 1.00%, inside its 1.5%
(`signoff run`, extracted).

1.9 Bus taps shorted in the drawn core
--------------------------------------

The first drawn core joined each trim node to the unit buses on both sides
with xschem bus taps. xschem reports "Bus tap shorted" when a tap's output
is already named by another tap and exits with code 10, so the netlist rule
refused the schematic. Each end of a segment bus now joins its node by name
with a bus_connect entry.

1.10 Wire labels did not name nets
----------------------------------

xschem does not take a net name from the lab attribute of a wire, so an
unlabelled drawn net came out as net1 and the like, which would have broken
probes such as xstartup.k. Every inner net that a bench or a layout names
carries a lab_wire label.

2 Layout
========

2.1 Mirror drains too far from an n-tap
---------------------------------------

The first shim_cascode layout had taps only on the ring around its 18 um
rows, and Magic's full rules found 54 drain points more than 15 um from an
n-tap (LU.3). An n-tap strip now runs down the gate channel under the PG
plate and is strapped into the ring in local interconnect.

2.2 Contacts over the generator's guard rings
---------------------------------------------

In shim_startup, contacts painted in the top cell over the guard rings of the
generated devices clashed with the rings' own contacts, and Magic reported
overlaps between subcells and mcon width and spacing errors. The generator
now contacts each ring itself (viagb or viagt), and the rails only overlap
its metal1.

2.3 Half sizes divided as integers
----------------------------------

Tcl divides integers as integers, so half the width of the 1 um devices of
shim_startup came out as 0. MPI and MPE2 were placed 1 um off, and the U bar
ran too close to the gate pad of MPE2 (met1.2). Every half size in the
script is now divided by 2.0.

2.4 PC shorted to T4
--------------------

The first LVS of shim_core found PC and T4 merged. The MNC2 drain strap and
the S4 node strap ran in metal2 at the same height and touched where the two
device groups meet. Each strap now ends at its outermost via.

2.5 Core band fed through the substrate
---------------------------------------

The contact that ties the tap ring of the core's device band to the metal1
VSS link sat 0.3 um beyond the end of the link. Netgen still matched,
because the substrate joins the two, but sign-off reported the source of S0
as fed only through the substrate. The link now reaches over the contact.

2.6 Resistor heads counted twice with wire resistance
-----------------------------------------------------

A trial extraction of shim_core with wire resistance ("rc") put RS about
1 kOhm (9%) high and the core current about 5.6% low. Nearly all of it is
about 18 Ohm at each unit-to-unit junction, in the poly contact and local
interconnect of the resistor heads, which the kit's res_high_po model already
holds in its head resistance. Every block is therefore extracted with
capacitance only. A trial of shim_cascode with "rc" moved its copy error by
less than 0.01%.

3 Benches
=========

3.1 Trim bench saw only one block
---------------------------------

The trim command bench first named shim_core alone in its cell key, and
sign-off then handed it a netlist without the other three blocks, so the
bench stopped with an error at every corner. The bench now lists all four
leaf cells.

3.2 Start-up time read as a missing unit
----------------------------------------

At tt, ff_hot and fs_hot the outputs already sit above 90% of final when the
5 us ramp ends, so t90 is a few nanoseconds and sign-off took 0.002 us for a
figure printed without its prefix. The startup bench declares the figure as
printed.

3.3 Trapezoidal ringing on the loads
------------------------------------

With trapezoidal integration the output nodes rang from one time step to the
next, and the settle check saw outputs that never settled. Every deck uses
Gear integration.

3.4 Running window too narrow for the trim range
-------------------------------------------------

The first running check refused every output outside 5 uA to 15 uA, but the
reference runs from 4.8 uA (code 0, ss_cold and sf_cold, -40 C) to 25.7 uA
(code 31, fs_hot, 105 C), so the ends of the trim range could not be
measured, and parasitics could push a running circuit out of the window. The
window is now 1 uA to 50 uA. A core that rests at zero leaks far below
1 uA, and the upper bound still refuses a core that runs away.

3.5 Trim procedure silent at the ends of its range
--------------------------------------------------

The trim procedure returned code 0 or code 31 without a word when the target
lay outside the sweep or the sweep did not change with code, and it read a
last line cut short before its exponent ("31 1.3199999") as 1.32 A. It now
refuses a sweep that moves by less than 1% over the codes, a target outside
the sweep's range (both as out of trim range, which the trim bench turns
into its failing figure), and any current above 1 mA as garbled.

3.6 Kick gate read as not measured
----------------------------------

At tt, ss_cold and sf_cold the first start-up block held K below 1 mV, and
sign-off took such a figure in mV as a missing prefix, so a run of those
corners reported kick_released as not measured. The start-up bench now lists
kick_mv as printed. With the present start-up block K sits at 8.96 mV to
10.04 mV at tt (`signoff run signoff/shim_bias.toml`, extracted).

3.7 Loop bench lost its results between analyses
------------------------------------------------

The first loop bench computed its running check after the operating point
and its peaking after each AC run, and every analysis opened a new plot in
which the earlier vectors were gone. The results now live in one vector of
the const plot, set by index.

3.8 Noise analysis with nothing saved
-------------------------------------

The first noise bench kept a .save line from the transient benches, which
left .noise without its own vectors, and ngspice stopped with "no data saved
for Noise analysis". The deck printed its failing values. The noise bench
now saves nothing explicitly, and it selects the Sparse solver because noise
analysis refuses KLU.

3.9 Shutdown current read before it settled
-------------------------------------------

The first shutdown bench read the supply current 100 us after the enable pin
fell, while the output nodes were still discharging, so the figure was 6%
high at fs_hot and fourteen times the settled value at 27 C. ngspice's
default gmin of 1 pS also added about 0.1 nA, ten times the leakage at
27 C. The transient now only proves a normal start and that PG reaches VDD
and NG reaches VSS, and the figure comes from an operating point with the
enable pin low, gmin at 10 fS and every output checked below 1 uA. With
gmin at 1 fS the operating point did not converge at -40 C, and the check
printed the failing value.

3.10 Result vectors not cleared
-------------------------------

In ngspice vector(n) holds 0, 1, 2 and so on, so a result slot that a deck
never sets holds a value that can read as a result. The noise, supply
rejection, shutdown and transconductance decks clear their result vectors
with 0*vector(n). The older decks set every slot before they read it.

3.11 Plot script and gnuplot text
---------------------------------

gnuplot's enhanced text set the underscore of every corner name as a
subscript, and an apostrophe in a title ended its quoted string, so the plot
script uses the noenhanced option and doubles quotes in titles. It first
expected five columns from wrdata, which with wr_singlescale writes the
time column and one column for each of the five vectors, so it refused the
start-up and brown-out data until it expected six.

4 Runs
======

4.1 Sign-off figures at the corners the review names
----------------------------------------------------

The figures below come from one `signoff run signoff/shim_bias.toml`,
extracted, read from its spec/values.csv. They are given for the corners that
each design-review finding names.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figure
   * - startup_time
     - ss_cold, sf_cold
     - 0.388 us, 0.386 us
   * - startup_time_mismatch, 40 samples at 1.62 V and -40 C
     - tt
     - 0.248 us to 0.267 us
   * - startup_current at 105 C
     - ff_hot, fs_hot
     - 0.205 uA, 0.199 uA
   * - line_regulation
     - sf_cold, tt, fs_hot
     - 0.128%, 0.095%, 0.084%
   * - output_compliance
     - sf_cold, fs_hot
     - 0.041%, 0.024%
   * - trimmed_accuracy, 1.62 V and 1.98 V
     - sf_cold (code 21)
     - 1.29%, 1.41%
   * - trimmed_accuracy, 1.62 V and 1.98 V
     - fs_hot (code 10)
     - 0.81%, 0.93%

The input branch at sf_cold and 1.62 V, code 16, was read from the settled
transient of the headroom bench at 38 us to 40 us in the same run. The core
carries 7.10 uA.

.. list-table::
   :header-rows: 1

   * - Element
     - Drop
   * - VSG(MPA)
     - 1.2018 V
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

The trim sweeps of the same run give a step of 2.38% to 3.64% over codes 8
to 22 at every corner, slightly outside the 2.5% to 3.5% budget at both ends
as in section 1.3.

4.2 Brown-out and loop
----------------------

The brown-out row of the same run gives the worst recovery at each corner
below, over fifteen depths from 0 V to 1.5 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst recovery
     - Depth
   * - tt
     - 2.61 us
     - 0.95 V
   * - ss_cold
     - 3.55 us
     - 1.07 V
   * - ff_hot
     - 2.17 us
     - 0.8 V
   * - sf_cold
     - 3.43 us
     - 1.1 V
   * - fs_hot
     - 1.85 us
     - 0.8 V

The loop row gives 0 dB of peaking at every corner at -40 C and 105 C, so
the responses of NG and PG to injected current never rise above their value
at 100 Hz. A positive-feedback loop whose gain stays below 1, about 0.32 in
the architecture's estimate, has real closed-loop poles while its own poles
are real, so no peaking was expected.

4.3 Ends of the trim range
--------------------------

`make range-ends` runs line and compliance at codes 0 and 31, at every corner
and at -40 C and 105 C (extracted). Every output ran inside the running
window, from 4.79 uA (code 0, ss_cold, -40 C) to 25.7 uA (code 31, fs_hot,
105 C). Compliance stays between 0.017% and 0.059%, the worst at code 0,
sf_cold and -40 C. Line regulation is 0.09% to 0.21% at code 0 and 0.44% to
1.08% at code 31, the worst at ff_hot and 105 C, where the core carries
its largest current. The headroom at that point was not read. That figure meets the 2% of line_regulation but exceeds the 1%
budget of the architecture. A part is trimmed toward code 31 only when its
resistors are high, and with high resistors code 31 gives at most 0.84%
(sf_cold, 105 C), so no row is added.

4.4 Crossings
-------------

`make crossings` runs the function and start-up benches at every crossing
of process (tt, ss, ff, sf and fs), temperature (-40 C and 105 C), supply
(1.62 V and 1.98 V) and passives (resistors and capacitors at the end that
goes with the transistors and at the opposite end), 40 corners in all
(extracted). The reference ran at every crossing, and every start-up row
held. The worst figures of each process are given below.

.. list-table::
   :header-rows: 1

   * - Process
     - Outputs
     - Start-up time
     - Start-up current
     - K running
   * - tt
     - 7.08 uA to 14.48 uA
     - 0.261 us
     - 0.214 uA
     - 18.3 mV
   * - ss
     - 7.09 uA to 14.52 uA
     - 0.388 us
     - 0.194 uA
     - 17.5 mV
   * - ff
     - 7.07 uA to 14.44 uA
     - 0.151 us
     - 0.236 uA
     - 19.2 mV
   * - sf
     - 7.10 uA to 14.50 uA
     - 0.386 us
     - 0.193 uA
     - 15.0 mV
   * - fs
     - 7.07 uA to 14.46 uA
     - 0.149 us
     - 0.235 uA
     - 22.4 mV

No block stopped working and no row was missed, so no crossing is kept as a
row. The start-up current is given at every crossing, including those at
-40 C, where the specification does not bind it.

4.5 Drawn schematics against the typed-out ones
-----------------------------------------------

The four leaf schematics were first typed out by a script as grids of
devices with a label on every pin. They are now drawn with wires, and the
RS segments, the MN2 copies and the output copies are vectored instances.
Before the script was retired, each new netlist was compared with the one
that the script's schematic gave, with netgen and the kit's setup file.
Every cell gave "Circuits match uniquely" with no property errors (12
devices in shim_startup, 73 in shim_core, 7 in shim_cascode and 124 in
shim_outbank). Only the names of series nodes (R0_5 is now R0[5]) and of
vectored instances (XMN2a is now XMN2[7]) changed. The three block
configurations then gave SIGNOFF PASS with the layouts matched against the
new netlists.

4.6 Model over the full grid
----------------------------

`make grid` fits the model at every corner with the model bench and runs it
over codes 0 to 31, seven temperatures from -40 C to 105 C, five supplies
from 1.62 V to 1.98 V and output 1 from 0.2 V to VDD - 0.6 V in 50 mV steps.
The table below is from that run (model, fitted to the extracted blocks 1 to
3 with the schematic output bank). The code is the one nearest 10 uA at
27 C, 1.8 V and 0.9 V, and the low and high currents are the extremes at
that code over the rest of the grid, so they hold the drift with
temperature, which the specification does not bind.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Lowest
     - Highest
     - Compliance, every code
     - Line, every code
   * - tt
     - 16
     - 8.18 uA
     - 12.14 uA
     - 0.036%
     - 0.051%
   * - ss_cold
     - 21
     - 8.29 uA
     - 12.29 uA
     - 0.036%
     - 0.053%
   * - ff_hot
     - 10
     - 8.25 uA
     - 12.24 uA
     - 0.036%
     - 0.046%
   * - sf_cold
     - 21
     - 8.29 uA
     - 12.29 uA
     - 0.038%
     - 0.051%
   * - fs_hot
     - 10
     - 8.24 uA
     - 12.25 uA
     - 0.034%
     - 0.051%

The model's compliance is its fitted output slope, and its line is one
slope for every code, so those two columns repeat what the fit measured at
code 16 and say nothing new about other codes. The transistors give
compliance and line at the ends of the code range in section 4.3.

5 Model
=======

5.1 DC sweeps of the whole reference did not converge
-----------------------------------------------------

The first model bench took its points from .dc sweeps of supply and trim
code. Every point restarted gmin stepping, so 480 points took 77 s at one
corner, and at ff_hot, -40 C and 1.98 V (code 16) the sweep returned a false
solution with -55 uA at the outputs after gmin and source stepping had
failed. The bench now reads every point from a settled window of a
transient, as the other benches do, and refuses a window outside 1 uA to
50 uA or still moving by more than 0.1%.

5.2 Knee window too short when cold
-----------------------------------

With output 1 stepped to 0.1 V below the rail, its current still moved by
0.13% after 6 us at ss_cold and sf_cold, so the bench refused the fit. That
window now lasts 16 us.

5.3 Gate drive overflowed in strong inversion
---------------------------------------------

The inverse EKV interpolation 2 ln(exp(sqrt(IC)) - 1) overflowed at the
inversion levels of the strong-inversion test case. The fit and the
Verilog-A model both use the equal form 2 (x + ln(1 - exp(-x))), with
x = sqrt(IC).

5.4 Measure names printed twice
-------------------------------

The first fit deck gave each meas the name that it then echoed, and ngspice
prints a meas result with its window ("name = value from= to="), which the
figure reader refused as garbled. The meas results now carry an m prefix.
