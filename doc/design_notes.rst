=========================
shim-bias design notes
=========================

Each note below records one design failure met while shim-bias was built,
drawn and extracted, with its cause and its fix. Together they are the record
of attempts for any row of the specification that stays unmet. Every figure
names the run that gave it. "Extracted" means shim_startup, shim_core and
shim_cascode from their Magic layouts (capacitance only) with the schematic
shim_outbank, and since the second release also the schematic shim_rcbank.
"Schematic" means the schematics of every block. The core's own
configuration extracts shim_core with wire resistance, and its figures are
marked "extracted with wire resistance". "Model" marks a figure of the
Verilog-A model with the card fitted to the extracted blocks.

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

MNS was later removed, when the kick was made to release on a sense of PG
(note 1.11).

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

1.11 Start-up overshoot from the kick
-------------------------------------

In the first release the outputs peaked after the supply ramp at 8.5 times
their final value at tt, 13.0 at ss_cold, 14.1 at sf_cold, 4.3 at ff_hot and
4.0 at fs_hot, and at up to 16.1 times (sf_cold, code 10). After EN rose they
peaked at 8.7 to 13.1 times, and they settled within 1% of final 1.5 us to
4.0 us after the edge. These figures come from the start-up and enable
benches on the schematic at every corner, -40 C and 105 C and the trimmed
codes, run from the decks that `signoff sim ... --schematic` wrote.

The waveforms at ss_cold show the cause. MNK (2/0.5, sinking about 350 uA
to 440 uA) pulled PG from 1.55 V to 0.28 V in 0.3 us, while NG rose 80 ns to
100 ns later, because the current of MPB must first charge NC and NG (the gates of
MNC2, MN1 and the eight MN2, about 5 pF). MNS on NG released K only then,
with PG 165 mV below its operating point of 0.445 V, so every mirror copy
carried up to 55 uA. While the kick is on, MPA carries the kick and the core
current together, so each copy carries (I_kick + I)/I times its final
current.

The start-up block was changed in the three recorded attempts below. Each
ran the start-up, enable, brown-out and kick benches of the first release
on the schematic at every corner, -40 C and 105 C and the trimmed codes,
with the start-up subcircuit replaced in the written decks.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Release of K
     - MNK
     - Result
   * - 1
     - MNS on NG, as before
     - 0.42/4
     - Peak 1.09, but t90 up to 6.0 us (ss_cold, 105 C), settling 7.5 us
       and a kick of only 10.0 uA to 14.1 uA against the 20 uA of
       kick_current
   * - 1
     - MNS on NG, as before
     - 0.42/2
     - Kick 19.7 uA (ss_cold) to 27.7 uA, t90 3.9 us, peak 2.98 (ff_hot,
       -40 C)
   * - 1
     - MNS of 2/2, 4/2 or 4/1 on NG
     - 0.42/1.8
     - Peak 3.1 to 3.2 (ff_hot, -40 C) for every MNS
   * - 2
     - MPS (one 18/6 finger, gate PG) against four 0.5/20 nfet in series
       gated by PG, node S pulling K down, MNS removed
     - 0.42/2, 0.42/1
     - Peak 1.49 and 2.03, but brown-out recovery 21.4 us (ss_cold, dip to
       0.9 V)
   * - 3, kept
     - MPS against MNR (0.5/4), a mirror of the MPU chain's current through
       the diode MND (1/4), and the inverter MPKI and MNKI (0.5/0.5, from
       U) driving K from S
     - 0.42/1
     - Peak 1.00 after the ramp and after EN, t90 at most 4.08 us
       (ss_cold, code 10), settling at most 5.90 us, restart at most
       3.06 us, brown-out recovery at most 4.47 us (sf_cold, 1.07 V)

In attempt 1 the lag of NG alone let PG pass its operating point by 40 mV at
ff_hot and -40 C, so the size of MNS hardly mattered. In attempt 2, after a
dip PG sat at 0.64 V with VDD at 1.62 V, so the mirror barely conducted, but
the PG-gated pull-down of S was off at ss_cold and -40 C. S stayed high and
the kick never fired. In that position an nfet_01v8 of 0.42/20, 0.42/15 or
0.6/16 also made the operating point at t = 0 fail with NaN at one corner or
another, while 0.5/20 and 0.5/4 did not.

In attempt 3 S rises only once MPS carries more than half the chain's
current, which happens when the mirror carries about 1 uA to 2 uA, whatever
the absolute level of PG. K then falls within tens of nanoseconds of the
trip. Trials of the mirror ratio gave 0.43 uA of start-up block current at
ff_hot with MND of 0.5/4, and 0.27 uA with MND of 2/4 but a brown-out
recovery of 6.79 us (ss_cold, 1.0 V). With the kept sense, MNK of 1/1 gave
peaks of 1.71 after the ramp and 1.82 after EN, and 2/0.5 gave 3.8.

Attempt 3 has three costs. Start-up is slower (t90 at ss_cold 0.32 us before,
4.1 us now), MPS adds one 18/6 finger to the block, and the idle current of
the start-up block rose from 0.205 uA to 0.338 uA at ff_hot and 105 C. That
exceeds the 0.3 uA budget of the architecture, but stays inside the 0.5 uA
limit of startup_current. The kick now delivers 43.9 uA (ss_cold) to 59.5 uA
with PG 0.7 V below VDD (note 3.16), and K sits far below 1 mV with the core
running. The project rows startup_peak and restart_peak (at most 2) and
startup_settling (at most 10 us) now run at every corner, -40 C and 105 C
and the trimmed codes. The extracted sign-off run gives a worst
startup_peak of 1.85, a worst restart_peak of 1.91 (both at ff_hot, code 10,
-40 C) and a worst startup_settling of 6.66 us (ss_cold, -40 C) (`signoff
run signoff/shim_bias.toml` at commit 8b453d8, blocks 1 to 3 extracted).
The extracted start-up block and its wiring slow the trip, so the peaks
are higher than the schematic's 1.00, and the restart peak keeps only
about 4% of margin to its limit at that point.

1.12 Regulated loop peaked without a capacitor on Gk
----------------------------------------------------

In the first cut of shim_rcbank nothing loaded G1 but the amplifier, the
hold device and a wire load. The loop bench gave 17.2 dB of peaking at
sf_cold and code 21, with a resonance near 10 MHz (rc_loop with `signoff
sim --schematic --corner sf_cold --at code=21`, on a netlist of the same
circuit written before the schematic was drawn). X1 follows G1 through
MPCR1, so most of the gate capacitance of MPCR1 is bootstrapped, and the
amplifier's unity-gain frequency fell among the poles of the folding nodes,
the mirror and X1. MPC1, a pfet_01v8 of 5/5 from G1 to VDD (about
0.16 pF), now sets the dominant pole. It is tied to VDD because Gk must
follow the supply with PD. With 3/3 the loop still peaked by 2.0 dB at
sf_cold and 2.6 dB at ff_hot. With 5/5 the response never rises above its
100 Hz value at any corner, temperature or load (note 4.9, schematic).

1.13 Regulated outputs peaked at start-up with the core
-------------------------------------------------------

