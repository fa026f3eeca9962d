Design notes
============

Each entry is a failure met while building the first cut, with its cause
and the fix now in the cells or benches. Figures are from the schematic,
at the corner named, through ``signoff sim`` of the bench named.

Dip detector too slow
---------------------

The first detector biased M18 at 1 uA against a 2 uA offset sink, with a
x4 mirror to the gate. The step bench gave 197 mV undershoot at typical.
The dip is set in the first 40 ns of the ramp, and the detector spent most
of that time charging the mirror node d18 from 0 V out of the dead zone.
A x20 mirror changed nothing, which showed that the mirror gain was not
the limit. M18 now rests at 2 uA against a 3 uA offset (a 15 mV dead
zone), the mirror input is small and the pull-down is x10. The step bench
gives 154 mV at typical. A 4 uA detector was slower again (159 mV),
because its gate load on sp grew.

Offset margin lost to drain-induced barrier lowering
----------------------------------------------------

An offset only 10% above the detector's rest current left the gate
pull-down conducting at rest. M18 works at a source-drain voltage near
the full input, while its reference diode works at about 0.7 V, and at
L = 1 um that raised its current by more than the margin. The output sat
at 1.219 V at typical and 1.261 V at fast_hot, outside the 3% window.
The offset is now 1.5 times the rest current.

A standing keep-alive current in the mirror input was also tried and did
nothing, because the starved offset sink sits in triode and absorbs it.

Reverse path answered the soft-start
------------------------------------

The error amplifier holds the detector bias off until its soft-start
ramp is well past the reference, but the rising output still coupled the
overshoot detector's gate sn up through cr and its 1.5 Mohm bias
resistor. The reverse path then pulled the pass gate up against the
amplifier, and the start-up bench gave 20.4 us to 95% at typical and
1.6 V. A weak current comparator (disarm) now clamps sn to vss while the
detector bias is absent, and start-up takes 9.8 us. The dip side needs no
clamp, because a rising output only turns M18 further off.

Clamp inverter broke the operating point
----------------------------------------

The first arming clamp also held sp at vin through an inverter. With it,
ngspice's operating point failed (gmin and source stepping) in the step,
loop and psrr benches, and the step bench silently started from a
transient operating point with the detector unbiased. Dropping the dip
side's clamp and the inverter restored convergence.

Hard-switched slew boost oscillated
-----------------------------------

The error amplifier's first slew boost switched 50 uA on and off at a
fixed input imbalance. Under the load step it set up a relaxation
oscillation. The boost is now proportional to the excess of one side of
the input pair over four times the other, so it is zero at rest and has
no local positive feedback. At fast_hot the up-boost after the
10 to 0.1 mA step then threw the gate to vin and started a 1.3 us cycle
at light load. A 1/16 replica of the pass device in series with the
up-boost now limits it to a share of the pass current, so it fades as
the pass device turns off.

Comparisons in ngspice control blocks
-------------------------------------

A ``<`` inside a ``let`` in a ``.control`` block is taken as an input
redirection, so the first step bench never printed a figure. The benches
use ``lt`` and ``gt``.

Detector left disarmed at high input
------------------------------------

The first disarm pull-up, a 0.5 um by 20 um pMOS with its gate at vss,
carried more than the 0.7 uA bias copy at ss, -40 C and 2.0 V input, so
the overshoot detector stayed clamped after start-up. The step bench at
slow_cold and 2.0 V gave 397 mV overshoot, and the test-mode run there
read fail because the output reached 1.53 V when the sink released. The
pull-up is now 100 um long, and the same run gives 141 mV.

Overshoot close to its limit
----------------------------

With the reverse path as first drawn (M21 at 1 uA against a 2 uA offset,
x4 to the gate) the overshoot reached 194.3 mV at slow_cold and 85 C, for
a 200 mV limit. The overshoot detector now matches the dip detector
(2 uA against 3 uA, a small mirror input, x10 to the gate), and the same
run gives 109.9 mV. The stronger pull-up overshoots the gate after the
release, so the output then dips to 1.077 V there (123 mV below
nominal), where it dipped about 80 mV before. No row measures that dip
yet; it stays inside the undershoot limit.

Release ringing
---------------

After the 20 to 0.1 mA edge the output rang at about 1.6 MHz with seven
or eight crossings at every corner. In the step bench at typical the
overshoot detector's mirror node d21 conducted from 25.07 to 25.69 us of
the former 45 us deck and drove the gate to 1.6 V, above its final
1.22 V. The pass device was then off while the reverse path still sank
current from vout, vout fell at about 0.5 V/us, and the dip detector
read the slope as a dip while vout was still above 1.2 V. d18 and d21
then took turns three times. The ring ratio (largest opposite excursion
over the first peak, both from the final value) was 1.09 to 1.30 at
typical. A 1/27 replica of the pass device (xrise_replica) now sits in
series with the reverse-path pull-up xm23, so that the pull-up fades as
the pass current falls towards the load and the gate no longer passes
its final value. The ratio is 0.07 to 0.10 at typical. A 1/100 replica
cured the ringing as well but let the overshoot reach 228 mV at typical
and 85 C, and a 1/16 replica left a ratio of 0.20.

