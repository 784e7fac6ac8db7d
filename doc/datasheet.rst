Soacol pixel column
===================

Soacol is one column of a 3T image sensor for the inspection cameras of nuclear plants. It is built
on IHP SG13G2 with 1.2 V sg13_lv devices only. A pixel drives the column line through its source
follower, a long-channel sink biases the line, and a double-sampling switched-capacitor amplifier
takes the difference of the signal and reset levels and drives the next stage's 1 pF. At every wake
a controller trims the amplifier's offset with a 5-bit PMOS current DAC against a StrongARM
comparator, so the offset drift that total dose causes is removed in the field.

The pixel and the bias path are hardened by design. Only thin-oxide devices are used, every channel
in the pixel and the bias mirrors is at least 0.5 um long, and no NMOS diffusion touches the
integrating node: the pixel resets through a PMOS onto the reset level vrst, a pin that the row's
reference drives. The trim DAC is PMOS, so it does not leak under dose.

Function
--------

::

    vdd  rst_n  sel                                  phi1 phi2
     |     |     |                                      |    |
   +-v-----v-----v-+   col    +-------------------------v----v--------+   out
   | soacol_pixel  |---+----->| soacol_sc: Cs 1.1 pF, Cf 0.5 pF       |----+----> 1 pF
   | PMOS to vrst  |   |      |   +-----------------------+           |    |
   | NMOS SF, sel  |   |      |   | soacol_ota            |<-fold_a/b-+    |
   +---------------+   |      |   | folded cascode        |  soacol_dac    |
     pix (PD)          |      +---+-----------------------+-----------+    |
                       |                 ^ vbn            ^ trim[4:0]       |
                 +-----v------+          |                |                 |
    iref ------->| soacol_sink |--vbn----+     +----------+--+  comp  +-----v-------+
    pd   ------->| bias, sink  |               | soacol_ctrl |<-------| soacol_comp |<- vref
                 +-------------+               | vddc domain |-strobe->  StrongARM |
                       soacol_header --vddc--> +-------------+        +-------------+