With the start-up block of the first release, IRC1 and IRC2 peaked at 3.1 to
7.6 times their final value after the supply ramp and after EN rose, against
the limit of 2 of startup_peak (copies of the start-up and enable benches
that load and measure all six outputs, every corner and trimmed code,
schematic). The plain outputs of the same runs peaked at 3.6 to 11.9 times,
and the regulated outputs never peaked higher than those. The cause is the
kick of note 1.11, which pulled PG far below its operating point, so every
copy of MPA carried several times its current. The regulated bank cannot
limit a current that PG sets, so the fix is the start-up block of note 1.11.
With it the benches measure all six outputs (note 3.14), and the extracted
sign-off run gives a worst peak of 1.85 after the ramp and 1.91 after EN
over all six outputs (`signoff run signoff/shim_bias.toml` at commit
8b453d8, startup_peak and restart_peak, blocks 1 to 3 extracted).
Those rows give the total peak only. Note 1.16 later put the regulated
bank's own share at about 1.27 after the ramp.

1.14 Sink mirror in triode with a short RB
------------------------------------------

The first cut of shim_sinkbank had RB of 85 um of res_high_po_0p69 (about
40 kOhm) and cascodes of 5/0.5 a finger. At tt, code 16 and -40 C the drain
of MNB sat at 45 mV, because I·RB of 83 mV was largely spent on VGS(MNCB),
which is 36 mV above VGS(MNB) with its body effect. The mirror devices were
in triode, and a sink moved from 7.90 uA at 0.2 V to 8.30 uA at 0.9 V and
8.52 uA at 1.5 V, about 3.3% below and 2.7% above its VDD/2 value inside the
window. With RB of 170 um the sinks held within 0.45% at code 16, but at
code 0 and -40 C the mirror drain fell to 56 mV to 66 mV and the worst sink
moved by 1.94% (fs process, -40 C). RB is now four segments of 50 um (about
94 kOhm) and the cascodes are 10/0.5 a finger. The mirror drain sits at
94 mV to 103 mV at code 0 and -40 C and at 0.43 V to 0.47 V at code 31 and
105 C, and the worst sink moves by 0.70% (code 31, 105 C), with the knee at
0.12 V to 0.26 V. These figures come from DC sweeps of one sink from 0 V to
1.98 V on a netlist of the same circuit written before the schematic was
drawn, at codes 0, 16 and 31, every process and -40 C and 105 C, with the
sign-off corner models, the extracted netlists of blocks 1 to 3 and VDD at
each corner's own supply.

1.15 RB shorted still copies within 3%
--------------------------------------

The slip first tried as the sink bank's planted fault shorts RB, so NCB and
NMB are one net. MNB and MNO1 to MNO4 then sit in triode at equal drain
voltages, about 34 mV at tt, and still copy. The function bench gave the
sinks 10.14 uA at tt against 10.04 uA without the fault, and 2.7% to 3.0%
off at the other corners, so typical_output (9.7 uA to 10.3 uA) does not
catch it. The sinks' change over 0.35 V to VDD - 0.2 V rose from 0.080% to
0.103% without the fault to 4.95% to 6.46% with it, at every corner, so
output_compliance does. The planted fault is the other slip, the sink
cascode gates wired to NMB. MNO1 to MNO4 are then left with 17 mV to 43 mV
across them, the sinks fall to 5.09 uA at tt (44% to 56% low at every
corner) and typical_output catches it from the function bench alone. The
six sourcing outputs did not move under either fault. These figures come
from the function and compliance benches (`signoff sim --samples 0`) on
patched copies of the working tree between commits 7ab30e0 and 4c6aa0f,
blocks 1 to 3 extracted, and the drain voltages from operating points of
the same decks.

1.16 Start-up peak close to its limit under mismatch
----------------------------------------------------

With blocks 1 to 3 extracted the outputs peaked at 1.79 after the supply
ramp and 1.89 after EN (ff_hot, code 10, -40 C), and in 40 mismatch samples
of another seed at 1.968 and 2.019, against the limit of 2. The schematic
start-up block gave 1.30 and 1.42 in the same decks, and 10 fF added to the
schematic's S raised the restart peak to 1.78. The drawn S track, 34 um of
metal2 beside PG, D and the rails (about 12 fF), delayed the trip, so PG
passed its final value by about 18 mV before K fell. A second cause remains
without it. While the kick slews PG at 1 V/us to 3 V/us, PC follows PG
through RC about 100 ns late and is pushed up to 0.2 V above its final
value by the cascodes' sources, so the output cascodes stay shut, the
copies' drains rise towards VDD and their charge reaches the outputs when
PC falls. With a very weak kick (MNK 0.42/16) the plain outputs peaked at
1.004, but IRC1 and IRC2 still at 1.27 after the ramp, which is the
regulated bank's own share.

The attempts below ran copies of the decks that `signoff sim` wrote, with
the start-up block replaced by a candidate subcircuit and estimated
capacitance on S and K. Figures are the peaks after the ramp and after EN
at ff_hot, code 10, -40 C, and t90 and settling at ss_cold, code 16.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Inverter 0.42/0.15 and MNR 0.5/8 (trip at half the current), 4 fF
       on S, then MNK 0.42/1.5 as well
     - 1.33 and 1.47 with t90 6.6 us; with the weaker MNK 1.25 and 1.24,
       but t90 7.6 us and settling 9.07 us, too close to 10 us
   * - 2
     - A small pfet cascode between MPS and S, gate on PG or on D
     - 1.18 to 1.74 and 1.78 to 1.95. The drain of MPS floats while the
       kick runs, PG's fall drives it to -1.1 V through the gate-drain
       capacitance, and it must recharge before S moves
   * - 3
     - A pfet from U into NG while the kick runs, beside MNK, then the NG
       kick alone with MNK 0.42/20
     - 1.37 to 1.73 and 1.48 to 2.02; alone 1.26 and 1.21, but restart in
       7.1 us to 8.2 us and no start at ss_cold
   * - 4
     - Two kicks, MNK released by one 9/6 half of MPS and a weak MNW
       (0.42/4 to 0.42/16) released later by the other half
     - 1.68 to 1.91 and 1.81 to 2.05
   * - 5
     - A current-mode sense, a pfet diode from U holding S and a mirror of
       ten units onto K against a sink from D, with MPS 9/6
     - 1.15 to 1.32 and 1.05 to 1.32, t90 7.0 us to 8.3 us. K rises only
       while the mirror exceeds the sink by about 2.5, and two 0.42/0.5
       pfets in weak inversion (about 50% in current at one sigma) leave
       about 1.8 sigma before a part that never kicks
   * - 6, kept
     - MPS as two 9 um fingers sharing S, MNKI 1/0.15 and MPKI 0.42/0.5,
       MNK 0.42/1.25 and a 9 um S track
     - 1.28 and 1.27 with 6 fF on S, t90 6.9 us and settling 8.06 us

Attempt 6 keeps the comparison of MPS against MNR, so mismatch only moves
the trip. The split MPS halves the drain junction on S, the inverter trips
at a lower S and loads it less, and the weaker MNK slews PG slowly enough
for PC to follow. Drawn and extracted it gives 1.313 after the ramp and
1.333 after EN at worst (ff_hot, code 10, -40 C), and 1.376 and 1.397 at
worst in 40 samples at ff_hot and 1.315 and 1.279 at fs_hot (`signoff sim`
of startup and enable, blocks 1 to 3 and the regulated bank extracted). The
cost is at ss_cold, where the chain carries 0.082 uA and the trip comes
at about a tenth of the final current: start-up rose from 6.05 us to
7.19 us and settling from 7.04 us to 8.30 us. The kick current of the block
fell from 45.0 uA to 35.0 uA (ss_cold) and its idle current is unchanged at
0.339 uA.

1.17 Sinks offset from the sources by their shared input branch
----------------------------------------------------------------

