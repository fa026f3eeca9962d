colza-rail
==========

1.2 V output-capacitorless LDO with a fast detector amplifier, IHP SG13G2
-------------------------------------------------------------------------

colza-rail makes 1.2 V for the analog and synthesizer domain of a
transceiver from a 1.6 to 2.0 V input, from -40 to 85 C, with the
domain's own 200 pF of on-chip capacitance as its only output
capacitance. A symmetrical current-mirror OTA drives the gate of a PMOS
pass device directly, so the gate swings nearly from rail to rail, and a
10 pF Miller capacitor from the output to the gate sets the dominant
pole. The main loop is slow at light load, so a fast detector amplifier
(FDA) carries the 0.1 to 20 mA load step. A 2 pF coupling capacitor
senses a dip at the output, a detector transistor in weak inversion turns
it into current, and a current mirror pulls the pass gate down and
injects current into the output. An overshoot detector of the same form
pulls the gate up. Both detectors are class B, so they add no rest
current to the output.

A test cell with a five-segment load sink, two window comparators and
their flag latches lets the sequencer colza_seq check the load step on
the tester and return one pass/fail bit. A 4-bit code moves the output
in steps of about 0.55%, so that the tester can remove the reference's
error and the regulator's own before the test. Every MOS device is sg13_hv,
because every block sits on the input rail. colza_ea and colza_fda are
drawn, and every figure below simulates them extracted from their
layout unless it says otherwise.

Block diagram
-------------

::

     vref ──►┌────────────┐  gate   ┌──────────────┐ drain
     en ────►│  colza_ea  │────────►│  colza_pass  │──────┐
             │ OTA, bias, │         │ PMOS, Cc     │      │ vout
             │ soft-start │         └──────▲───────┘      ├──────► domain (200 pF)
             └──▲──┬──────┘                │ gate         │
             fb │  │ ibias                 │              │
     trim0-3 ┌──┴──┼──────┐                │              │
     range ─►│ colza_trim │◄───────────────┼──────────────┤
             │ divider,   │                │              │
             │ taps, tree │                │              │
             └─────┼──────┘                │              │
             ┌─────▼──────┐  pull down/up  │              │
             │ colza_fda  │────────────────┘              │
             │ Cf, Cr,    │◄──────── sense ───────────────┤
             │ detectors  │───────── inject ─────────────►┤
             └────────────┘                               │
     test_en check fire clear ──►┌────────────┐◄──────────┘
     thr_lo thr_hi ─────────────►│ colza_test │──► uv_flag ov_flag fired ──► colza_seq ──► pass
                                 └────────────┘

Pins
----

.. list-table:: colza_ldo
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - vin
     - supply
     - 1.6 to 2.0 V
     - input rail, source of the pass device
   * - vss
     - supply
     - 0 V
     - ground
   * - vout
     - output
     - 1.2 V
     - regulated output
   * - vref
     - input
     - 0.6 V
     - reference, from the chip's bandgap
   * - en
     - input
     - vdig
     - enable, high to regulate
   * - vdig
     - supply
     - 1.08 to 1.32 V
     - logic supply of the test cell's input shifters and flag outputs
   * - test_en
     - input
     - vdig
     - powers the test cell's comparators and reference
   * - check
     - input
     - vdig
     - swaps both comparators' inputs, so both flags must set
   * - fire0 to fire4
     - input
     - vdig
     - each switches one fifth of the load sink
   * - clear
     - input
     - vdig
     - clears the three flag latches
   * - thr_lo, thr_hi
     - input
     - 1.0 V, 1.4 V
     - comparator thresholds, from the bench or the chip's reference
   * - uv_flag
     - output
     - vdig
     - set when vout fell below thr_lo since the last clear
   * - ov_flag
     - output
     - vdig
     - set when vout rose above thr_hi since the last clear
   * - fired
     - output
     - vdig
     - set when the sink carried its full current
   * - trim0 to trim3
     - input
     - vdig
     - output trim code, trim0 the least significant, 8 (trim3 high) nominal
   * - range
     - input
     - vdig
     - load range, held low (range 0, the specified regulator)

.. list-table:: colza_seq
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz test clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rising edge starts one test run
   * - uv_flag, ov_flag, fired
     - input
     - from colza_test, synchronised by two flip-flops
   * - test_en, check, clear, fire[4:0]
     - output
     - to colza_test
   * - done
     - output
     - high once the run has ended, until the next start
   * - pass
     - output
     - the verdict, valid while done is high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - Input voltage vin
     - 1.6
     - 1.8
     - 2.0
     - V
   * - Logic supply vdig
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Load current
     - 0.1
     -
     - 20
     - mA
   * - Load capacitance (on-chip cap_cmim)
     -
     - 200
     -
     - pF
   * - Reference vref
     -
     - 0.6
     -
     - V
   * - Test clock
     -
     - 10
     -
     - MHz

The corners are typical (tt, 1.8 V, 27 C, vdig 1.2 V), slow_cold (ss,
1.6 V, -40 C, wcs passives, vdig 1.08 V) and fast_hot (ff, 2.0 V, 85 C,
bcs passives, vdig 1.32 V). Rows that name a temperature or an input
voltage are run at each of them at every corner.

Electrical characteristics
--------------------------