Undershoot slack spent by the repairs
-------------------------------------

The switch that opens the dip detector while unbiased (see below) and the
other repairs raised the undershoot at slow_cold and 85 C from 182 to
185 mV, against the 170 mV kept on the schematic for the extracted
wiring. Doubling the injection into vout gained under 2 mV, which showed
that the delay before d18 rises, not the mirror gain, sets the dip. The
mirror xm19, xm20 and xm24 now uses 0.45 um devices, which cuts the gate
area on d18 by more than half, and the gate pull-down is x15. The
undershoot at slow_cold and 85 C is 161.5 mV. A x20 pull-down gave
157.4 mV, but at fast_hot and 85 C the output then bounced 25 mV above
its final value after the dip, a ring ratio of 0.23 against the 0.23
row, so x15 was kept (ratio 0.03 there).

Regulator left on by the detector when disabled
-----------------------------------------------

With en low under 20 mA the output stayed at 0.82 to 1.01 V for
microseconds. Two causes were found in the disable bench. The error
amplifier's enable shifter is ratioed with a 40 um long pull-up, and the
shifter node also drove the 40 um2 gate of the bias start-up pull-up, so
en_n took 0.5 us to rise. An inverter (en_off) now buffers it, and the
disable path acts within tens of nanoseconds. Then, once the bias was
gone, the detector's offset sink no longer held the dip mirror off while
sp followed the falling output, so xm20 held the gate down against the
gate pull-up. The dip detector's source now goes through xdip_switch,
opened by the disarm node, and the error amplifier empties the detector
bias node when disabled (xsteer_off), because the bias diode alone let
it decay over microseconds and disarm flipped 1 us late at slow_cold and
85 C. The gate is within 3.1 mV of vin 1 us after en falls at every
corner.

A clamp that held d18 low was not used, because the dip detector
sources milliamperes once sp has followed a collapsing output, and a
switch strong enough to hold d18 would load it. A clamp on sp driven
through an inverter from disarm, and an inverter chain between disarm
and the switch, each made ngspice's operating point fail (gmin and
source stepping) at slow_cold and fast_hot, as the first arming clamp
did.

Operating point lost in some mismatch samples
---------------------------------------------

With the repaired detector, one of ten mismatch samples of the step at
typical, -40 C and 1.6 V failed gmin and source stepping. ngspice then
took the operating point from its default 10 us of transient, which
ends inside the 9 us soft-start, and the bench printed no figure because
the detector bias was still off. The configurations now set the
transient operating point to 40 us, so that a failed operating point
ends after the soft-start at every corner. The alive checks of every
deck still refuse a run that did not settle.

Detector loop values during the dip
-----------------------------------

The detector loop is open at every operating point, so its device values
are taken during the step. ``make fda-values`` runs
benches/fda_values.sp on the schematic (the deck reads device parameters
by instance name) and reads each value at the bottom of the dip after the
0.1 to 20 mA edge. r20 is the output resistance of the gate pull-down
xm20, and the gate-drain capacitance of the pass device is its intrinsic
part plus its overlap. The figures below come from the schematic, from
that deck at the typical, slow_cold and fast_hot corners at -40, 27 and
85 C (``signoff sim --schematic signoff/sweeps/colza_values.toml
fda_values --corner C -j 2``, as ``make fda-values`` runs it).

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - dip at (ns)
     - gm18 (uS)
     - gm20 (uS)
     - r20 (kOhm)
     - gm of pass (mS)
     - Cgd / Cgs of pass (pF)
     - gm/(2 pi Cgd) (GHz)
     - gm/(2 pi (Cc + Cgd)) (MHz)
   * - typical, -40 C
     - 41.1
     - 189
     - 1249
     - 33.7
     - 19.0
     - 0.268 / 1.88
     - 11.2
     - 294
   * - typical, 85 C
     - 46.0
     - 155
     - 1112
     - 36.8
     - 16.1
     - 0.268 / 1.74
     - 9.6
     - 250
   * - slow_cold, 85 C
     - 49.9
     - 152
     - 1092
     - 33.9
     - 16.6
     - 0.263 / 1.72
     - 10.1
     - 258
   * - fast_hot, -40 C
     - 37.1
     - 191
     - 1272
     - 34.4
     - 18.1
     - 0.278 / 1.91
     - 10.3
     - 280