Over all ten outputs, output_mismatch read 2.95% on the schematic and
2.70% with blocks 1 to 3 and the regulated bank extracted (40 samples at
tt, `signoff sim` of the mismatch bench at commit 68da5fb), against 1.5%.
Within the six sources the spread was 1.13% and within the four sinks 1.23%
on the schematic, so only pairs of a sink and a source missed. Two causes
showed. MPCS0 had five fingers of 12/0.5 for 2.5 uA, half the current
density of MPCA, so MPS0 sat about 40 mV further from VDD than MPB and every
sink ran 0.25% above the sources at tt with no mismatch. The larger cause
is random. MPS0 and MNB carry the current of all four sinks, so their
errors move the sinks together, 0.84% at one sigma for the mean of the
sinks against the mean of the sources on the schematic.

The attempts below ran copies of the mismatch deck that `signoff sim`
wrote, on the schematic at tt with the same 40 seeds, with the sink bank
replaced by a candidate subcircuit. The sources' draws were identical in
every candidate. A figure is the spread over the ten outputs at mean plus
3 sigma.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1, kept
     - MPCS0 as five fingers of 6/0.5, at the current density of MPCA
     - Sinks 0.05% above the sources with no mismatch, 2.90%, offset
       sigma 0.84%
   * - 2
     - More gate area for MPS0 and MNB at the same W/L, as series-parallel
       stacks of their units
     - The stacks do not copy their units. Two by two 25/6 for MNB moved
       the sinks by +0.7%, three by three by +0.27%, two by ten 18/6 for
       MPS0 by +6.4% and three by fifteen by +10.3%. With MNB four by four
       the offset still had a sigma of 0.53%, most of it MPS0's
   * - 3
     - MNB two units and each MNOk eight units of 25/6, at half the current
       density and twice the NMOS gate area
     - 1.83%, offset sigma 0.59%, sinks' own sigma 0.20%. NMB then charges
       twice the gate with the same 2.5 uA, and startup_time at ss_cold
       rose to 10.0 us and startup_settling to 11.3 us (`signoff sim` of
       startup at ss_cold, blocks 1 to 3 and the regulated bank extracted)
   * - 4
     - Input branch of 5 uA (MPS0 ten units, MNB four, MNOk eight) and of
       10 uA (MPS0 twenty units, as MPB, MNB eight)
     - 1.66% at 229.4 uW of supply_power_with_sinks, and 1.43% at
       238.4 uW, over its 230 uW (`signoff sim` of power at tt, blocks 1
       to 3 and the regulated bank extracted)

The kept design gives 2.90% on the schematic and 2.47% in `signoff run` at
commit 8f88186, where the offset has a sigma of 0.64%. The row is out of
reach within the power for two reasons. MPS0 copies PG, so it must be built
of the 18/6 units of MPB at their current density, and its error falls
only with its current, about as 0.24% times the square root of
10 uA over its current. And even with no offset the row is close to its
limit. A numerical draw of 200,000 sets of normal errors, 0.21% at one
sigma for each source and 0.27% for each sink (the own errors seen on the
schematic), gives a spread of 1.32% at mean plus 3 sigma, and with an
offset of 0.33% at one sigma, what MPS0 alone leaves at 5 uA, 1.66%. The
row stays in signoff/pending with 2.90% on the schematic.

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

2.6 Wire resistance of the core
-------------------------------

An extraction of the first drawn core with wire resistance put RS 9.5% to
18.8% above the capacitance-only extraction of the same layout, as listed
below. The excess grew toward high codes, where RS holds fewer units, so the
unit resistors were not its main source. Most of it was the return of R00
and S0 through the local interconnect of the tap rings (the review of the
first release, finding E1). The extraction found 574 Ohm from the foot of R00
to the VSS pin and 4.94 kOhm from T0 to the VSS pin through a closed S0,
against 6.3 Ohm for S0 with capacitance only. The hand calculation of the
ring's local interconnect alone gives about 3 kOhm (note 2.7). The p+ tap
under the interconnect, which the hand calculation leaves out, explains part
of the gap, and the rest was not traced.

The resistances below come from operating points of the extracted netlists,
run outside sign-off at tt with 10 uA forced into S, MN2 off and the trim
gates at 0 V or 1.8 V.

.. list-table::
   :header-rows: 1

   * - Code
     - RS, capacitance only
     - RS, wire resistance, first layout
     - RS, wire resistance, metal returns
   * - 0
     - 10.894 kOhm
     - 11.924 kOhm (+9.5%)
     - 11.227 kOhm (+3.1%)
   * - 16
     - 7.788 kOhm
     - 8.712 kOhm (+11.9%)
     - 8.040 kOhm (+3.2%)
   * - 31
     - 4.895 kOhm
     - 5.815 kOhm (+18.8%)
     - 5.071 kOhm (+3.6%)

An earlier version of this note put about 18 Ohm at each unit-to-unit
junction, in the heads of the resistors, and kept every block at
capacitance only. The heads add far less. Between two units joined by a
jumper the extraction puts 2.85 Ohm in 25 of the 37 jumpers and 5.26 Ohm to
5.60 Ohm in the other 12, where Magic places a device terminal off the
middle of its head. The kit's res_high_po model already holds the contact in
its head resistance (345.8 Ohm·um over the width, 58.8 Ohm for a unit of
5.73 um), so at most 1.4 Ohm to 2.8 Ohm per head is counted twice. That is
1.5% to 2.9% of Ru, the same for every unit, so it shifts the current at
every code alike and leaves the trim steps alone.

With the returns in metal the core runs at 9.77 uA at code 16 and tt,
against 10.01 uA from the schematic, 2.4% low, and the drain sensitivity row
reads 0.032% to 0.077% as with capacitance only (`signoff run
signoff/shim_core.toml`, extracted with wire resistance). The core's
configuration therefore extracts with wire resistance.

2.7 Returns of RS, S0 and MN1 in metal
--------------------------------------

In the first drawn core the foot of RS, the low side of S0 and the source of
MN1 reached the VSS pin only through the local interconnect of the tap rings
(0.17 um wide, no metal over it). The core trim bench (note 3.12) on that
layout gave 9.06 uA at code 16 and tt against 10.01 uA from the schematic,
with steps of 0.91% to 6.72%. The 16 steps that close S0 read 0.91% to
2.41%, and 10 of them were below 1.5% (`signoff sim` of core_trim at tt,
extracted with wire resistance).

The foot of R00 is now the return head. A metal2 rise, 2 um wide over
column 7, takes it through a via array of four by four cuts to a metal2
trunk, 1.65 um tall, along the foot of the array. The trunk runs left to
the VSS pin, which moved onto it in metal2, and right to a metal3 riser from
the low strap of S0. MN1 joins the trunk by a metal3 riser from its source
strip. The tap rings of the array and of the device band are strapped in
metal1 with mcon strips, broken where a stub or a gate strap crosses them,
and the bottom side of the array ring was tied to the trunk between the
column stubs until note 2.17 reduced the ties to one. The switch walls stay in local interconnect, because the trim
gate straps run beside them.

Each return path was calculated by hand from the drawn sizes and the sheet
values of Magic's rules for the kit, which are listed below.

.. list-table::
   :header-rows: 1

   * - Layer or cut
     - Value
   * - li
     - 12.8 Ohm/sq
   * - met1, met2
     - 0.125 Ohm/sq
   * - met3
     - 0.047 Ohm/sq
   * - mcon
     - 9.3 Ohm per cut
   * - via1
     - 4.5 Ohm per cut
   * - via2
     - 3.41 Ohm per cut