The typical column is the typical corner at 27 C (at -40 and 85 C where
the row is not run at 27 C), and the worst column the worst over the
three corners and every temperature and input voltage that the row
names. All come from the last ``signoff run signoff/colza_rail.toml``
(``.ci/run``), with colza_ea and colza_fda extracted from their layout
and colza_pass, colza_trim and colza_test as schematic. The high-band
supply rejection misses its limit at fast_hot and at typical, -40 C, and
stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Typical
     - Worst
     - Limit
   * - Undershoot
     - 0.1 to 20 mA in 500 ns
     - 129.3 mV
     - 158.7 mV (slow_cold, 85 C)
     - at most 200 mV
   * - Overshoot
     - 20 to 0.1 mA in 500 ns
     - 107.7 to 140.0 mV
     - 146.0 mV (slow_cold, 85 C)
     - at most 200 mV
   * - Undershoot from no load
     - 0 to 20 mA in 500 ns
     - 126.8 to 175.4 mV
     - 187.4 mV (slow_cold, 85 C)
     - at most 200 mV
   * - Overshoot to no load
     - 20 to 0 mA in 500 ns
     - 121.7 to 155.8 mV
     - 163.0 mV (slow_cold, 85 C)
     - at most 200 mV
   * - Settling, no-load step
     - either edge, to within 12 mV (1%)
     - 1.43 to 1.64 us
     - 2.12 us (slow_cold, 85 C)
     - at most 3 us
   * - Supply step
     - 1.6 to 2.0 V in 1 us and back, 0.5 ohm source, 1 and 20 mA
     - 44.8 to 66.0 mV
     - 65.8 mV up, 69.0 mV down
     - at most 150 mV
   * - Settling after a supply step
     - either edge, to within 12 mV (1%)
     - 0.70 to 1.58 us
     - 1.93 us (slow_cold, 20 mA, 85 C)
     - at most 5 us
   * - Phase margin
     - 0, 1 and 20 mA, both loop breaks
     - 63.7 deg (0 mA)
     - 62.8 deg (slow_cold, 0 mA, 85 C)
     - at least 45 deg
   * - Start-up time
     - enable to 95% of 1.2 V, 20 mA
     - 10.4 to 11.4 us
     - 15.1 us (slow_cold, 1.6 V)
     - at most 20 us
   * - Start-up peak
     - 20 mA
     - 1.200 V
     - 1.201 V (fast_hot, 2.0 V)
     - at most 1.32 V
   * - Output error, untrimmed
     - 20 mA, 1.6 V, slow corner, 50 mismatch samples at -40 and 85 C
     -
     - 0.76% (85 C)
     - at most 3%
   * - Trim step
     - each of the 15 code steps, vref 0.6 V, 27 C, 20 mA
     - 0.53 to 0.57%
     - 0.52% (slow_cold), 0.59% (fast_hot)
     - 0.25 to 0.75%
   * - Trim range
     - code 0 and code 15 against code 8, vref 0.6 V, 27 C, 20 mA
     - -4.22%, +4.01%
     - -4.12%, +3.91% (slow_cold)
     - at least -4.0% and +3.5%
   * - Output error, trimmed
     - code found at 27 C and held at -40, 27 and 85 C, vref 0.585, 0.6 and 0.615 V, 20 mA; slow corner and 1.6 V with 5 mismatch samples
     - 0.26%
     - 0.27% (slow_cold, sample 4)
     - at most 0.5%
   * - Trim change
     - code 7 to 8 and back under 20 mA, excursion beyond the new value or the wrong way
     - 0.28 to 0.29 mV
     - 0.51 mV (fast_hot, 85 C)
     - at most 6 mV
   * - Supply rejection
     - 1 kHz, 20 mA, 1.8 V
     - 45.0 dB
     - 42.6 dB (slow_cold, 85 C)
     - at least 40 dB
   * - Supply rejection, low band
     - 10 Hz to 100 kHz, 0.1 and 20 mA, -40, 27 and 85 C
     - 6.5 dB
     - 3.1 dB (slow_cold, 20 mA, 85 C)
     - at least 0 dB
   * - Supply rejection, high band
     - 100 kHz to 100 MHz, 0.1 and 20 mA, -40, 27 and 85 C
     - -0.70 dB
     - -0.97 dB (fast_hot, 0.1 mA, -40 C), missed
     - at least -0.7 dB
   * - Quiescent current
     - typical, 1.8 V, no load, test cell off
     - 50.3 uA
     -
     - at most 80 uA
   * - Enable glitch
     - 300 ns low pulse on en, 20 mA, peak and return to within 12 mV of 1.2 V
     - 1.200 V, 13.5 us
     - 1.201 V (fast_hot), 19.4 us (slow_cold)
     - at most 1.32 V, at most 20 us
   * - Load step after enable
     - 0.1 to 20 mA and 20 to 0.1 mA in 500 ns, 20 us after en rises; 1.6 and 2.0 V, -40 and 85 C
     -
     - 700.8 mV undershoot, 713.2 mV overshoot (slow_cold, 85 C), missed
     - at most 200 mV
   * - Load step 50 us after enable
     - as above, 50 us after en rises
     -
     - 160.6 mV undershoot, 154.7 mV overshoot (slow_cold, 85 C, 1.6 V)
     - at most 200 mV
   * - Test-mode verdict
     - whole circuit with the sequencer, 1.6 and 2.0 V
     - pass
     - pass at every corner and in 10 mismatch samples
     - pass
   * - Test step against the specification's step
     - same part, undershoot and overshoot ratios, -40 and 85 C
     - 1.07, 1.18 (85 C)
     - 1.028, 1.167 (slow_cold, 85 C)
     - at least 1.0
   * - Error amplifier DC gain
     -
     - 60.3 dB
     - 60.1 dB
     - at least 46 dB
   * - Ring ratio after each edge
     - second peak over first, from the final value
     - 0.106, 0.044 (85 C)
     - 0.203 (fast_hot, 85 C), 0.056
     - at most 0.23
   * - Settling after each edge
     - from the end of the edge to within 12 mV (1%) of the final value
     - 0.67, 0.52 us (85 C)
     - 1.21, 0.60 us
     - at most 3 us
   * - Detector rest current into vout
     -
     - 0.04 uA
     - 0.07 uA
     - at most 1 uA
   * - Gate after disable
     - 1 us after en falls, 20 mA, below vin by
     - 0.0001 V
     - 0.0002 V
     - at most 0.1 V
   * - Test sink current
     - all five segments
     - 22.3 mA
     - 20.46 to 24.47 mA
     - 20 to 25 mA
   * - Test sink edges
     - 10 to 90%, rise and fall
     - 458, 422 ns
     - 412.9 to 463.7 ns
     - 400 to 500 ns
   * - Test cell off current
     - test_en low
     - 0.019 uA
     - 0.021 uA
     - at most 0.5 uA