At rest gm18 is 38 to 53 uS. The follower xfloor then carries about 1 uA
into d18 and holds it just under the mirror's conduction, so its source
conductance (17 to 21 uS) sets d18 and gm19 is 11 to 29 nS. The detector
zero of the output node lies near G_d/Cc, not at 1/(r20 Cf), because Cf
and r20 share no node in this circuit. The derived zero lies at -34.1 to
-38.7 MHz (scripts/detector_loop.py on the same runs). G_d is 2.49 to
2.96 mS at the bottom of the dip and 0.54 to 1.93 uS at rest, where the
follower loads d18 and xmoffn holds the mirror off. The gate-drain zero
of the pass device alone lies near 10 GHz, so the right-half-plane zero
that matters is the one of Cc and Cgd together, at 250 to 294 MHz.

Disable slowed by the drawn wiring
----------------------------------

With colza_ea drawn, the crossing at ss, 1.6 V and 85 C missed the
disable row (gate 1.14 V below vin 1 us after en fell). The extracted
shifter node en_n carries 58 fF of wiring, and its 40 um long pull-up
took 0.55 us to raise it. The pull-up is now 10 um long, and the same
run gives 41 mV. The detector's disarm pull-up was shortened from 20 to
10 um at the same time, but at ff, 2.0 V and -40 C it then matched the
3 uA bias copy, disarm settled half way, the overshoot detector stayed
clamped while the dip switch conducted, and the overshoot reached 585 mV.
That pull-up is back at 20 um.

Drawing the error amplifier and the detector
--------------------------------------------

The first LVS run of colza_ea shorted pbias to vss, because the row
heights assumed 8 um fingers while xdown_out has 10 um fingers, and its
source strap reached into the channel above. The rows now follow the
tallest finger. The kit's DRC then found p+ areas more than 20 um from a
well tie in the long pull-ups and wide wells (LU.a), and every well group
now has an n+ tie strip along its top.

In colza_fda the rhigh PCell's l is the length of one segment, and the
extraction adds 1.18 um for each bend, so 14 segments of 35.7 um
extracted as 515 um and LVS failed. Segments of 34.62 um give 500.02 um.
The extracted netlist keeps l=34.62u b=13, which the kit's model reads
as about 493.5 um, so the bias resistors simulate about 1.3% below the
schematic's. The extracted wiring on d18 and sp is 46 and 44 fF, against
the 5 and 15 fF that the schematic estimated, and the drawn detector adds
3.4 to 4.8 mV of undershoot at every corner.

The detector drawn again on its local rail (four rows, the vrail well
apart from the vin well, the three MIM capacitors over the devices) puts
78 fF of wiring on d18, which now runs through three rows, and adds 8.3
to 13.5 mV of undershoot (signoff/colza_fda.toml, colza_fda extracted
alone: 158.7 mV at slow_cold, 85 C). With an earlier placement that gave
d18 85 fF, removing only d18's extracted wire capacitors lowered the
typical, 85 C undershoot from 152.8 to 129.2 mV, so the d18 devices now
sit at the left ends of their rows and d18 takes the lowest track of each
channel, which gained about 6 mV. rbp is 14 segments of 22.69 um, which
LVS reads as 333.0 um and the kit's model as about 326.5 um (2% low).
The block takes 10,911 um2, of which the MIM capacitors take 8,660 um2.

Test sink level and edges
-------------------------

rppd's sheet spread (234 to 286 ohm/sq) and its temperature coefficient
put the RC-slewed sink at 19.88 mA with 578 ns edges at ss and 85 C and
at 25.17 mA with 366 ns at ff and -40 C. Mixing in rhigh cancelled the
coefficient, but rhigh's own spread (1020 to 1700 ohm/sq) raised the
corner ratio to 1.25, no better than rppd alone. The reference resistor
is now twelve short rppd units in series. In the kit's model about 15%
of a short unit is end resistance, which falls 950 ppm/K and has no
corner spread, so it cancels the body's rise and narrows the spread to a
ratio of about 1.19. This rests on the kit's end-resistance model, and
the contacts' own spread on silicon is not modelled.

The sink is five equal segments that the sequencer switches 100 ns apart
on the 10 MHz clock. With each segment's ramp short or symmetric, the 10
to 90% time was exactly 400 ns, the lower edge of the window, and a gate
discharged to vss gave a fall of 400.0 ns. Each gate now charges through
an RC and discharges into its mirror diode, so both edges have a slow
tail (425 to 450 ns). Switching each copy's drain on and off coupled into
the reference and shortened the rise to 398 ns at ss and 85 C, so each
copy is steered between its diode and a dump diode at nearly the same
voltage. That costs 0.8 to 0.9 mA from vin while test_en is high. The
rise switch first had its well at vin, which slowed the edge at 2.0 V to
502 ns in the test-mode run at slow_cold. Its well is now on its source.