The sides of a tap ring are 0.17 um of local interconnect, so one micrometre
of ring is 75 Ohm. The returns of the first layout are given below.

.. list-table::
   :header-rows: 1

   * - Path, first layout
     - Parts
     - Estimate
   * - Foot of RS to the VSS pin
     - stub and one mcon (9.7 Ohm), 53.1 um of the ring's bottom side to
       the link at its left end (4.0 kOhm), in parallel with about 175 um
       round the other sides (13 kOhm)
     - 3.1 kOhm
   * - Low side of S0 to the VSS pin
     - one via1 and one mcon (13.8 Ohm), then the top and bottom sides of
       the band ring in parallel, 87.8 um each (6.6 kOhm each), partly
       bypassed by the metal2 strap of the MN dummies
     - 3 kOhm to 3.5 kOhm

The present returns are given below.

.. list-table::
   :header-rows: 1

   * - Path, present layout
     - Parts
     - Estimate
   * - Foot of RS to the foot of the rise
     - via1 of 16 cuts (0.28 Ohm), rise of 11.4 um by 2 um (0.71 Ohm)
     - 0.99 Ohm
   * - Foot of the rise to the VSS pin
     - trunk of 44.5 um by 1.65 um (3.37 Ohm), down 7.1 um by 2 um to the
       pin (0.44 Ohm)
     - 3.81 Ohm
   * - Low side of S0 to the foot of the rise
     - six strip vias of two cuts (0.38 Ohm), low strap (about 0.3 Ohm),
       two via2 of four cuts (1.71 Ohm), riser of 26.4 um by 0.5 um
       (2.48 Ohm), trunk of 42.6 um (3.23 Ohm)
     - 8.1 Ohm
   * - Source of MN1 to the trunk at x = 18.4 um
     - one via1 on the source strip (4.5 Ohm), two via2 of four cuts
       (1.71 Ohm), riser of 26.4 um by 0.5 um (2.48 Ohm)
     - 8.7 Ohm
   * - Foot of RS to the junction with MN1
     - rise and 27.3 um of trunk (2.07 Ohm)
     - 3.06 Ohm

The core sees the difference between the two source returns. The foot of
RS sits 3.06 Ohm above the junction with MN1 and the source of MN1 8.7 Ohm
above it, so with equal branch currents RS acts about 5.6 Ohm smaller,
0.07% of RS at code 16, at every code alike. The 8.1 Ohm of the S0 return
adds to the closed S0 (6.3 Ohm), and the trim node wiring from the switch
band to the shared columns adds about 10 Ohm to each branch. That spreads
the code steps of RS, which are 188 Ohm to 213 Ohm with capacitance only and
176 Ohm to 231 Ohm with wire resistance. Widening the trim node tracks from
0.6 um to 0.8 um moved them by about 1 Ohm, so the rest sits in the switch
fingers and the vertical drops, where Magic's single terminal point per
finger may also add resistance that the silicon does not have.

2.8 RS segments about the array centre
--------------------------------------

Bit 2 sat in column 7, 3.1 um left of the array centre, bit 1 in column 8,
3.1 um right of it, and bit 0 in the bottom row of column 8. Columns 7 and 8
now share their eight units as below, top row first.

.. list-table::
   :header-rows: 1

   * - Row
     - Column 7
     - Column 8
   * - 0
     - R2
     - R2
   * - 1
     - R1
     - R0
   * - 2
     - R00
     - R1
   * - 3
     - R2
     - R2

R2 runs from T2 at the foot of column 7 through the bottom pair, bridged
across the gap between the columns, up to the top pair in metal3 over
column 8, and ends on T1 at the jumper under (7,0). R1 runs from that jumper
through (7,1), crosses to (8,2) in metal2 and ends on T0, where a bridge
meets R00 at (7,2). The R0 unit at (8,1) is taken into the run of column 9
between its top two units. Bit 0 is a single unit, so it can only sit on one
of the four units next to the centre. The array still has dummy columns at
each end and no dummy rows. The centroid of each segment is given in
note 4.8.

2.9 Switch straps shorted each switch
-------------------------------------

When the straps of the trim switches were widened from 0.5 um to 0.8 um with
the layout script's wire procedure, each strap also grew by 0.15 um at both
ends. The high strap that leaves each gap then reached the pad of the last
even strip of the switch before it, and LVS found both nodes of every switch
merged with S. The straps are now drawn with their old ends and the new
height.

2.10 Strip vias left notches in metal2
--------------------------------------

The two-cut vias on the switch strips have metal2 pads 0.76 um tall, which
stood out of the 0.5 um straps and left notches of 0.055 um beside the gap
wires (met2.2 in both the Magic and the KLayout deck). The switch straps are
now 0.8 um tall (note 2.9).

2.11 Single-cut vias on the trim nodes
--------------------------------------

With the returns in metal but single-cut vias on every stub, stack, drop and
switch strip, the core trim bench gave steps of 1.67% to 4.15% over codes 0
to 22, each step that closes S0 about 15% below its neighbours (`signoff run
signoff/shim_core.toml`, extracted with wire resistance). Each trim node
passed through four to six cuts of 3.41 Ohm to 4.5 Ohm. Every via on a
current path is now one contact area that Magic fills with at least two by
two cuts, the switch strips have two cuts each, and the trim node tracks are
0.8 um wide. The same run now gives 1.83% to 3.88% (note 3.12).

2.12 Band ring strap against the gate vias
------------------------------------------

The metal1 strap on the top side of the band ring came 0.135 um from the
via1 pads of NG and NC over the gate rows (met1.2). The strap is broken at
those two vias.

2.13 Array loop bound taken by the trim node loop
-------------------------------------------------

The loop that ties the array ring to the trunk first ran up to a variable
that the trim node loop above it had reused as its list of columns, so Magic
stopped on an empty operand and wrote no GDS. The loop now takes its bound
from the segment list.

2.14 PD port of the cascode mirror
----------------------------------

The regulated bank needs the drain of MPA, so the A bus is now the sixth
port PD of shim_cascode. The lower A bus continues in metal2 over the well
and substrate rings to the left edge of the block, where PD is labelled.
`signoff run signoff/shim_cascode.toml` gives 7 devices and 6 ports matched,
a copy error of 0.001% to 0.017% and 7368.8 um² (extracted, capacitance
only).

2.15 S shorted to VSS under the MPU chain
-----------------------------------------

The first LVS of the new block found S merged with VSS. The nfets MND and
MNR were placed under the MPU chain, and the via of MNR's drain on the S
track touched the lower gate pad of MPU4. The kit's generator draws that pad
in metal1 over the whole 20 um gate, 0.53 um below the channel centre, and
the gate spine holds it at VSS. The VDD rail, and with it the chain, was
raised by 0.6 um (ring_p of 15.2 um), which leaves 0.46 um between the pad
and the top of the S vias. The tracks of the devices under the chain (K,
PG, D and S) lie lowest.

2.16 N-well sliver between the chain and MPS
--------------------------------------------

Both DRC decks reported an n-well spacing error (nwell.2a, and hvi.5 in
Magic) between the chain and MPS. The n-well bridge between the two wells
began 0.055 um above the bottom of the chain's well, so a sliver of that
well lay 0.34 um from the well of MPS. The bridge now starts at the bottom
edge of the chain's well.

2.17 Ring ties carried return current through li
------------------------------------------------