Rows that name no temperature run at the corner's own temperature. The
settling limit and the ring limit are the design's own, not the
specification's.

Schematic against extracted
---------------------------

The same rows with every block as schematic (``signoff sim --schematic``
on the same benches at the three corners, no mismatch samples) differ
from the extracted run by a few percent. The extracted layout adds
wiring capacitance to the detector's sense nodes, which slows the dip
mirror. colza_trim is not drawn, so its rows barely move.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted
   * - undershoot, worst
     - 145.2 mV
     - 158.7 mV
   * - undershoot, typical
     - 117.9 mV
     - 129.3 mV
   * - overshoot, worst
     - 138.5 mV
     - 146.1 mV
   * - ring ratio after the dip, worst
     - 0.052
     - 0.203
   * - phase margin, worst
     - 63.4 deg
     - 62.8 deg
   * - start-up time, worst
     - 13.4 us
     - 15.1 us
   * - supply rejection, worst
     - 42.5 dB
     - 42.7 dB
   * - high-band supply rejection, worst
     - -0.76 dB
     - -0.97 dB
   * - trim step, least and greatest
     - 0.518, 0.595%
     - 0.518, 0.595%
   * - trimmed error, worst
     - 0.26%
     - 0.26%

Mismatch
--------

In the last ``signoff run`` (10 fixed-seed mismatch samples at each of
-40 and 85 C, at the slow_cold corner and 1.6 V input, extracted, test
mode 5 a temperature, trim 5 samples) every sample meets every row. The
worst samples are an undershoot of 162.8 mV, an overshoot of 148.4 mV, a
ring ratio of 0.130 after the dip, a phase margin of 61.6 deg at 0 mA, a
test sink of 20.24 mA and a trimmed error of 0.27%. The 50-sample record
of ``make mismatch`` in doc/mismatch.rst was made on the detector before
its local rail and was not run again on this one, except for the trim,
whose 50 samples were run on the present circuit (``make
trim-mismatch``).

Output trim
-----------

colza_trim holds the feedback divider, 48.6 kOhm of rhigh from vout to
vss. The middle of the string is 16 equal segments of 134 ohm, about
0.55% of a half, between two halves of 23.25 kOhm (268 um2 each). A tree
of nMOS switches, one level a trim bit and trim0 nearest the taps, joins
code k's tap to fb, and code 8's tap is the middle of the string. The
switches carry only the error amplifier's gate current, so their
resistance adds no error, and their gates swing to vin, 1.0 V above fb
at 1.6 V. Each bit has a static level shifter from vdig to vin whose
latch drives the switch gates directly, so no current flows from vdig
or vin at rest. The 4 pF feed-forward capacitor across the upper half
sits on code 8's tap, ahead of the switches.

The tester trims at 27 C under 20 mA: it sets the code that brings vout
nearest 1.2 V, which removes the reference's error together with the
regulator's own, and then runs the test mode on the trimmed output. The
trim bench (``trim`` in signoff/colza_rail.toml, scripts/trim_search.py)
does the same in one ngspice run a sample, so that the sample's mismatch
stays fixed. At 27 C it sets each code for vref 0.585, 0.6 and 0.615 V
and picks the nearest, then holds the chosen codes at -40 and 85 C. The
corner sets the process and the input. Every figure in this section is
from the last ``signoff run`` (``.ci/run``), with colza_ea and colza_fda
extracted and colza_trim as schematic, unless it names
``make trim-mismatch``.