During phi1 the amplifier's reset switch is closed and Cs samples the signal level of the selected
pixel. The pixel is then reset, and during phi2 the charge that the step from the signal to the
reset level puts on Cs moves onto Cf. The output falls from vref by the column gain times the
pixel's swing. The column gain is the follower's gain (about 0.83) times the charge gain Cs/Cf (2.2,
less the loss to the OTA's finite gain), about 1.77.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - soacol_pixel
     - PMOS reset (0.15/0.5 um) onto vrst in an n-well on vwell, NMOS follower (2/0.5 um), NMOS
       select (24/0.5 um, 4 fingers), 55 fF of MIM on pix, 1.5 fF of wiring from sel to pix
   * - soacol_sink
     - iref switch and diode, 24 uA sink (38.4/2 um), power-down cut device, MOS capacitance on vbn,
       5 pF of MIM from vrst to vss
   * - soacol_ota
     - single-ended folded cascode, NMOS input pair, trim inputs at the folding nodes
   * - soacol_sc
     - Cs and Cf as 11 and 5 MIM units, reset, calibration, preset and line switches
   * - soacol_dac
     - 5-bit binary PMOS current DAC, each bit steered to one folding node, one fixed unit
   * - soacol_comp
     - StrongARM comparator with a set-reset latch
   * - soacol_header
     - stacked PMOS header from vdd to the controller's supply vddc
   * - soacol_ctrl
     - wake sequencer and successive-approximation search over the trim code, 16 flip-flops

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - supply and ground
   * - iref
     - input
     - 5 uA into the pin
     - bias current from a source on vdd. No current enters in power-down
   * - vref
     - input
     - 0.75 V, 50 Ohm for each column at the strobe
     - amplifier reset level and comparator threshold, shared by the row's columns
   * - vrst
     - input
     - 0.95 V
     - pixel reset level, shared by the row's columns
   * - vwell
     - input
     - vrst + 30 mV
     - n-well of the pixel's reset device, shared by the row's columns
   * - pd
     - input
     - CMOS, vdd
     - power-down, active high. It must be high while vdd ramps
   * - clk
     - input
     - CMOS, 10 MHz, 50 % duty cycle
     - controller clock. It may keep running in power-down
   * - rst_n, sel
     - input
     - CMOS, edges of 2 to 100 ns
     - pixel reset (active low) and row select
   * - phi1, phi2
     - input
     - CMOS
     - amplifier reset with the signal sample, then amplify
   * - pix
     - inout
     - vrst after reset, down to 0.25 V below it
     - integrating node, where the photodiode is attached
   * - col
     - inout
     - pix less about 0.55 V
     - column line, where the other 255 rows attach
   * - out
     - output
     - 0.38 to 0.75 V
     - column output into the next stage's 1 pF
   * - ready
     - output
     - CMOS, vdd
     - high from the hand-over, at the first rising phi1 after arm and no earlier than done

The row's reference drives vrst and vwell for every column of the row. Its output resistance must
be at most 100 Ohm for 256 columns and its noise at most 20 nV/rtHz, and it must stay on in
power-down. Each column adds 5 pF of MIM to vrst, so a pixel reset from a saturated level recovers
with a time constant of about 128 ns. vwell carries only the junction current of the reset devices,
a few pA a column. The reference's noise is frozen on pix at each reset and is the same in every
column of a row, so it appears as row noise. The noise figure below counts it.

vref needs a stiffer source than vrst. Every column strobes its comparator at the same instant, and
the comparator's kickback lands on out and on vref, so a vref shared by the row's columns takes all
their kickbacks at once. The trim was verified with vref fed through 50 Ohm for each column, and a
shared vref must hold that impedance at the strobe, for example with decoupling. A vref fed like
vrst, 100 Ohm for 256 columns with no decoupling, leaves the trimmed offset above 2 mV (bench-top
runs of the trim bench, at tt without mismatch and at ff_hot with a mismatch sample).

Operating conditions
--------------------
The column is specified from 1.08 to 1.32 V and from -40 to 105 C. Every figure in CI is taken at
three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors, capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - -40 C
     - wcs
   * - ff_hot
     - fast
     - 1.32 V
     - 105 C
     - bcs

Each block's shortest bench was also run at ten crossings of these ranges: ss and ff at 105 C and
1.08 V, ss and ff at -40 C and 1.32 V, ff devices with wcs passives at 105 C and 1.32 V, ss
devices with bcs passives at -40 C and 1.08 V, and the mixed corners sf (slow NMOS, fast PMOS, wcs
passives) and fs (fast NMOS, slow PMOS, bcs passives), each at -40 C and 1.32 V and at 105 C and
1.08 V (``make crossings``, record in doc/crossings.csv). The pixel, frame, supply-step, settling,
loop, noise, trim, column and rewake benches met their rows at all ten with the present pixel,
reset level pins and wake. The inl bench last ran there before the reset level became a pin, and
worked at all ten.
The crossings of ss at -40 C and 1.32 V and of ss at 105 C and 1.08 V are kept as wake rows of their
own (wake_cold_high, wake_hot_low and wake_sample_hot_low).

Row timing
----------
A row takes 4 us. sel may stay high through the whole row.

.. list-table::
   :header-rows: 1

   * - Phase
     - Time in the row
     - What happens
   * - phi1 high
     - 0 to 1.0 us
     - the amplifier is reset to vref and Cs samples the signal level
   * - rst_n low
     - 1.7 to 2.2 us
     - the pixel is reset to vrst
   * - phi2 high
     - 1.1 to 3.6 us
     - out falls from vref by the column gain times the pixel's swing
   * - sample of out
     - 3.2 to 3.6 us
     - the next stage samples out, at least 1 us after rst_n rises and before phi2 falls

The column line's level follows the pixel through the follower, so out settles only after rst_n
rises. It settles to 0.1 % within 1 us of the reset's falling edge (the settling figure below),
and the sample window leaves that 1 us after the rising edge as well.

Pixel and dark level
--------------------
The pixel resets pix to vrst through a 0.15/0.5 um PMOS whose n-well sits on vwell, 30 mV above
vrst, so pix stays below the well after every edge of rst_n and sel from 2 to 100 ns and in
power-down. pix holds the photodiode's 30 fF, 55 fF of MIM and the follower's gate, 90.7 fF at the
reset level (model bench, tt), so a photocurrent of 1 nA for 1 us moves pix by about 11 mV. About
1.5 fF of wiring from sel to pix takes back the follower's kick when sel falls.

A dark pixel's own level moves over a frame by the follower's gate current and the reset drain's
junction, at most 7.47 mV over the three corners and both ends of the edge range, and at most
7.69 mV over 20 mismatch samples at ff_hot (pixel_frame bench, schematic pixel, whole run). It does not rest on a balance of kicks, so it is
about the same at every edge and varies little from pixel to pixel. Double sampling does not remove
it, and the photodiode's own dark current comes on top. The kit's photodiode model leaks about 446
pA at 105 C, which would move pix by several volts in a frame, so a photodiode of this size must
leak far less than the model says for the pixel to be used at 105 C.

Power-down and wake
-------------------
While pd is high the header is off, the controller's supply vddc floats low, one NMOS clamp holds
each control line low, the clock gate blocks clk, and every bias branch is cut. The supply current
is then below 1 uA at every corner, with clk running. The hand-over flop and the ready driver stay
on vdd and are held reset from pd's rise until two clocks after its fall, so ready stays low from
the falling pd until the hand-over after a power-down of any length.

When pd falls, the header powers vddc. A two-flop synchroniser on vdd releases the controller's
reset two clocks later. The controller waits 6 clocks for the bias nodes, then runs five search
steps of 4 clocks each. In every step out is preset to vref for 2 clocks and integrates the
residual offset open loop for 1.5 clocks. The comparator is strobed on the falling clock edge in
the step's last clock, and its decision is taken at the rising edge that ends the step, so clk must
have a duty cycle of 50 %. After the last step the controller raises done and stops its own clock.

The column is handed back to phi1 and phi2 at the first rising phi1 after arm, which the controller
raises 6 clocks before done, and never before done. A phi1 that rises in the 0.6 us before done is
therefore handed over at done, with at least 0.4 us of its reset phase left, and any other at its
own rising edge. ready rises with the hand-over. The worst row phase is phi1 rising just before arm,
which waits 3.4 us after done for the next phi1.

.. list-table::
   :header-rows: 1

   * - Step
     - Clocks
     - Time after pd falls, at most
   * - reset synchroniser
     - 2
     - 0.2 us
   * - bias wait, preset high
     - 6
     - 0.8 us
   * - search, 5 steps (2 preset, 1.5 integrate, 0.5 strobe)
     - 20
     - 2.8 us (done), arm 0.6 us earlier
   * - hand-over at the first rising phi1 after arm
     - up to 34
     - 6.2 us (ready)
   * - first row's reset ends (rst_n rises)
     -
     - 8.4 us
   * - first row's sample window
     -
     - 9.4 to 9.8 us

.. image:: plot_wake.png
   :alt: wake waveform with the trim code

The plot shows the column bench at tt. pd falls just after a rising clock edge, cal is high during
the search, and the code settles bit by bit from the top. The rows run freely during the wake, and
phi1 rises 10 ns before arm, the worst phase, so the column waits for the next phi1.

Production trim procedure
-------------------------
The column trims itself at every wake, so there is no trim to program. You must follow these rules:

1. Hold pd high while vdd ramps, and for at least one clock after vdd is within its range.
2. Release pd with clk running. Keep iref and vref at their levels from the falling pd on, and
   vrst and vwell at theirs at all times.
3. Wait for ready before you use the column's output, and discard the first frame after ready.
   A row is valid once its previous reset came after ready, so the first valid row is the first
   row of the second frame after ready (the 257th row read, with 256 rows). A row whose last reset
   came in power-down reads up to 30 mV off at out in the first frame. The row driver may keep
   running in power-down, and vrst and vwell must stay driven then.
4. Cycle pd (high for at least 2 clocks, then low) to trim again. Do this at every power-up, and
   whenever the die temperature has moved by more than 60 C since the last wake, because a code
   found at one temperature holds the offset within 2 mV over a change of at least 60 C. Under dose
   the offset drift is removed at the next wake, so a camera that cycles pd between inspections
   needs nothing more.

The code is held in the controller and is not brought out of the column. In simulation you read it
on the nets trim0 to trim4 of soacol_column after ready (the column bench saves them). A code of 0
or 31 means that the offset was out of the DAC's range.

To check the result, read out at the end of phi1 in any row after ready. The amplifier is then in
its reset configuration, so the pixel's level does not enter, and out minus vref is the
input-referred offset times one. It must be within 2 mV. The trim bench reads the offset the same way, and
also late in phi2 with the pixel held, which adds the reset switch's injection.

The residual is the DAC's quantisation plus the comparator's threshold (its own offset and its
kickback) divided by the gain of the integration ahead of it. It can therefore exceed one DAC step
(0.51 to 0.67 mV over the corners) and fall on either side of zero. Its worst value is the figure
of the offset row in the results below.

Results
-------
Every figure names the run that made it and says whether it comes from the model, the schematic
or the extracted layout. "Extracted core" means that soacol_ota, soacol_sc and soacol_dac are
simulated from their extracted layout and the other cells from their schematics. The figures are
from the clean-clone run of .ci/run on commit ed3df35 that the README names.

.. list-table::
   :header-rows: 1
   :widths: 40 12 14 10 24

   * - Figure
     - Limit
     - Worst
     - Corner
     - Run and source
   * - Column gain, typical
     - 1.65 to 2.0 V/V
     - 1.778
     - tt
     - column bench, extracted core
   * - Column gain, every corner
     - 1.55 to 2.05 V/V
     - 1.768 to 1.778
     - all
     - column bench, extracted core
   * - Power-down to the first settled row, worst row phase
     - 10 us
     - 8.644 us
     - ff_hot
     - column bench, extracted core
   * - Power-down to the end of that row's sample window (phi2 falling)
     - 10 us
     - 9.791 us
     - all
     - column bench, extracted core
   * - Power-down to the first settled row at ss, -40 C, 1.32 V
     - 10 us
     - 8.595 us
     - ss_cold, 1.32 V
     - column bench, extracted core
   * - Power-down to the first settled row at ss, 105 C, 1.08 V, and to its sample window's end
     - 10 us
     - 8.730 us, 9.791 us
     - ss_cold, 105 C
     - column bench, extracted core
   * - ready below vdd/2 from pd's fall after a two-clock power-down until the hand-over, margin
     - 0 mV
     - 539.6 mV
     - ss_cold
     - rewake bench, extracted core
   * - Row handed over at done with 0.41 us of phi1 left, against the next row's transfer
     - 0.37 mV
     - 0.0081 mV
     - tt
     - rewake bench, extracted core
   * - Phase margin, amplify phase
     - 60 deg
     - 89.0 deg
     - ff_hot
     - loop bench, extracted core
   * - Readout noise (.noise estimate plus sampled kT/C), reset level pin counted, photodiode reset noise excluded
     - 600 uV
     - 564.0 uV
     - ff_hot
     - noise bench, extracted core
   * - Linear range, INL within 1 %
     - 200 mV
     - 285.1 mV
     - ss_cold
     - inl bench, extracted core
   * - INL over 200 mV
     - 1 %
     - 0.037 %
     - ss_cold
     - inl bench, extracted core
   * - Input-referred offset after trim, 20 samples
     - 2 mV
     - 1.407 mV
     - tt
     - trim bench, extracted core
   * - Input-referred offset before trim, 20 samples (reported)
     -
     - 5.71 mV
     - all
     - trim bench, extracted core
   * - Settling to 0.1 % into 1 pF
     - 1000 ns
     - 737.7 ns
     - ff_hot
     - settle bench, extracted core
   * - Settling of the core alone into 1 pF
     - 1000 ns
     - 639.8 ns
     - ss_cold
     - settle bench of soacol_core, extracted
   * - Active power, pins counted
     - 100 uW
     - 73.3 uW
     - tt
     - power bench, extracted core, co-simulated controller
   * - Power-down supply current, clk running, pins counted
     - 1 uA
     - 0.604 uA
     - ff_hot
     - power bench, extracted core, controller on transistors
   * - Offset after recalibration under the dose set, 20 samples
     - 2 mV
     - 1.540 mV
     - tt
     - dose bench, extracted core
   * - Gain shift under the dose set
     - 1 %
     - 0.912 %
     - ss_cold
     - dose bench, extracted core
   * - Offset with the code found at the other temperature limit, 20 samples
     - 2 mV
     - 1.506 mV
     - tt
     - drift bench, extracted core
   * - Temperature change that a code found at 27 C tolerates, 20 samples
     - 60 C
     - 67 C (the whole range)
     - tt
     - drift bench, extracted core
   * - Strike recovery to 1 mV (stretch)
     - 500 ns
     - 484.6 ns
     - ff_hot
     - strike bench, extracted core
   * - Output error for a 10 mV step of vdd between a row's reset and its read
     - 2 mV
     - 0.66 mV
     - ff_hot
     - supply bench, extracted core
   * - Pixel below the reset device's well after reset, 2 and 100 ns edges
     - 0 mV
     - 26.4 mV
     - ff_hot
     - pixel bench, schematic
   * - Dark pixel drift over 10 us, 2 and 100 ns edges
     - 5 mV
     - 0.64 mV
     - ss_cold
     - pixel bench, schematic
   * - Dark pixel's own change over a frame, 2 and 100 ns edges
     - 10 mV
     - 7.47 mV
     - ff_hot
     - pixel_frame bench, schematic
   * - The same, 20 mismatch samples
     - 10 mV
     - 7.69 mV
     - ff_hot
     - pixel_frame bench, schematic
   * - Pixel below its well while its row is reset in power-down
     - 0 mV
     - 8.9 mV
     - tt
     - wake_rows bench, extracted core
   * - Second read after a wake of a row reset in power-down, against the third
     - 0.37 mV
     - 0.0098 mV
     - all
     - wake_rows bench, extracted core
   * - Model against transistors, column gain
     - 2 %
     - 0.574 %
     - ff_hot
     - model bench, model and extracted core
   * - Fixed-pattern noise after trim, 256 model columns (stretch)
     - 0.5 mV
     - 0.459 mV
     - ff_hot
     - model bench, model
   * - Controller testbench, failed checks
     - 0
     - 0
     -
     - logic bench, Icarus
   * - Controller outputs unknown after reset
     - 0
     - 0
     -
     - logic bench, Icarus
   * - Controller setup and hold slack, slow and fast, 5 % derate
     - 0 ns
     - 28.98 ns, 0.113 ns
     -
     - flow bench, routed
   * - Controller routing violations
     - 0
     - 0
     -
     - flow bench, routed

.. image:: plot_transfer.png
   :alt: transfer and INL

.. image:: plot_settling.png
   :alt: settling step

The column model
----------------
soacol/model.py holds the column's transfer, errors and noise in closed form: the follower's gain
with its body effect, the charge gain Cs/Cf with the OTA's finite gain, the sampled kT/C of Cs and
Cf, the photodiode's reset noise, the OTA's offset from the kit's mismatch coefficients, the DAC's
step and the search's residual, and the dose set's shifts with the leakage of 255 rows. The model
bench takes every parameter from simulations of the blocks at the same corner, and compares the
model's column gain with one transistor run of a dark and a lit row.

.. list-table::
   :header-rows: 1

   * - Model bench figure
     - tt
     - ss_cold
     - ff_hot
   * - Column gain, model
     - 1.787
     - 1.784
     - 1.785
   * - Column gain, transistors (dark and lit row)
     - 1.784
     - 1.788
     - 1.775
   * - Difference
     - 0.19 %
     - 0.22 %
     - 0.57 %
   * - Follower gain
     - 0.830
     - 0.829
     - 0.830
   * - OTA open-loop gain
     - 170
     - 166
     - 166
   * - Offset sigma before trim
     - 1.53 mV
     - 1.48 mV
     - 1.55 mV
   * - DAC step, input-referred
     - 0.635 mV
     - 0.513 mV
     - 0.674 mV
   * - Fixed-pattern noise after trim, 256 columns
     - 0.432 mV
     - 0.370 mV
     - 0.459 mV
   * - Sampled kT/C of Cs and Cf at the output
     - 162 uV
     - 136 uV
     - 191 uV
   * - Photodiode reset noise at the output (not in the noise row)
     - 382 uV
     - 326 uV
     - 442 uV
   * - Gain shift under the dose set
     - 0.60 %
     - 0.65 %
     - 0.55 %

.. image:: plot_offset.png
   :alt: offset before and after trim over mismatch samples

The model's offset sigma and the trim bench's raw offsets are compared in the plot. The raw
offsets of the 20 samples lie within the model's 3 sigma. Records too long for CI come from the
model (``make model-transfer`` and ``make model-trim``): doc/model_transfer.csv holds the transfer
from dark to the end of the linear range, and doc/model_trim.csv the trim of 1,000 model columns.

Both records were made at tt, before the reset level became a pin, the pixel node grew and the
search's integration was cut to 1.5 clocks, and have not been made again since. The transfer is linear within 1 % over 330 mV of pixel swing, and
its INL over 200 mV is 0.047 %. Over 1,000 model columns the residual after trim is 0.413 mV rms
with a mean of -0.32 mV, and the worst column is at -1.06 mV. The search used codes 7 to 25 and
never reached an end of the range.

Dose and strike
---------------
The dose set moves the thresholds of the pixel and OTA input devices by -30 mV with 30 nA of
drain-source leakage each, of the mirror devices by -4 mV with 30 nA, and of every PMOS by +5 mV.
The offset that these shifts leave is removed by the next wake. The leakage of the 255 unselected
rows takes 7.65 uA from the follower's current, which moves the column gain.
The trim removes the offset under the dose set to within 1.540 mV (dose bench, 20 samples, tt),
and the gain moves by 0.912 % at most (ss_cold), against 1 %. The model gives a shift of 0.55 to
0.65 % from the follower's current alone.

A 2 mA double-exponential strike (10 ps and 200 ps) on the bias node vbn during the amplify phase
pulls vbn briefly below ground (to -0.17 V at ff_hot). The output returns to within 1 mV of its
level 452.7 to 484.6 ns after the strike over the three corners (strike bench, extracted core,
whole run). vbn
carries 1.25 pF, which the vbn diode recovers quickly enough for this.

Known limits
------------
- The active power is taken with the co-simulated controller. The controller on transistors stops
  ngspice ('timestep too small') at a clock edge soon after pd falls when it drives the column,
  although its netlist checks clean and it runs alone. Its leakage once stopped is about 15 nA at tt
  and is left out of the active figure.
- The search integrates for 1.5 clocks a step so that the wake fits 10 us at the worst row phase.
  The comparator's threshold then weighs more, and the worst trimmed offset is 1.41 mV (1.54 mV
  under the dose set) against 2 mV, where 2 integrate clocks gave 0.88 and 1.15 mV.