In ten mismatch samples the first sizing fell 2.1% low, mostly from the
0.5 by 1.5 um diode degeneration resistor and 1 um long pMOS copies.
Four 2 by 1.5 um units a diode, 2 um long copies and a larger reference
pair bring the worst of ten samples to 1.3% low. The level at slow_cold
is then 20.2 to 20.5 mA, close to the 20 mA floor, and at fast_hot up to
24.5 mA, so a higher centre would spend the upper margin instead.

One mismatch run of the test-cell deck (typical, -40 C, 1.6 V) once
stopped with "timestep too small" as the fired latch flipped, and ran
through outside signoff. The deck now loads uv_flag, ov_flag and fired
with 20 fF as the sequencer's inputs would, and the stop has not been
seen again. Its cause is not proven.

Crossings of the ranges
-----------------------

Each block's shortest bench ran once at the crossings that the
specification's ranges allow, by ``make crossings`` (configuration
signoff/sweeps/colza_crossings.toml), with colza_ea and colza_fda
extracted and the other blocks as schematic. slow_hot is ss, 1.6 V,
85 C, wcs; fast_low_hot ff, 1.6 V, 85 C, bcs; fast_high_cold ff, 2.0 V,
-40 C, bcs; slow_bcs ss, 1.6 V, -40 C, bcs; fast_wcs ff, 2.0 V, 85 C,
wcs. Every row was met. Before the enable shifter's pull-up was
shortened, disable_gate missed at slow_hot (1.14 V) and fast_low_hot
(0.24 V), as the notes on the drawn wiring say.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow_hot
     - fast_low_hot
     - fast_high_cold
     - slow_bcs
     - fast_wcs
   * - ea_dc_gain (at least 46 dB)
     - 58.8
     - 58.8
     - 62.0
     - 60.2
     - 60.2
   * - undershoot (at most 200 mV)
     - 164.1
     - 142.2
     - 105.9
     - 127.6
     - 140.1
   * - overshoot (at most 200 mV)
     - 158.4
     - 145.5
     - 108.8
     - 115.7
     - 151.5
   * - ring_apply (at most 0.23)
     - 0.000
     - 0.020
     - 0.000
     - 0.000
     - 0.013
   * - ring_release (at most 0.23)
     - 0.084
     - 0.060
     - 0.076
     - 0.100
     - 0.058
   * - settle_release (at most 3 us)
     - 1.18
     - 1.37
     - 1.12
     - 0.39
     - 1.78
   * - disable_gate (at most 0.1 V)
     - 0.041
     - 0.001
     - 0.000
     - 0.001
     - 0.001
   * - startup_time (at most 20 us)
     - 13.3
     - 8.6
     - 8.6
     - 10.3
     - 11.8
   * - startup_peak (at most 1.32 V)
     - 1.199
     - 1.199
     - 1.199
     - 1.197
     - 1.199
   * - test_sink_current (20 to 25 mA)
     - 20.46
     - 24.40
     - 24.38
     - 24.15
     - 20.65
   * - test_sink_rise (400 to 500 ns)
     - 433
     - 425
     - 422
     - 419
     - 437
   * - test_sink_fall (400 to 500 ns)
     - 447
     - 437
     - 435
     - 432
     - 452
   * - test_self_check, test_fired
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1

Fault build lost the kit's preprocessed PCell module
----------------------------------------------------

Failure: a fault build (``make gds`` in a patched copy) stopped with
``FileNotFoundError: .../via_stack_code_pre.py`` in the temporary folder, so the
fault ea_bias_cut was not judged at all.

Cause: the kit's KLayout PCell library writes each preprocessed module to a fixed
name in the temporary folder, loads it and deletes it. Two KLayout runs at once,
here two fault builds side by side, delete each other's files.

Fix: the Makefile gives every KLayout run its own temporary folder (TMPDIR).

Model missed the undershoot by 18% at every corner
--------------------------------------------------

Failure: the first real-number model, with a plain exponential detector
and a first-order mirror pole, gave an undershoot 18% below the
transistors at every corner.

Cause: in the detector's block deck the dip mirror stays off until its
input node d18 has charged to the mirror's threshold, and then turns on
sharply. A first-order pole starts the pull-down too early.

Fix: each detector in the model carries a turn-on charge (25 to 35 fC,
fitted from the same block deck) that its excess current must deliver
before the mirror conducts. The error fell to 0.05 to 4.5%.

Planted fault for the model
---------------------------