.. list-table:: output against code, vref 0.6 V, 27 C, 20 mA, no mismatch
   :header-rows: 1

   * - Code
     - vout, typical
     - from code 8, typical
     - from code 8, slow_cold
     - from code 8, fast_hot
   * - 0
     - 1.1493 V
     - -4.22%
     - -4.12%
     - -4.37%
   * - 1
     - 1.1554 V
     - -3.71%
     - -3.63%
     - -3.84%
   * - 2
     - 1.1615 V
     - -3.20%
     - -3.12%
     - -3.31%
   * - 3
     - 1.1678 V
     - -2.68%
     - -2.62%
     - -2.78%
   * - 4
     - 1.1740 V
     - -2.15%
     - -2.10%
     - -2.23%
   * - 5
     - 1.1804 V
     - -1.62%
     - -1.59%
     - -1.68%
   * - 6
     - 1.1868 V
     - -1.09%
     - -1.06%
     - -1.13%
   * - 7
     - 1.1933 V
     - -0.55%
     - -0.53%
     - -0.57%
   * - 8
     - 1.1999 V
     - +0.00%
     - +0.00%
     - +0.00%
   * - 9
     - 1.2065 V
     - +0.55%
     - +0.54%
     - +0.57%
   * - 10
     - 1.2132 V
     - +1.11%
     - +1.09%
     - +1.16%
   * - 11
     - 1.2200 V
     - +1.68%
     - +1.64%
     - +1.74%
   * - 12
     - 1.2269 V
     - +2.25%
     - +2.20%
     - +2.34%
   * - 13
     - 1.2338 V
     - +2.83%
     - +2.76%
     - +2.94%
   * - 14
     - 1.2409 V
     - +3.42%
     - +3.33%
     - +3.55%
   * - 15
     - 1.2480 V
     - +4.01%
     - +3.91%
     - +4.16%

A step is 0.52 to 0.59% over the three corners, code 0 lies 4.12 to
4.37% below code 8 and code 15 3.91 to 4.16% above it. The ratio is set
by rhigh alone, so a corner moves it only through the segments' heads,
whose resistance does not follow the sheet's corner. Code 8 gives 1.2 V
at vref 0.6 V at every corner without mismatch (1.1999 V at typical,
1.1991 V at slow_cold, 1.2004 V at fast_hot), so that is the code the
test-mode and every other bench use.

.. list-table:: spread after trimming, slow_cold, 1.6 V, 20 mA
   :header-rows: 1

   * - Set
     - Untrimmed error, code 8, vref 0.6 V, 27 C
     - Codes chosen at vref 0.585, 0.6, 0.615 V
     - Trimmed error, worst over vref and -40, 27, 85 C
   * - no mismatch
     - 0.07%
     - 13, 8, 3
     - 0.26%
   * - 5 samples (CI)
     - 0.01 to 0.63%
     - 12 to 14, 8 to 9, 3 to 5
     - 0.27% (sample 4)
   * - 50 samples (make trim-mismatch)
     - 0.004 to 0.75%
     - 11 to 14, 7 to 9, 2 to 5
     - 0.29% (sample 48)

With the code held, the output moves by at most 0.46 mV between 27 C
and either end of the temperature range in the 50 samples, so the
trimmed error is nearly all the half step that the code cannot
resolve. The limit is 0.5%.

A code may change while the regulator is loaded. The trim-change bench
steps the code from 7 to 8 (every bit flips at once) and back under
20 mA. For an instant the tree joins two taps or none. fb then strays
from its new tap by up to 100 mV (fast_hot) and is back within 10 mV of
it 8 to 17 ns after the edge, while the gate moves by less than 0.4 mV
in the first 200 ns. vout then moves to its new value without ringing. The largest excursion beyond the new
value, or the wrong way beyond the old one, is 0.51 mV (fast_hot,
85 C), against the 6 mV of one step. The step itself is 6.22 to
6.78 mV.

Real-number model
-----------------

model/colza_ldo.sv is a real-number SystemVerilog model of the whole
regulator for chip simulation. It runs in Verilator and Icarus on a fixed
0.1 ns step. Its ports are those of colza_ldo, with vin, vout and the
gate as real values, the load current as a real input, the trim code as
a 4-bit input, and the reference and thresholds as parameters. range is
not modelled, so the model covers range 0. The error amplifier is a tanh transconductance with its
output resistance and the two slew-boost currents, the pass device a
table of drain current against gate and drain voltage, and each detector
a high-pass at its coupling capacitor, an exponential detector with a
dead zone and a turn-on charge, and a mirror pole that drives the gate
and vout. Cc, the gate capacitance, the divider, whose ratio is the
code's own, and the load complete the output node. The test cell's five sink segments, window comparators and
flag latches are behavioural, with the circuit's design values.

The model bench (``model`` in signoff/colza_rail.toml, model/bench.py)
fits every parameter at each corner from short block decks on the same
netlist that sign-off simulates, so colza_ea and colza_fda are extracted.
The 16 divider ratios come from one colza_trim instance a code, each with
its pins tied and vout swept from 1.1 to 1.3 V, so that no shifter's state
carries from one code to the next. It then runs the model and the whole transistor circuit on the 0.1 to
20 mA step at code 8 and compares the undershoot. No parameter file is kept
between runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model undershoot
     - Transistor undershoot
     - Error
     - Model overshoot
     - Transistor overshoot
   * - typical
     - 134.7 mV
     - 129.2 mV
     - 4.3%
     - 104.8 mV
     - 123.7 mV
   * - slow_cold
     - 111.8 mV
     - 115.0 mV
     - 2.8%
     - 93.2 mV
     - 113.9 mV
   * - fast_hot
     - 153.0 mV
     - 142.5 mV
     - 7.3%
     - 122.2 mV
     - 134.4 mV

The limit on the error is 20%. The ratios fitted from colza_trim put
code 0 at -4.22, -4.13 and -4.37% from code 8 and code 15 at +4.01,
+3.91 and +4.17% (typical, slow_cold, fast_hot), with steps of 0.52 to
0.60%, within 0.01% of the trim bench's figures. The model's release overshoot is 12 to
21 mV below the transistors', which the bench prints but no row judges.
The fitted detector slope (about 0.1 V) and gains are not the devices'
own values, because only their product with the rest current is
identified by the fit. The soft-start time, the test cell's delays and
the sink segments are design values and are not fitted.