- The trim residual is not held within one DAC step. The comparator's threshold divided by the
  integration gain adds to the quantisation, so the residual can exceed a step and fall on either
  side. The offset row bounds it.
- The OTA's open-loop gain in the column is 44 to 45 dB, because its folding sources run in triode
  at the code of zero imbalance. The column gain includes the loss (2.2 to 2.15 in charge gain).
- The photodiode's reset noise (326 to 442 uV at the output, model) comes on top of the readout
  noise row. Correlated double sampling of the same reset would remove it, which a 3T pixel read
  signal first cannot do.
- The strike recovery meets its stretch row by 15 ns at ff_hot.
- The readout noise with the reset level pin's noise counted meets the noise row, but not the 10 %
  margin that the project holds it to (540 uV), because the amplifier alone gives 563 uV at ff_hot.
- A dark pixel's level moves by up to 7.7 mV over a frame at 105 C, from the follower's gate current
  and the reset drain's junction. Double sampling does not remove it.
- The pixel node carries 55 fF of MIM for that, so its conversion gain is about 2.5 times lower than
  that of the photodiode alone.
- The model's offset sigma leaves out the DAC's units, and the comparator's sigma holds only its
  input pair.

Drawn core
----------

.. image:: plot_core.png
   :alt: drawn amplifier core

soacol_ota, soacol_sc and soacol_dac are drawn in Magic from the kit's device generators. Their own
configuration holds them to zero DRC errors, an LVS match and the settling row on the extracted
cells.

Plots
-----
Every plot is made by scripts/datasheet_plots.py (``make datasheet-plots``) from fresh simulations,
and names its run at its foot. The wake plot was made from the column bench of this revision
(``scripts/datasheet_plots.py --only wake``). The other plots were made before the reset rail
became a divider and before the reset level became a pin, and have not been made again since, so
their figures differ from the results table.