The tap rings of the core were tied to the VSS returns at several points:
the metal1 link to the trunk, a via1 from the array ring's bottom side at
every column, the low strap of S0 at the band ring's right side and the MN
dummies' vias on the source strap of MN1. The ring straps are broken where
stubs and gate straps cross them, so part of the return current of S0 and
MN1 ran in parallel through the rings' li at those breaks, which
capacitance-only extraction cannot see. In shim_cascode the well ring was
tied to both VDD buses at both ends and ran beside the new VDD feed. Each
ring now has a single tie (the core's rings through the metal1 link, the
cascode's well ring at the left end of its lower source bus), so no current
flows in it. The argument is the connection topology, because Magic's
wire-resistance netlist does not name layers. trim_step moved from 1.83% to
3.88% to 1.81% to 3.91% and the core at code 16 and tt from 9.772 uA to
9.774 uA (`signoff run signoff/shim_core.toml`, wire resistance).

2.18 Edge pins and rails
------------------------

The pins of the drawn blocks sat inside them on inner layers, and the VDD
of shim_cascode came through its 0.5 um metal1 well ring, which a drawn bank
drawing 40 uA through it would have pulled about 0.2% against MPA (the
review of the first release, finding E3). Each block now has its pins on
metal2 or metal3 at its outline and metal3 rails along its edges. The
cascode's VDD rail lies over the upper row of mirror sources and feeds the
lower row through a 3 um riser at each end, so it carries the mirror's
20 uA alone. With shim_cascode extracted with wire resistance (a copy of its
configuration, tt, 10 uA in each branch) every source of MPA and MPB sat
7.2 uV to 23.2 uV below the VDD pin, at most 0.011% of the 0.205 V mirror
VDS (sf_cold). In the core, NG, NC and PC rise in metal3 over the RS array
to the top edge, where the only metal3 lies in columns 7 and 8.

2.19 Regulated bank pins inside its outline
-------------------------------------------

The first GDS of shim_rcbank had its bounding box 0.13 um beyond every metal
edge, because the psd implant of the substrate ring reaches past its metal,
so the pins sat inside the block. The rails, the PG pin, the tracks to the
right edge and the IRC metal3 are now drawn out to that outline.

2.20 Rail drop of the regulated bank underestimated
---------------------------------------------------

The first estimate in the layout script (14 uV at 33 uA) left out the
amplifiers' current, which flows past the whole mirror, and the length of
the straps to the lower row. Extracted with wire resistance, the copies'
sources sat up to 21 uV below the VDD pin at tt, and the estimate now gives
19 uV at ff_hot, under 0.01% of a copy's VDS of 0.2 V or more. The copy
error of the block alone rose from 0.013% on the schematic to 0.033% at tt
and 0.041% at ss_cold, mostly from this drop and the 15.3 Ohm between each
finger's source and its strap, which MPA in shim_cascode has too
(`signoff run signoff/shim_rcbank.toml`).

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
kick_mv as printed. With the start-up block of the first release K sat at
8.96 mV to 10.04 mV at tt (`signoff run signoff/shim_bias.toml`, extracted).
The start-up block of note 1.11 drives K from an inverter, which holds it far
below 1 mV once the core runs.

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

3.12 Core trim bench and the top trim steps
-------------------------------------------

The core_trim bench closes shim_core with two pfet_01v8 of 40/4 (two
fingers), a diode on PC and a copy into NC, and sets the trim pins from one
parameter. It steps the code from 0 to 31 with alterparam and reset inside
one ngspice process, starts each operating point from the running state
with nodesets, and destroys each plot after reading it, so that a failed
operating point leaves zero in its slot. It prints the step of each code
step and the currents at codes 0, 16 and 31, and prints its failing values
when either branch leaves 1 uA to 50 uA at any code. An open mirror output
gave the failing values at tt.

Over codes 8 to 22 the bench gives 2.39% to 3.55% at tt on the schematic,
against 2.37% to 3.64% from the trim sweep of the whole reference (note
1.3). Above code 22 the steps follow R0 = 25 Ru and the core's law of about
RS^-1.19, so the last step, from 26 Ru to 25 Ru, reads 4.74% to 4.98% on
the schematic, and the top steps reach 4.99% on the schematic and 5.36%
extracted with wire resistance. A limit of 4.5% on every step therefore
cannot hold at codes 27 to 31 with the present R0, whatever the layout, and
a larger R0 would move code 16 away from 10 uA. The trim_step row holds every
step from code 0 to code 22, which contains the trim window of codes 8 to 22
in the architecture, section 5.3. The steps above code 22 form the stretch
row trim_step_top, which is printed and gates nothing. A row for it in
signoff/pending was tried and refused, because sign-off counts a missed
stretch row as nothing failing and asks for the pending row to be removed
(`signoff run signoff/shim_core.toml --only spec`). The miss is therefore
stated in the README and the datasheet instead.

The figures of the core alone are below (`signoff run
signoff/shim_core.toml`, extracted with wire resistance).

.. list-table::
   :header-rows: 1

   * - Corner
     - Steps, codes 0 to 22
     - Steps, codes 22 to 31
     - Codes 0, 16 and 31
     - Drain sensitivity
   * - tt
     - 1.86% to 3.78%
     - 3.50% to 5.17%
     - 6.60, 9.77, 17.28 uA
     - 0.042%
   * - ss_cold
     - 1.88% to 3.72%
     - 3.48% to 5.03%
     - 4.68, 6.93, 12.17 uA
     - 0.032%
   * - ff_hot
     - 1.83% to 3.87%
     - 3.50% to 5.35%
     - 9.45, 14.05, 25.15 uA
     - 0.075%
   * - sf_cold
     - 1.88% to 3.72%
     - 3.49% to 5.00%
     - 4.69, 6.93, 12.16 uA
     - 0.032%
   * - fs_hot
     - 1.83% to 3.88%
     - 3.51% to 5.36%
     - 9.45, 14.07, 25.21 uA
     - 0.077%

On the schematic the same bench gives 2.02% to 4.99% over all 31 steps and
10.01 uA at code 16 and tt. Extracted with capacitance only it gives 2.03%
to 3.63% over codes 0 to 22, 3.53% to 5.01% above, and 10.01 uA at code 16
and tt (`signoff sim` of core_trim). The same sign-off run ends in SIGNOFF
PASS, with 73 devices and 9 ports matched in LVS, the planted fault
rs_contact_missing caught by LVS and 6187.1 um² against 10,000 um².

3.13 Trim procedure took odd rows and ties
------------------------------------------

The trim procedure checked the target only against the lowest and the
highest current of the sweep and took the nearest code with a strict
comparison. One odd row could therefore win, falling and bit-reversed sweeps
passed, and a tie decided by rounding (9.7 uA against 10.3 uA, offsets of
3.000000000000005e-7 and 2.999999999999988e-7) went to the upper code
against the documented rule. The procedure now refuses a sweep with any
current outside the running window of 1 uA to 50 uA and a sweep that does
not rise at every code step, both with the error code SHIM TRIM SWEEP. It
counts offsets within 1e-6 % of the target as a tie, which the lower code
wins, and it checks that the chosen code's neighbours bracket the target, a
guard that every rising sweep passes. The trim bench turns every SHIM TRIM
error into its failing figure.

The new tcltest cases read sweeps typed out by tests/cases/trim_cases.tcl:
trim-dead-code (12 uA to 18 uA with code 0 at 1 pA), trim-runaway-code (1 uA
to 4 uA with code 31 at 420 uA), trim-glitch (a 6% sweep whose code 25
reads exactly 10 uA), trim-falling, trim-bit-reversed (the bus in reverse
bit order) and trim-tie-rounded (9.7 uA at code 16 and 10.3 uA at code 17,
which picks 16). trim-window-edges and trim-equal-neighbours cover the
window's own ends and a flat code step. The case for 1 mA now expects the
window's refusal, and the exact tie moved inside the window (2.5 uA plus
0.5 uA per code, target 10.25 uA, code 15). The unit tests give 165 passed
and none failed (`tclsh tests/all.tcl`, the unit target).