Test mode
---------

The sequencer colza_seq runs one test of the load step on the tester and
returns one pass/fail bit. It runs on the 10 MHz test clock, and a rising
edge of start begins a run. Every step below is counted in clock
periods, so the run takes exactly 16.6 us from test_en to done. The
flags compare vout with fixed thresholds, so its DC error adds to the
dip that they see, and the tester trims the output first (Output trim).
The test-mode bench runs at code 8, which the trim search picks at every
corner without mismatch.

.. list-table::
   :header-rows: 1

   * - Step
     - Outputs
     - Duration
     - Read at its end
   * - wake
     - test_en
     - 2 us
     -
   * - first clear
     - test_en, clear
     - 200 ns
     -
   * - settle
     - test_en
     - 400 ns
     - uv_flag, ov_flag and fired must all be 0
   * - self-check
     - test_en, check
     - 1 us
     - uv_flag and ov_flag must both be 1
   * - recover
     - test_en
     - 400 ns
     -
   * - second clear
     - test_en, clear
     - 200 ns
     -
   * - settle
     - test_en
     - 400 ns
     - uv_flag, ov_flag and fired must all be 0
   * - fire
     - test_en, fire[4:0]
     - 6 us
     -
   * - hold
     - test_en
     - 6 us
     - fired must be 1, uv_flag and ov_flag must be 0

check swaps each comparator's inputs, so a working comparator sets its
flag during the self-check whatever vout is. fire[k] rises k clock
periods after fire[0] and falls k periods after fire[0] falls, so both
edges of the 20 to 25 mA sink take about 430 to 450 ns at every corner.
The hold step lets the release overshoot reach the overvoltage
comparator before the flags are read. The three flags are read through
two-flop synchronisers. pass resets to 0 and is loaded only as done
rises, with all the checks above. A start while a run is busy is
ignored, and a new start clears done and pass.

Typical performance curves
--------------------------

Every curve below simulates colza_ea and colza_fda extracted from their
layout and the other blocks as schematic. Each plot's title names the
make target and the run folder that made it.

.. figure:: step_corners.png

   Load step 0.1 to 20 mA and back in 500 ns at 85 C, vout and the pass
   gate at the three corners (``make plot``, scripts/plot_step.py).

.. figure:: loop_gain.png

   Loop gain and phase at 0, 1 and 20 mA, typical corner, 27 C, opened at
   vout (every loop) and at fb (the main loop alone) (``make
   datasheet-plots``, scripts/plot_curves.py).

.. figure:: psrr.png

   Supply rejection from 10 Hz to 100 MHz at 20 mA and 1.8 V, three
   corners at -40, 27 and 85 C (``make datasheet-plots``).

.. figure:: startup.png

   Start-up under a 20 mA resistive load at the three corners, 1.6 and
   2.0 V input (``make datasheet-plots``).

The output rises in steps rather than along the soft-start ramp. The
start-up rows (time to 95% and peak) are met at every corner, but the
cause of the steps has not been analysed, and the internal nodes were not
plotted for this curve.

The load step fails for a time after en rises, although the output is
regulated. The detector receives its bias only once soft_late, on twice
the soft-start capacitor, passes vref, about 27 us after en at slow_cold
on the schematic, and its sensing nodes then take microseconds more to
return to their baselines. Until then the error amplifier's slew boost
alone carries an edge. A step 20 us after en dips up to 700.8 mV and a
release then rises up to 713.2 mV; only fast_hot at 85 C stays within
200 mV. With the edge 50 us after en the step holds at every corner, 1.6
and 2.0 V, -40 and 85 C, with at most 160.6 mV of undershoot and 154.7
mV of overshoot, as it does from the steady state of the step bench
(``make enable-delay`` with ``ENABLE_DELAY=20u`` and ``50u``, colza_ea
and colza_fda extracted). No delay between 20 and 50 us was run. The
rows undershoot_after_enable and overshoot_after_enable, at 20 us, stay
in signoff/pending; four attempts at arming the detector earlier are in
the design notes.

Sequencer verification
~~~~~~~~~~~~~~~~~~~~~~

The logic bench (``make logic-model-bench``, tb/colza_seq_model_tb.sv)
runs colza_seq around the real-number model in Verilator, one run a
case, and counts the cases whose verdict or output sequence is wrong.
The slow part and the release overshoot are the model with its detector
and slew boost removed, a tenth of the Miller capacitance and 10 uS of
Gm, which lets vout cross thr_lo during the fire step or thr_hi during
the hold. The dead sink has no sink current. The others force a flag at
the model's output or drive reset and start.

