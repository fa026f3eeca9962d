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