3.14 Benches blind to the regulated outputs
-------------------------------------------

Every bench behind a locked figure loaded and measured IOUT1 to IOUT4 only,
so the binding rows could not see IRC1 and IRC2. The benches now take their
list of output ammeters from the ngspice list variable meters (in
settled.inc, rise.inc and overshoot.inc) and load IRC1 and IRC2 through
benches/regulated.spice, with ammeters vmr1 and vmr2 and an nfet_01v8 diode
of 2/1 with 0.2 pF on each. The compliance bench runs six copies, one for
each swept output. The mismatch bench prints as spread_pct the larger of the
spread within IOUT1 to IOUT4 and the spread within IRC1 and IRC2. The trim
bench averages all six outputs in its code sweep, and its judge names each
output in its reasons. The trim and model benches list shim_rcbank among
their cells, so that the top level's netlist is complete.

3.15 Headroom bench probed a renamed net
----------------------------------------

The headroom bench read v(xdut.xsplit.xcascode.a), the inner net of MPA's
drain. That net became the port PD (note 2.14), so the bench would have
stopped on a missing vector. It now probes PD.

3.16 Kick current read where the sense releases the kick
--------------------------------------------------------

The kick bench held PG 1 V below VDD with NG at VSS. With the start-up block
of note 1.11 the mirror already carries more than its final current there at
ff_hot and 105 C, so the PG sense rightly stops the kick. The bench now
holds PG 0.7 V below VDD, where no mirror device conducts at any corner. The
limit of kick_current (at least 20 uA) is unchanged.

3.17 Trim procedure took a spike at the top code
------------------------------------------------

A sweep that rose by 1.3% a code from 4 uA and jumped to 18 uA at code 31
was accepted, because it was monotonic, inside the running window and
bracketed 10 uA between codes 29 and 31. The procedure returned code 30,
41% below the target. Each code step must now lie within 0.5% to 10%, where
the drawn array steps by 1.8% to 5.4% on an extracted layout, and the chosen
code must lie within half the larger step to its neighbours of the target.
The second check cannot fail on a sweep that passed the first, so it guards
the choice. New tcltest cases run a spike of 77% at code 31, code 0 at
1.5 uA under a 3% sweep and one step of 0.1%, and hand the guard a code one
below the nearest. The tie case with 0.5 uA steps from 2.5 uA now steps from
7.5 uA by 0.25 uA, because its first steps of 20% are refused. 176 tests
pass (`tclsh tests/all.tcl`), and the trim bench at ss_cold still picks
code 21 (`signoff sim`).

3.18 Mismatch figure blind between the groups
---------------------------------------------

The mismatch bench took the larger of the spreads within the four plain
outputs, within the two regulated outputs and within the sinks, so a copy
of the wrong size in one bank could not show. The figure now takes the
spread over all six sourcing outputs, and the sinks stay a group of their
own. Over 40 samples at tt the figure is 1.201% at 3 sigma (`signoff sim`
of mismatch, blocks 1 to 3 extracted, before the regulated bank was drawn).

3.19 Layout picture from Magic's null display
---------------------------------------------

The layout pictures were drawn by KLayout's Python module, where the
project's scripts are Tcl. Magic's `plot pnm` under its null display wrote a
picture with the contacts alone, because that display loads no fill
patterns. The picture script now runs Magic on its X display inside a
virtual frame buffer (xvfb-run), flattens the block, plots it at 800 pixels
and writes the PNG with Tcl's zlib. The centroid script reads each unit's
box from Magic's instance list and prints the same table as the Python
script did on the same GDS.

3.20 Brown-out sweep as 75 runs
-------------------------------

The brown-out row ran each of 15 dip depths at each corner as a run of its
own, 75 ngspice runs of about 18 s, each repeating the 40 us start-up. The
bench now takes the supply through all 15 dips in one transient, each
followed by 40 us of recovery as before, and judges each dip between its
own start and the next. At ss_cold the per-dip recoveries are those of the
separate runs within 0.013 us (6.39 us at 1.05 V, the worst), and the run
takes 120 s (`signoff sim` of brownout). rc_loop runs its 0.2 pF and 10 pF
loads in one process by altering the load capacitors between two AC
analyses, and the sink knee sweep steps by 20 mV instead of 10 mV, which
moved the knee at tt by less than 1 mV.

3.21 Sign-off near the CI aim with the new rows
-----------------------------------------------

With the regulated bank extracted, the new start-up and restart
peak sets (80 runs of the enable bench) and the changes of note 3.20, a
fresh clone's .ci/run took 1,649 s, of which shim_bias.toml took 1,446 s,
close to the 30 minutes that CI aims at. Its ngspice runs used about
10,000 CPU seconds, the enable bench 2,800 of them, so the run was bound by
the eight cores throughout. The transient and DC benches now use ngspice's
KLU solver, which ran the enable deck at ff_hot in 9.9 s against 14.4 s with
the default sparse solver and printed the same figures. Every bench of the
ss_cold points of the sign-off run gave the same 49 figures within 1e-4
of their value, except rc_compliance, whose figures of about 1e-5 % moved
by up to 1% of themselves (`signoff sim` against the run at commit
963a98d). The noise benches keep the sparse solver, because KLU breaks
.noise.
A fresh clone's .ci/run at commit 535a8e0 then took 1,114 s, with
shim_bias.toml at 917 s.

3.22 Mismatch figure blind between sinks and sources
----------------------------------------------------

The mismatch bench took the larger of the spread within the six sourcing
outputs and the spread within the four sinks, so no sink was set against a
source, and output_mismatch read 1.209% (`signoff run` at commit 963a98d).
The figure is now the spread over all ten outputs, with the two group
spreads printed beside it. The row then missed, as note 1.17 records.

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
compliance and line at the ends of the code range in section 4.3. These
figures come from the model before notes 5.5 to 5.10, and `make grid` has
not been run again with the present model.

4.7 Model beyond its fit
------------------------

The two steps of `make model-checks` were run on their own, so that the
shared netlists and layouts were not rebuilt. `signoff sim
signoff/shim_bias.toml model -j 2 --samples 0 --out build/model_checks/fit`
fitted the model at every corner (extracted), and `tclsh scripts/grid.tcl
--checks build/model_checks/fit/spec/model build/model_checks` ran the
model and the transistors of the same run folders. Every transistor figure
below is extracted, and every model figure uses the card fitted to the
extracted blocks.

Below the supply range, output 1 on its load at the corner's temperature
gives the currents below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Transistors at 1.45 V, 1.30 V, 1.00 V
     - Model at 1.45 V, 1.30 V, 1.00 V
     - Error
   * - tt, 27 C
     - 0
     - 6.757, 6.663, 1.401 uA
     - 6.758, 6.657, 1.333 uA
     - +0.02%, -0.09%, -4.9%
   * - tt, 27 C
     - 16
     - 9.991, 9.110, 1.492 uA
     - 9.982, 9.199, 1.535 uA
     - -0.08%, +0.97%, +2.9%
   * - tt, 27 C
     - 31
     - 16.477, 11.458, 1.588 uA
     - 16.445, 11.412, 1.739 uA
     - -0.19%, -0.40%, +9.6%
   * - ss_cold, -40 C
     - 0
     - 4.787, 4.286, 0.1305 uA
     - 4.791, 4.285, 0.0803 uA
     - +0.07%, -0.03%, -38%
   * - ss_cold, -40 C
     - 16
     - 7.056, 5.259, 0.1318 uA
     - 7.047, 5.337, 0.1183 uA
     - -0.14%, +1.48%, -10%
   * - ss_cold, -40 C
     - 31
     - 11.190, 6.254, 0.1331 uA
     - 11.186, 6.250, 0.2072 uA
     - -0.04%, -0.06%, +56%