Every case trims the output before its test, as the tester does. From
code 8 the bench steps one code at a time while vout comes nearer 1.2 V,
and the trimmed vout must lie within 4 mV of 1.2 V. good_part has vref
2.5% low and trims to code 13, and second_start has it 2.5% high and
trims to code 3. marginal_part shows why the trim comes first. It has
vref 2.5% low, no detector pull and the down boost's gain cut from 115
to 45. At code 8 its output starts near 1.17 V, falls to 0.985 V in the
fire step and reads fail on uv_flag alone, and trimmed to code 13 the
same part stays above 1.014 V and reads pass.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected verdict
   * - good_part
     - pass, trimmed from vref 2.5% low
   * - marginal_part
     - fail at code 8 (uv_flag), pass trimmed to code 13
   * - slow_part
     - fail (uv_flag during the fire step)
   * - release_overshoot
     - fail (ov_flag during the hold)
   * - dead_comparator
     - fail (uv_flag never sets in the self-check)
   * - dead_sink
     - fail (fired never sets)
   * - uv_flag_stuck_high, ov_flag_stuck_high, fired_stuck_high
     - fail (flag set before the fire step)
   * - reset_mid_run
     - outputs low at once, then a new run passes
   * - second_start
     - a start while busy is ignored, a new start clears done and pass

Each case also fails on any output hazard (check with fire, a test output
without test_en, pass without done). The reset test
(tb/colza_seq_reset_tb.sv, Icarus) fails on any unknown output after
reset.

Sequencer implementation
~~~~~~~~~~~~~~~~~~~~~~~~

colza_seq goes through the stock OpenROAD flow on sg13g2_stdcell by one
script (flow/run.sh, ``make flow``), to a routed and filled block of
120.5 by 124.7 um with 186 cells, 37 of them flip-flops. The constraints
(flow/colza_seq.sdc) are the 10 MHz clock, 20 ns input and output delays
on every port that faces the analog blocks or the tester, and a 5%
derate. Each cell corner is timed alone on the final routed design with
its extracted parasitics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Routing, antenna and DRC violations
     - 0
     - 0
   * - Worst setup slack (slow corner, 1.08 V, 125 C)
     - 77.76 ns
     - at least 0
   * - Worst hold slack (fast corner, 1.32 V, -40 C)
     - 0.098 ns
     - at least 0

The violation count takes the detailed router's DRC, its antenna check
and the flow's KLayout DRC of the final GDS. It leaves out 13 density
rules of Activ, GatPoly and Metal1 to Metal5 that are taken over
800 by 800 um windows, which a block of this size cannot meet alone and
which the chip's own fill settles.

Detector amplifier small-signal analysis
----------------------------------------

During a dip the fast detector amplifier closes a second loop around the
pass device. A fall of vout is coupled by Cf onto the gate of M18 (sp),
M18 turns it into current in d18, the M19/M20 mirror pulls the pass gate
down by 20 times that current and the M24/M25/M26 mirrors inject 20 times
it into vout. The pass device then raises its current into vout. The
detector is class B, so at rest this loop is open and the loop bench
cannot see it. Its small-signal behaviour is therefore taken at the bottom
of the dip after the 0.1 to 20 mA edge, where the detector conducts most.

The analysis starts from section 2.2 of "Full on-chip low dropout voltage
regulator with an enhanced transient response for low power systems",
which sets a left-half-plane zero at 1/(r20 Cf) against the
right-half-plane zero of the pass device. That zero belongs to the
paper's circuit, in which Cf and r20 share a node. Here Cf drives the gate
of M18 and r20 loads the pass gate, so this design has no such zero. Its
left-half-plane zero comes from the detector's transconductance G_d
beside the Miller path through Cc, near G_d/Cc. Both zeros are derived
below from this design's device values and checked against a nodal model
of the output node, which also gives the loop gain, its margin and the
damping.

Device values
~~~~~~~~~~~~~

benches/fda_values.sp runs the step on the schematic and reads each
device's operating-point values at the minimum of vout, and the values of
the d18 path also before the step. It runs with ``signoff sim
--schematic`` because the device @-parameters are reached by instance
name, which the extracted netlists renumber. ``make fda-values`` runs it
at every corner at -40, 27 and 85 C. Gate capacitances include the
overlap parts, and Cgd of the pass device is its intrinsic part plus its
overlap. Cf, Cr, Cc, Cff, the rail's capacitor and the 200 pF load are
taken from their geometry.

The figures in this section come from the schematic. The device values
were taken by benches/fda_values.sp at the typical, slow_cold and
fast_hot corners, each at -40, 27 and 85 C, with the command that ``make
fda-values`` runs (``signoff sim --schematic
signoff/sweeps/colza_values.toml fda_values --corner C -j 2``), and
scripts/detector_loop.py solved the models from these nine runs.

.. list-table:: Values at the bottom of the dip (schematic, benches/fda_values.sp)
   :header-rows: 1

   * - Quantity
     - typical, 27 C
     - slow_cold, -40 C
     - fast_hot, 85 C
   * - dip after the start of the edge (ns)
     - 43.0
     - 44.0
     - 43.0
   * - gm18 (uS)
     - 169
     - 187
     - 159
   * - gm19, mirror input (uS)
     - 63.6
     - 78.2
     - 55.0
   * - gm20, gate pull-down (uS)
     - 1187
     - 1204
     - 1136
   * - r20 = 1/gds20 (kOhm)
     - 35.0
     - 32.6
     - 37.8
   * - gm24 / gm26, injection mirror (uS)
     - 134 / 868
     - 157 / 908
     - 120 / 843
   * - gm of the rail's refill (uS)
     - 46.3
     - 41.5
     - 45.6
   * - gmp / gds of the pass device (mS / uS)
     - 16.95 / 111
     - 18.58 / 151
     - 16.39 / 99
   * - Cgd / Cgs of the pass device (pF)
     - 0.268 / 1.78
     - 0.262 / 1.83
     - 0.277 / 1.78
   * - sp / d18 node capacitance (fF)
     - 230 / 61.7
     - 229 / 61.8
     - 236 / 61.9