Halving the dip mirror's gate pull-down (x15 to x7.5) was tried first as
the planted circuit fault of the model. It raised the transistors'
undershoot at typical from 134.6 to 140.4 mV and the model's from 136.9
to 142.5 mV, and the model's error stayed at 1.6%. The model follows the
slip, but no row reaches it, because the detector loop makes up most of
the lost gain. The model's fault is therefore the cut gate path
(fda_gate_path_cut), which raises the model's own undershoot to 210 to
227 mV over the three corners (sign-off's fault run) against the 200 mV
limit of the model_undershoot row, and the transistors' to 611.8 mV at
typical. The model does not follow that fault closely
(its dip fit leaves a 98.5% misfit and its error is 65%), because it has
no form for a detector without a gate output.

Supply step read as a dip
-------------------------

Failure: with M18's source at vin and sp held to vout by Cf, a 1.6 to
2.0 V input step in 1 us under 20 mA raised M18's source-gate voltage as
a dip would. In a typical, 85 C run of the supply step (a scratch deck
with the line bench's stimulus) d18 stayed near 0.8 V for more than 7 us
and vout sat at 1.35 to 1.41 V.

Cause: the detector's source moved with vin, while its gate followed vin
only through the 1.5 Mohm bias and about 3 us.

Fix: M18 now runs from a local rail vrail held from vss, one nMOS
gate-source voltage plus one pMOS source-gate voltage above it, so a
supply step no longer reaches its source-gate voltage. Four circuits were
tried on the way, each at typical, 85 C with the step bench's stimulus
and the 0.1 mA floor:

- A common-gate nMOS with Cf on its source and a vss-referenced gate
  bias kept line_up near 50 mV, but gave 187 to 227 mV on the falling
  supply and 253 to 311 mV of undershoot. Its output is Cf times the
  slope of vout alone, so it stops pulling the gate once the ramp's
  slope is steady, well before the error amplifier's slew boost takes
  over about 350 ns into the ramp.
- A pMOS detector on a rail of two stacked diodes fed with 8 uA met the
  supply rows (43 to 96 mV) but gave 158 to 231 mV of undershoot,
  because the rail sagged about 100 mV while M18 drew its peak.
- A shunt-regulated rail (a 16 uA feed, a x20 mirror shunt and 2 pF)
  sagged only about 40 mV but still gave 170.5 mV, against 144.6 mV for
  the vin-referenced detector in the same run. Most of the loss came from
  the first 40 ns, where the shunt had to let go of its current before
  the rail could feed M18.
- A flipped-follower rail (a pMOS from vin driven from the sense
  device's drain) was tried for its low impedance. Its drive node cannot
  rise above the rail, so above about 1.9 V the sense device reversed,
  the rail rose to 1.38 V, M18 fired and vout stayed at 1.28 V after the
  supply step. The folded form of it rang, because both of its
  high-impedance nodes carried comparable poles.

The rail kept is the shunt-regulated one, with an 8 uA feed, 8 pF for
the first peak and a refill mirror (xrail_refill) that returns to the
rail what M18 draws past its offset. The undershoot at typical, 85 C is
157.6 mV with that rail alone, before the changes noted below.

Restart fired the dip detector
------------------------------

Failure: after a 300 ns low pulse on en under 20 mA, vout collapsed and
restarted through the soft-start as intended, but then rose to 1.27 V
at typical and 1.335 V at fast_hot, -40 C about 20 us later, and had not
settled 25 us after en returned.

Cause: when the bias returned the rail rose within a microsecond, while
sp followed it through 1.5 Mohm and about 3 us, so M18 saw a large
source-gate voltage and pulled the gate down.

Fix: xsp_preset lifts sp towards vin while the bias is absent (the
disarm node), so the rail's rise finds M18 off and sp then falls to its
baseline from above. The glitch now peaks at the regulated value and
settles in 11 to 13 us at typical.

Release to no load
------------------

Failure: with the rail in place, the 0 to 20 mA step at slow_cold, 85 C
dipped 201.0 mV, rose 182.6 mV and settled 4.41 us after the release.
After the release vout fell on the divider current alone at about
80 mV/us, and the dip detector fired as it passed 1.19 V.

Cause: from no load the pass gate must travel about 0.4 V before the
pass device conducts, and the detector spent about 30 ns charging d18
from near vss to the mirror's threshold. After the release the reverse
path's sink from vout (x2) was too small to bring vout down before the
baseline caught up.

Fix: the sink from vout xm29 is x8 (the release settles in 2.07 us), Cf
is 3 pF with a 1 Mohm bias (3 us kept), the gate pull-down is x20, and a
follower (xfloor) holds d18 just under the mirror's conduction at rest,
biased by a replica stack of the follower and of xm19. The undershoot
from no load at slow_cold, 85 C fell to 173.5 mV and the main step's to
145.2 mV there (159.3 mV before this work). The first replica, with its
top device equal to the follower, left xm19 conducting at rest, and the
output sat at 1.24 to 1.27 V. The top device is now 60 times the
follower, so that d18 rests about 150 mV lower, and the detector's rest
current is 0.02 to 0.07 uA. A 2 uA offset in place of 3 uA also fired at
rest (1.223 V). Doubling or quadrupling the injection gained 2 mV or
lost 1 mV.

Supply rejection above the crossover
------------------------------------

Failure: the psrr_floor bench gave -1.07 dB at 0.1 mA, -40 C and
-0.78 dB at 20 mA at typical, near 0.6 and 1.1 MHz, against the -0.7 dB
floor above 100 kHz.

Cause: above the main loop's crossover the output sees the error
amplifier's integrating current against the load capacitor, with only
the pass device's transconductance to damp it. The amplifier's excess
phase there turns the damping partly negative.

Attempts, each run with the psrr_floor bench at typical, 27 C unless
named:

1. 2 and 3 pF from the gate to vin, to make the gate follow the supply:
   -0.97 and -0.95 dB at 0.1 mA, and the undershoot at slow_cold, 85 C
   rose by 11 to 21 mV. Not kept.
2. A 4 pF feed-forward capacitor across the divider's top half (xcff),
   whose lead offsets the amplifier's lag: -0.48 dB at 0.1 mA and
   -0.56 dB at 20 mA at typical, -0.15 and -0.40 dB at slow_cold, 85 C,
   but -0.744 and -0.732 dB at fast_hot, -40 C. The phase margin rose
   from 62.9 to 64.4 deg at typical and 0 mA, and the step did not
   change. Kept.
3. 6 pF in its place: -0.58 dB at 0.1 mA but -0.80 dB at 20 mA at
   fast_hot, -40 C, where the worst point moved up to 2.4 MHz.
4. 6 or 8 pF with 17.7 or 12 kOhm in series, to keep the lead near
   600 kHz and end it near 1.5 MHz: -0.59 and -0.54 dB at 0.1 mA but
   -0.77 and -0.79 dB at 20 mA at typical, and -0.87 to -1.02 dB at
   fast_hot, -40 C. Not kept.

The 20 mA case at fast_hot, -40 C is the same with the detector of the
previous cut (-0.734 dB), so it belongs to the error amplifier and the
pass device. With colza_ea and colza_fda extracted (``.ci/run``) the
worst point is -0.96 dB at fast_hot, 0.1 mA, -40 C, and 7 of the 18
points miss: the six at fast_hot and typical at 20 mA, -40 C
(-0.75 dB). With the divider and xcff moved into colza_trim (xcff on
code 8's tap, ahead of the switch tree) the last ``.ci/run`` gives
-0.97 dB at the same point and 8 of 18 points miss, typical at 0.1 mA,
-40 C (-0.72 dB) being the new one; on the schematic 4 of 18 miss, all
at fast_hot (-0.76 dB worst). psrr_floor_high stays in signoff/pending
with that figure.

Ringing after the dip at fast_hot
---------------------------------

With colza_fda extracted the apply ring ratio at fast_hot, 85 C is 0.204
against the 0.23 row (0.000 to 0.106 at the other corners, 0.052 on the
schematic there). The waveform of that run shows the first dip at
1.067 V 40 ns into the ramp, a rebound to 1.229 V 40 ns later, a second
dip to 1.124 V and then the flat 1.153 V level of the ramp, so about one
and a half cycles near 10 MHz. It is the detector loop, whose margin the
small-signal analysis puts at 23 to 30 deg, acting on the extracted d18
wiring. No change was made for it. A weaker gate pull-down or a lower
d18 floor would lower the ring, at the cost of the undershoot from no
load, which is 187.4 mV extracted against 200 mV.

Supply step with 100 ns edges
-----------------------------

The supply step with 100 ns edges (``make supply-edges``, which runs the
line bench through signoff/sweeps/colza_supply_edges.toml; this run on
the schematic at the three corners, -40 and 85 C, 1 and 20 mA) gives
vout excursions of 103 to 171 mV on the rising edge and 73 to 119 mV on
the falling edge, and settles within 1.1 us. The rising edge misses the
150 mV that the 1 us rows allow at 1 mA: 156.2 mV at typical, 85 C,
150.8 and 171.1 mV at slow_cold, -40 and 85 C. No row of the
specification sets these edges, and no change was made for them.

Test step milder than the specification's
------------------------------------------

Failure: the segmented sink's test step dipped 0.83 times and overshot
0.45 to 0.53 times the specification's step on the same part (test
overshoot 55 to 69 mV against 104 to 151 mV), and a part with xm20 at a
tenth passed test_mode.

Cause: each segment's gate charged and discharged through about
50 to 130 kOhm, so the sink started slower than 40 mA/us and its fall
ended in a slow tail, while the specification's overshoot peaks at the
sharp end of its ramp at light load.

Fix: each segment now has its own rise resistor and a fall resistor
switched to vss (cells/colza_test_segments.py types them out). Segment 0
rises through 17 um of rppd, so the first 100 ns are its ramp alone from
the clock edge, segment 4 falls through 42 um for a sharp last drop, and
segment 0 falls through 30 um so that the 10 to 90% fall stays above
400 ns. A 21 um rise left the dip ratio at 0.989 at slow_cold, 85 C on
the weakest sink, a 12 um rise dipped 197.4 mV there, 3 mV from the
1.0 V flag, and a sharper segment 4 alone cut the fall to 377 ns. The
severity bench gives ratios of 1.034 to 1.170 for the dip and 1.124 to
1.434 for the overshoot on the schematic at every corner, -40 and 85 C.

With the present detector the part with xm20 at a tenth dips 151.0 mV at
typical, -40 C, 179.0 mV at 27 C and 215.3 mV at 85 C on the
specification's step, so it fails the specification only when hot.
test_mode reads fail on it at fast_hot (85 C), at 1.6 and 2.0 V, with
colza_ea and colza_fda extracted too, and pass at typical, 27 C, which
is the right verdict there. The planted fault is therefore caught at
fast_hot alone. The planted patch keeps xm20's four fingers, because a
single 2 um finger moves the later stubs and stops the layout script's
channel check.

The test-mode run at fast_hot and 2.0 V stalled at a clock edge at
31.2 us ("timestep too small" on the vdig source) once the sink had its
new resistors, with nothing in the circuit moving. A 1 ns cap on the
time step cured it but cost about 45% more run time. The test sequence
now starts 3 us after the operating point instead of 24 us, because the
configurations take the operating point from a settled transient and
the deck's alive check refuses a run that is not regulating, and with
that timing the default step ran without a stall at every corner at 1.6
and 2.0 V, on ten mismatch samples and on the planted weak part, so the
cap was dropped. The stall depends on where the clock edges fall, and a
change of the deck's timing can bring it back.

The deck's time step was capped by its 2 ns print step, and the cap is
now 10 ns, which makes room in CI for the trim benches. At typical, 1.6 V the sink read 22.312 mA with a
452.04 ns edge against 452.09 ns at 2 ns, and the part with xm20 at a
tenth (schematic, fast_hot, 1.6 V) dipped to 0.95087 V against 0.95085 V
and read fail both ways. The runs took 48 s instead of 80 s and 51 s
instead of 75 s.

Trim switch tree without a path to fb
-------------------------------------

Failure: the first accuracy run with colza_trim (slow_cold) printed no
figure. vout sat at 1.444 V and fb at 0 V, with code 8's tap at 0.72 V.

Cause: the switch tree's instances were written with drain, source and
gate in that order, while sg13_hv_nmos takes drain, gate, source and
bulk. Every switch had its gate on a tree node and no level of the tree
conducted.

Fix: the pin order is corrected. The deck's alive check (vout within 10%
of 1.2 V) kept the dead circuit from printing a figure.

Trim search restarted its operating point at every code
-------------------------------------------------------

Failure: the first trim deck, a dc sweep of vref for each of the 16 codes
at each temperature, took 165 s a run at typical. Each of its 48
analyses began with dynamic gmin stepping, about 3 s apiece.

Cause: each analysis in ngspice finds its first operating point from
scratch, and the level shifters of colza_trim are latches. A new code
flips them, and Newton from the neighbouring point often cannot follow a
latch through its regenerative state.

Fix: one two-source dc sweep a temperature, vref inner and the code
outer, with the code set from a stepped source by behavioural bit
sources as a tester would set the pins. A run takes 43 s at typical and
62 s at slow_cold, with ten restarts over the three sweeps. The code
inner took 133 s with 26 restarts. Stepping the code in Gray order, so
that one shifter changes a step, gave the same ten restarts with vref
inner and 26 with the code inner, and is kept because it changes the
fewest latches.

Run time grown by the trim
--------------------------

Failure: the first whole CI run with colza_trim took 35 min 34 s and
214 CPU-minutes on 8 cores, against about 30 min and 180 CPU-minutes.

Cause: every bench simulates colza_trim. Its 78 MOS devices and 18
rhigh segments raised the time of each run by about a third (the step
at typical, 85 C on the schematic took 37.6 s against 28.1 s without the
cell, and 30.8 s with the resistor string alone). The trim bench took
about 105 s a run on the loaded machine, 13 runs in all.

Fix: the shifters' latches drive the switch gates directly, without
their output inverters (62 MOS devices, 35.6 s on the same step). The
solver is KLU, which gave the same figures about 7% sooner. The line,
test-cell, trim-change and severity decks cap their time step at 5 ns
instead of 2 ns; the line, test-cell and trim-change figures moved by
under 0.1 mV and 3 ns, the severity ratios by under 0.002. The trim
deck holds only the three chosen codes at -40 and 85 C, and CI takes
five trim samples, with 50 in make trim-mismatch. A 5 ns cap on the step
deck moved its ring ratio at fast_hot, 85 C from 0.052 to 0.063, so the
step and step_zero decks keep 2 ns. Raising the test-mode cap from 10 to
20 ns saved 4%, and a sine clock without edge breakpoints saved 15 to
27% but moved the sink's edge by 4 ns, because the bridge sees a clock
crossing only at the next time point; neither was kept.

Load step soon after enable
---------------------------

Failure: the specification's step 20 us after en rose, from a start-up
at 0.1 mA, dipped 631.7 mV at slow_cold, -40 C and 1.6 V, and the release
20 us after a start-up under 20 mA rose 400.8 mV (enable_step bench,
extracted colza_ea and colza_fda). The start-up row has the output
regulated by then.

Cause: the error amplifier steers the detector's bias only once soft_late,
on twice the soft-start capacitor, passes vref; at slow_cold, -40 C and
1.6 V disarm falls 27.6 us after en (the same deck with the node
probed). sp, lifted towards vin while unbiased, then falls to its
baseline through xrbp and Cf, and sn, clamped to vss, rises to its own,
both over microseconds; with the edge 32 us after en the step still
dipped 490.3 mV (enable_step with delay=32u). Until they are back the
detector answers only a deeper dip or rise. No bench put a load edge
after an enable: every step deck starts from an operating point with en
high.

Attempts, each on the schematic at the three corners (``signoff sim
--schematic`` of every bench):

1. Detector biased from the enable, a comparator (soft_late against
   vref, soft_late on 4/3 of a soft-start capacitor cut to 20 um by 20
   um) driving a new output arm_hv, and switches holding sn at ibias and
   sp at bd until armed. The detector armed 5.7 to 12.1 us after en, and
   the step 20 us after en gave at most 148.3 mV of undershoot and
   143.5 mV of overshoot over the 24 cases; the step rows moved by under
   1 mV and start-up took at most 8.9 us. But gmin and source stepping
   failed in 30 runs, 25 of them at -40 C, and in 8 of those, all at
   -40 C, the 40 us transient that follows failed as well (with KLU), so
   phase_margin, line, disable_gate, trim_change and the severity rows
   lost points. In the one case tried (disable deck, typical, -40 C) the
   operating point converged with sp's switch gate tied off, and with the
   holds driven from en rather than from the comparator.
2. The hold taken from the current into soft_late's capacitor, which is
   zero at any operating point, with a pMOS pair that stops soft_late at
   vref. 25 of those 30 operating points converged; four at fast_hot,
   -40 C (two loop runs, the step and the trim change) still failed, and
   one with en low came from the transient fallback.
3. A floor on the hold node so that it rests low when the bias is absent.
   With a 10 Mohm test resistor 29 of the 30 converged and the one with
   en low came from the transient fallback, but such a resistor would
   need 3.6 mm of rhigh. A long diode-connected nMOS floor converged as
   well, but with the mirror raised to drive it the hold node reached
   only about 1 V, so at 2.0 V the hold ended 1.8 to 4.9 us after en and
   the overshoot detector answered the soft-start (vout 1.10 V 20 us
   after en at slow_cold, 2.0 V, -40 C). A lower inverter threshold left
   2 of 30 failing, and a 0.5 um by 100 um nMOS floor with its gate at
   vin 5 of 30.

A fourth hold, timed by a 0.57 pF capacitor kicked up by en and
emptied by a copy of the bias so that it tracks the soft-start, ended
before the output had settled at 1.6 V (1.192 V 20 us after en at
slow_cold, -40 C, with the overshoot detector answering the last of the
ramp), and with en low, sp then held at a floating bd, the operating
point failed at fast_hot, -40 C.

Keeping the bias steered at the arming, with sn held at ibias, did
converge, but the soft-start's current through cr then flowed into ibias
and armed the detector as early as 1.3 us after en (fast_hot, 85 C).

The circuit is left as it was. The rows undershoot_after_enable and
overshoot_after_enable stay in signoff/pending with their figures, and
``make enable-delay`` runs the same edge later after en: README and the
datasheet give the delay from which the step holds.