The model therefore holds the transistors within 1.5% down to 1.30 V and
within a factor of 2 at 1.00 V, where they carry 0.13 uA to 1.6 uA. The
check below 1.62 V ran at tt and ss_cold only.

Near the rail, output 1 sits at VDD - 0.15 V and output 2 at VDD - 0.05 V,
at codes 0, 16, 29 and 31, at 1.62 V and 1.98 V and at the corner's
temperature. Codes 16 and 29 and both supplies lie outside the fit. The
worst difference of model over transistors at each corner is given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD - 0.15 V
     - VDD - 0.05 V
   * - tt, 27 C
     - +0.14% (code 31, 1.62 V)
     - -0.82% (code 16, 1.62 V)
   * - ss_cold, -40 C
     - -0.21% (code 16, 1.62 V)
     - -0.65% (code 16, 1.62 V)
   * - ff_hot, 105 C
     - +0.19% (code 31, 1.62 V)
     - -0.88% (code 16, 1.62 V)
   * - sf_cold, -40 C
     - +0.36% (code 31, 1.62 V)
     - -0.67% (code 29, 1.98 V)
   * - fs_hot, 105 C
     - -0.16% (code 29, 1.98 V)
     - -0.90% (code 16, 1.62 V)

A .dc sweep of the model alone from 0 V to 1.98 V of supply in 10 mV steps
ran at codes 0, 16 and 31, with output 1 held at 0 V, output 2 at 1.98 V
(above the rail for the whole sweep), output 3 on its load and output 4 tied
to VDD. No output current was negative at any point, and the smallest was
+1.5e-28 A (sf_cold, output 2 at 0 V of supply). At 0.5 V output 1 carries
0.75 pA (sf_cold) to 29 nA (fs_hot) at code 16.

A transient of the model alone stepped the code through 29, 16, 31 and 0 in
16 us windows, with the trim bits on 100 ns edges through 1 kOhm, the
outputs on their loads and a maximum step of 20 ns. It ran to the end at
every corner with no transient error. Output 1 at the end of each window is
given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 29
     - Code 16
     - Code 31
     - Code 0
   * - tt, 27 C
     - 16.084 uA
     - 10.013 uA
     - 17.691 uA
     - 6.767 uA
   * - ss_cold, -40 C
     - 11.338 uA
     - 7.083 uA
     - 12.461 uA
     - 4.799 uA
   * - ff_hot, 105 C
     - 23.395 uA
     - 14.448 uA
     - 25.776 uA
     - 9.712 uA
   * - sf_cold, -40 C
     - 11.336 uA
     - 7.088 uA
     - 12.456 uA
     - 4.805 uA
   * - fs_hot, 105 C
     - 23.453 uA
     - 14.464 uA
     - 25.849 uA
     - 9.714 uA

In the same fit run model_agreement stays met, at 0.284% (tt), 0.210%
(ss_cold), 0.498% (ff_hot), 0.169% (sf_cold) and 0.505% (fs_hot), the worst
at code 15, 1.62 V and IOUT3 at tt, ff_hot and fs_hot. The model bench still
starts five ngspice processes, and at tt on the same netlists it took
52.6 s against 44.9 s for the bench of the first release. None of these
figures comes from `signoff run`.

4.8 Centroids of the RS segments
--------------------------------

`make centroids` prints each segment's centroid from the unit positions in
the GDS of shim_core, where Magic keeps each unit's instance name and the
layout script names it after its segment. It refuses a segment whose unit
count differs from the schematic. The offsets from the array centre
(x = 50.440 um, y = 44.400 um) are given below, now and, computed from the
same geometry, for the first layout.

.. list-table::
   :header-rows: 1

   * - Segment
     - Units
     - Offset now, x and y
     - Offset before, x and y
   * - R0
     - 25
     - +0.124 um, +0.137 um
     - +0.124 um, +0.410 um
   * - R4 (bit 4)
     - 16
     - 0, 0
     - 0, 0
   * - R3 (bit 3)
     - 8
     - 0, 0
     - 0, 0
   * - R2 (bit 2)
     - 4
     - 0, 0
     - -3.105 um, 0
   * - R1 (bit 1)
     - 2
     - 0, 0
     - +3.105 um, 0
   * - R00 (bit 0)
     - 1
     - -3.105 um, -3.415 um
     - +3.105 um, -10.245 um

Every segment but R00 now sits about the centre. R00 sits on a unit next to
the centre, and the array has dummy columns only, with no dummy rows.

4.9 Regulated bank on the schematic
-----------------------------------

shim_rcbank is not drawn yet, so every figure here comes from the
schematics of all five blocks, with the top level holding shim_rcbank
between PG, PC, PD, NG and NC and 50 fF of estimated wire load on PD. The
rows ran from a scratch sign-off configuration with `signoff sim ...
--schematic -j 2`, at code 16 at every corner and at the trimmed codes, each
at -40 C and 105 C, and rc_loop with 0.2 pF and 10 pF. The worst figure of
each corner over both temperatures, both outputs and both loads is given
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - rc_compliance
     - rc_loop_peaking
     - rc_release
     - IRC resistance
     - IOUT1 resistance
   * - tt
     - 16
     - 1.07e-5 %
     - 0 dB
     - 2.47 us
     - 704 GOhm
     - 0.196 GOhm
   * - ss_cold
     - 16
     - 1.63e-5 %
     - 0 dB
     - 2.75 us
     - 464 GOhm
     - 0.209 GOhm
   * - ss_cold
     - 21
     - 1.41e-5 %
     - 0 dB
     - 2.47 us
     - 456 GOhm
     - 0.197 GOhm
   * - ff_hot
     - 16
     - 7.91e-6 %
     - 0 dB
     - 2.18 us
     - 903 GOhm
     - 0.177 GOhm
   * - ff_hot
     - 10
     - 1.00e-5 %
     - 0 dB
     - 2.45 us
     - 855 GOhm
     - 0.186 GOhm
   * - sf_cold
     - 16
     - 1.19e-5 %
     - 0 dB
     - 2.75 us
     - 635 GOhm
     - 0.194 GOhm
   * - sf_cold
     - 21
     - 1.12e-5 %
     - 0 dB
     - 2.49 us
     - 575 GOhm
     - 0.187 GOhm
   * - fs_hot
     - 16
     - 1.15e-5 %
     - 0 dB
     - 2.18 us
     - 623 GOhm
     - 0.189 GOhm
   * - fs_hot
     - 10
     - 1.48e-5 %
     - 0 dB
     - 2.44 us
     - 571 GOhm
     - 0.201 GOhm

The limits are 0.01%, 1 dB and 10 us, and the resistance is reported
against a stretch target of 10 GOhm. At sf_cold and code 21 the core runs at
8.23 uA, X1 sits 70 uV above PD (1.3967 V), G1 sits at 0.331 V and the
amplifier draws 0.82 uA. The tightest device there is MNK1A, 0.115 V above
its saturation voltage, and at ff_hot and code 10 it is MNM1A, 0.156 V
above (on a netlist of the same circuit written before the schematic was
drawn). The release time is set by the core, not by the amplifier. X1 is back
at PD within 0.6 us of the release, but PD itself has moved, and the current
then settles on the core loop.