Cf is 3.00 pF, Cr 2.00 pF, Cc 10.0 pF, Cff 4.00 pF and the rail's
capacitor 8.01 pF at every corner. The error amplifier's down boost is
off at the bottom of the dip (gm of xdown_out below 0.01 uS at every
corner and temperature). Its input pair gives 7.1 to 16.3 uS from fb to
the gate, and Cff hands it the whole of vout above the divider's pole
near 3 MHz. That adds under 1 % to G_d, and the derivation below carries
it.

Equations
~~~~~~~~~

Above the high-pass corner of sp, 1/(2 pi Rb (Cf + Csp)) or about 49 kHz
with Rb = 1 MOhm, the detector acts as a transconductance from vout to
the pass gate:

.. math::

   G_d(s) = \frac{C_f}{C_f + C_{sp}} \, \frac{g_{m18} \, g_{m20}}{g_{d18} + s C_{d18}}

where g_d18 is gm19 plus the conductances on d18, among them the source
of the follower xfloor with its gate taken as held. The follower gives up
its current as M18 passes the offset and adds below 0.02 uS at the bottom
of the dip. The pole of d18 lies at 150 to 210 MHz. The injection is a
second transconductance G_i from vout into vout through the M24/M25/M26
mirrors. M18's source is taken as held here. With the gate capacitance
C_g = Cgs + Cgd + Cc plus the wiring and the drains on the gate, the gate
conductance g_gate and Cgd left out, the loop gain at the output node
above the gate pole 1/(2 pi r20 C_g) is

.. math::

   T(s) \approx \frac{G_d \, g_{mp}}{s^2 C_g C_L}
         + \frac{g_{mp} C_c}{s C_g C_L}
         + \frac{G_i}{s C_L}
         = \frac{g_{mp} G_d + s \, (g_{mp} C_c + G_i C_g)}{s^2 C_g C_L}

The first term is the detector's path through the gate, the second the
local Miller loop and the third the injection. The first term alone is a
double integrator and would leave no margin. The numerator places the
detector zero

.. math::

   z_d = -\frac{g_{mp} G + G_i \, g_{gate}}{g_{mp} C_c + G_i C_g}
       \approx -\frac{G_d}{C_c},
   \qquad G = G_d + g_{m,ea} \frac{C_{ff}}{C_{ff} + C_{fb}}

in the left half plane, where the detector's path hands over to the
Miller and injection paths. g_m,ea is the amplifier's transconductance
from fb to the gate and C_fb the amplifier's input and the wiring on fb.
The injection lowers the zero by 14 to 19 % from G_d/Cc. With the output
node closed, Cc and Cgd feed the gate forward into vout and place the
right-half-plane zero gmp/(Cc + Cgd). Cgd alone places gmp/Cgd.

Before the step, the follower xfloor holds d18 just under the mirror's
conduction. Its source conductance, 17 to 21 uS, loads d18, while gm19 is
11 to 29 nS and gm18 38 to 53 uS. G_d from the same formula is then 0.54
to 1.93 uS at every corner and temperature, against 2.49 to 2.96 mS at
the bottom of the dip, so the detector zero exists only during a dip.

M18's source sits on the detector's local rail, which is held from vss by
a shunt loop and an 8 pF capacitor. The refill mirror xrail_refill gives
back to the rail the current that M18 draws past the offset. At low
frequency the rail's conductance (shunt loop included, M18 and the refill
left out) is 86 to 139 uS, and the capacitor takes over from 1.7 to 2.8
MHz on. At the detector loop's crossing the rail is therefore close to
held. The nodal model carries the rail, the shunt's gate node, the
baseline diode and the refill. With the rail, the detector zero lies
within 4 % of the held model's, at -38.7 to -47.0 MHz, and no complex
pair of zeros or poles with a damping below 0.95 lies under it.

Zeros are given as s/2 pi, negative in the left half plane. "Derived" is
the formula above. "Two-node" is the nodal model of the gate and the
output with the same lumped values, which adds Cgd, the output
conductance and the divider with Cff. "Held" is the full nodal model with
M18's source held, and "with the rail" the full model as drawn. The
script stops if the derived zeros differ from the two-node model's by
more than 2 % or from the held model's by more than 20 %, or lie in the
other half plane. The held model differs from the derivation by the
poles of d18 and of the injection mirror, which raise the detector zero
by 10 to 21 %. Without their capacitances the held model's zero lies
within 0.2 % of the derived one.

.. list-table:: Zeros at the output node (schematic, benches/fda_values.sp and scripts/detector_loop.py)
   :header-rows: 1

   * - Quantity
     - typical, 27 C
     - slow_cold, -40 C
     - fast_hot, 85 C
   * - G_d / G_i (mS)
     - 2.81 / 2.90
     - 2.58 / 2.98
     - 2.80 / 2.76
   * - G_d/(2 pi Cc) (MHz)
     - 44.7
     - 41.0
     - 44.6
   * - detector zero z_d/2 pi, derived (MHz)
     - -37.0
     - -34.3
     - -37.1
   * - detector zero, two-node model (MHz)
     - -37.1
     - -34.3
     - -37.2
   * - detector zero, M18's source held (MHz)
     - -43.1
     - -39.0
     - -44.9
   * - detector zero, with the rail (MHz)
     - -43.0
     - -38.7
     - -44.4
   * - gmp/(2 pi (Cc + Cgd)), right half plane, derived and every model (MHz)
     - 263
     - 288
     - 254
   * - gmp/(2 pi Cgd), right half plane (GHz)
     - 10.1
     - 11.3
     - 9.4

Over all nine runs the derived detector zero lies at -34.1 to -38.7 MHz,
the held model's at -38.0 to -46.2 MHz and the right-half-plane zero of
Cc and Cgd at 250 to 294 MHz. The zero of Cgd alone lies far above every
pole of interest. The zero of Cc and Cgd together lies about ten times
above the detector loop's crossing and costs it a few degrees. The
detector zero lies near twice the crossing, where it gives the detector's
path about 28 deg of phase lead at typical, 27 C. r20 forms
the gate pole with C_g and places no zero.

Loop gain and margin
~~~~~~~~~~~~~~~~~~~~

scripts/detector_loop.py builds the nodal model of vout, the drain side of
the pass device, the gate, fb, sp, d18, the injection mirror node, the
overshoot detector's gate, the dip detector's rail, the shunt's gate, the
baseline diode's node and the follower's gate and bias node from these
values. It opens the model at vout with the same two-run probe as the
loop bench (pass drain and injection on one side, the divider with Cff,
Cc, Cf, Cr and the load on the other) and uses the loop bench's own
combination and margin code. "Without the detector" keeps the same
operating point and sets the detector's signal transconductances, the
refill and the detector's output conductances to zero, as they are at
rest. The closed-loop poles are taken from the same model with vout
joined.

Opened at vout, the detector and Cc form a local positive loop (gate,
vout, Cf, d18, gate), so the open-loop phase climbs through 180 deg
instead of falling. The margin is read modulo 360 deg, and the
closed-loop poles agree with it.

.. list-table:: Output node at the bottom of the dip (schematic, scripts/detector_loop.py)
   :header-rows: 1

   * - Corner
     - with detector: crossing, margin
     - closed-loop pair, damping
     - without detector: crossing, margin
   * - typical, 27 C
     - 22.7 MHz, 24.3 deg
     - 21.5 MHz, 0.22
     - 10.7 MHz, 91 deg
   * - slow_cold, -40 C
     - 23.5 MHz, 29.9 deg
     - 21.9 MHz, 0.27
     - 11.7 MHz, 92 deg
   * - fast_hot, 85 C
     - 22.1 MHz, 22.6 deg
     - 21.0 MHz, 0.20
     - 10.4 MHz, 91 deg

Without the detector the output node is held by the Miller loop alone,
gmp Cc / (2 pi C_g C_L), about 11 MHz with a single-pole phase. The
detector doubles the crossing and brings the margin down to 23 to 30 deg
over the nine runs. The rail is close to held at the crossing, so the
margin is near the held model's. At typical, 27 C the margin is 24.3 deg
as drawn, 23.3 deg with M18's source held and 30.6 deg with the refill
taken out of the model.

Ringing: prediction and step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A two-pole loop with margin PM has the damping zeta for which
PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), and its response
to an edge swings back after the first peak by exp(-pi zeta / sqrt(1 -
zeta^2)) of that peak. This is the ratio that the step bench reports
(largest opposite excursion after the first dip, over the dip, both from
the final value). The measured ratios come from the step bench on the
schematic at its nominal points (``signoff sim --schematic
signoff/colza_rail.toml step --corner C -j 2``, the mismatch samples
left out), the same netlist as the device values.

.. list-table:: Ring ratio after the 0.1 to 20 mA edge (schematic)
   :header-rows: 1

   * - Corner
     - margin (deg)
     - damping
     - predicted ratio
     - measured ratio (step)
   * - typical, -40 C
     - 28.1
     - 0.25
     - 0.44
     - 0.000
   * - typical, 27 C
     - 24.3
     - 0.22
     - 0.50
     - 0.000
   * - typical, 85 C
     - 23.8
     - 0.21
     - 0.51
     - 0.000
   * - slow_cold, -40 C
     - 29.9
     - 0.27
     - 0.42
     - 0.000
   * - slow_cold, 85 C
     - 25.8
     - 0.23
     - 0.48
     - 0.000
   * - fast_hot, -40 C
     - 26.0
     - 0.23
     - 0.47
     - 0.000
   * - fast_hot, 85 C
     - 22.6
     - 0.20
     - 0.53
     - 0.052

The linearised analysis predicts 0.42 to 0.53 and the step shows at most
0.052 (fast_hot, 85 C), so the two disagree by far more than the spread
of the values. The reason is that the detector is class B and far from
linear. Its small-signal gain is taken at the peak of the dip, where M18
carries about four times its rest current and the exponential detector's
gm is at its highest. As soon as vout turns upward, sp follows it and
M18's current falls back towards the 3 uA offset (a 15 mV dead zone), so
the gate pull-down and the injection fade and then stop. The loop that
the linear model describes is open again before the swing back above the
final value can start. The internal nodes (d18, sp) were not plotted for
this section, so the timing of that turn-off is inferred from the
circuit and not measured. The recovery is left to the main loop. The
analysis therefore describes only the first quarter cycle of the dip,
and the step bench, not this margin, is the measure of the detector
loop's damping.

The release edge (0.028 to 0.043 measured) is set by the overshoot
detector and the rise replica, which this analysis does not model. A 20
MHz component in the step waveform has not been looked for.