Copies of the locked benches that load and measure all six outputs gave
the figures below, with the start-up block of the first release (schematic).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - typical_output, tt, code 16
     - 10.020 uA to 10.021 uA
     - 9.7 uA to 10.3 uA
   * - startup_time, every corner and code
     - 0.743 us (ss_cold, code 16)
     - 10 us
   * - enable_restart, every corner and code
     - 1.297 us (ss_cold, code 16)
     - 10 us
   * - output_mismatch, IRC1 against IRC2, 40 samples at tt
     - 0.81%
     - 1.5%
   * - supply_power, tt, 1.8 V
     - 148.1 uW
     - 230 uW
   * - brownout_recovery, ss_cold and sf_cold
     - 4.95 us (ss_cold, 1.07 V)
     - 10 us
   * - startup_peak, IRC1 and IRC2
     - 3.1 to 7.6 times final
     - 2

The brown-out copy ran ten of the fifteen dip depths of its row (0 V, 0.6 V,
0.9 V, 0.95 V, 1.0 V, 1.05 V, 1.07 V, 1.1 V, 1.2 V and 1.5 V). Line
regulation, drift, supply rejection and noise of IRC1 and IRC2, the
compliance of the plain outputs with the bank in place and the 40-sample
start-up set were not run. The startup_peak figure is the subject of
note 1.13.

The planted fault rc_inputs_swapped swaps the inputs of the first
amplifier. On the patched schematic rc_compliance read 99.996% to 100% at
every corner at -40 C and 105 C, against its 0.01% (`signoff sim ...
rc_compliance --schematic --at code=16 --at temp=-40,105`). The operating
point can settle on the unstable balance of the positive loop at VDD/2, so
the failure shows mostly as IRC1 collapsing within the sweep. In a
transient X1 and G1 run up to VDD and IRC1 stays near 0.1 nA.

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

5.5 Model kept its full current below the supply range
------------------------------------------------------

The model scaled its outputs by a line slope alone, so it gave 10.0 uA at
1.30 V where the transistors give 9.11 uA (tt, code 16), and it still
sourced current at 0.5 V. No factor of the supply alone can follow the
transistors, because the supply at which they start to fall moves with the
current. In transistor windows at tt and 27 C (schematic, runs outside
sign-off) code 0 (6.77 uA) fell to 99% of its flat value at 1.318 V and
code 31 (17.69 uA) already at 1.584 V. A smooth minimum of the core current
and a supply-limited current of EKV form was tried first. Fitted to those
windows it was 0.3% to 1.1% low at 1.62 V and erred by -7.8% to +7.1%
between 1.0 V and 1.5 V, because its corner is too soft at the top.

The outputs now follow a ramp in the supply that starts at
v_floor + r_floor I, reaches full current over v_ramp + r_ramp I, has a
sharp corner at the top and an exponential tail at the bottom. The model
bench fits the four parameters at each fit temperature from two supplies at
code 0 and two at code 31, chosen for each temperature so that every point
lies on the ramp at all five corners. Each pair gives the start and span of
its code in closed form, and the two codes give the four parameters. A
point on the flat top or below the ramp fails the fit with the bench's
failing value. At 1.30 V and code 16 the model now gives 9.20 uA for the
transistors' 9.11 uA at tt and 5.34 uA for 5.26 uA at ss_cold (note 4.7).

5.6 Output above the rail sank current
--------------------------------------

The knee was tanh(h / v_knee) of the headroom h, which turns negative once
an output sits above VDD, so near 0 V of supply the model sank current from
an output into its load. The headroom is now rounded over 2 mV before the
knee takes it, and the floor's ramp never reaches zero, so every output of
the model is positive at any supply and output voltage. The model's supply
sweep from 0 V gave no output current below +1.5e-28 A (note 4.7).

5.7 Floor windows too short when cold
-------------------------------------

With floor windows of 6 us, output 1 still moved by 0.90% at code 0, 1.2 V
and -40 C (tt, schematic), and the bench refused the fit. The floor windows
now last 10 us.

5.8 Knee fitted at one point
----------------------------

The knee scale was read at 0.1 V of headroom at 27 C and code 16 and used
at every code and temperature. In transistor windows (schematic, runs
outside sign-off at tt and 27 C, ss_cold and -40 C, ff_hot and 105 C) the
tanh scale read at 0.1 V ran from 47.2 mV at ss_cold and code 0 to 79.4 mV
at ff_hot and code 31. The tanh form also falls too fast below the knee and
rises too fast above it. Even at the code and temperature of its own fit
(ss_cold, code 0) it gave -6.6% at 0.05 V and +0.5% at 0.15 V.

The knee is now x / (1 + x^n)^(1/n) with x = h / v_k, whose tail above the
knee is algebraic. Its sharpness n came out between 2.93 and 3.29 at every
corner and code of those windows, and it held them within 1.5% from 0.05 V
to 0.3 V of headroom and ran 5% to 7% low at 0.025 V. In the fit's code
windows output 1 sits at VDD - 0.05 V and output 2 at VDD - 0.15 V, while
outputs 3 and 4 give the flat current. Each fit temperature then gives n
and a scale at codes 0 and 31, and the scale follows
v_knee (I / 10 uA)^knee_exp between them. The code windows lengthened from
10 us to 16 us, and no window was added.

5.9 Output slope shared with the knee's tail
--------------------------------------------

Once the knee's tail reached 3.3e-4 of the current at 0.6 V of headroom, the
output slope read from 0.2 V and VDD - 0.6 V counted that tail twice. The
bench now reads the slope, takes the knee's share out of both ends and reads
it again, so lambda fell from 4.49e-4 /V to 2.11e-4 /V at tt (fit to the
extracted blocks).

5.10 Model transient stopped on trim code steps
-----------------------------------------------

The core law had no time in it, and the trim pins switched within 20 mV
about VDD/2, so a code step moved the RS unit count in about a nanosecond.
With several bits on one 100 ns edge through 1 kOhm (codes 29 to 16), the
model stopped with "timestep too small" at 5.05 us on the node of the first
output, with every corner's card at -40 C, 27 C and 105 C (model runs
outside sign-off, cards fitted to the schematic). A logic width of 0.1 V
alone moved the failure to the step from 31 to 0 at 15.05 us, on the core
node. The core law now settles over tau_core = 20 ns through a ddt term on
the core node, which leaves its operating point unchanged, and the logic
width of 0.1 V was kept. Both code steps now run at every corner (note 4.7).

5.11 Model core node ran off below zero
---------------------------------------

With the sf_cold card, a fresh operating point at 105 C and 1.98 V sent the
model's core node to -8.8e23 V, where the core law is flat and ngspice took
the near-zero current as converged. Every output then read 3e-37 A, and
the sf_cold row of `make grid` read 0 uA and 100% (grid run outside CI,
model fitted with the sinks). The core law now has a term that slopes back
from below a 10 mV level and leaves the root, some microamperes up,
untouched. model_agreement printed the same figures at every corner before
and after, and a tcltest case holds that operating point.

5.12 Drift bench sized for six outputs
--------------------------------------

The drift bench kept its results in a vector sized for three temperatures
of six outputs, so with the sinks measured ngspice stopped on an index out
of range and temperature_drift gave no value (`signoff sim` at tt). The
vector is now sized from the list of ammeters.
