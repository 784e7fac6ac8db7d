Design notes
============

Each entry is a failure met while the column was built, with its cause and the fix that was
made. Every figure is from the schematics, or from the extracted layout where it says so. Where a
bench is named, the figure comes from ``signoff sim`` or the whole run on that bench. Figures marked
bench-top come from standalone ngspice runs of the cells during design, which are not committed.

Changes to the architecture
---------------------------
The block names, bench names and figure names are kept. These parts differ from the first
architecture, each for the reason given in its own note or here:

- Cs is 1.1 pF, a charge gain of 2.2 (follower gain of 0.82).
- The OTA's folding sources carry 12 uA each (folding node collapse).
- The sink carries 24 uA and has a stacked power-down switch (dose gain shift, power-down current).
- vbn carries 1.25 pF of MOS capacitance instead of 5 pF (strike recovery).
- The DAC's reference is 1.44 uA, 32 units of 45 nA, so one step is about 0.65 mV at tt and the
  range still covers the raw offset at ss_cold.
- The DAC's reference device takes its gate from vbt, a bias branch in soacol_amp (soacol_trim_bias),
  and a fixed PMOS source from the same branch feeds fold_b (trim drift with temperature).
- soacol_column has a col pin, where the other rows of the column attach.
- The controller is instantiated inside soacol_column as soacol_ctrl. A bench includes one of two
  views: the co-simulated RTL (spice/soacol_ctrl_cosim.spice) or the synthesised kit cells
  (build/ctrl/soacol_ctrl_cells.spice).
- The hand-over is a kit flip-flop clocked by phi1, so the controller can stop its clock at done.
  Its output is the ready pin.
- phi2 keeps Cs on the column line between the reset and the next stage's sample. Cs is off the
  line between rows.
- The iref pin enters the reference diode through a PMOS switch that opens in power-down.
- The pixel's reset PMOS resets pix to vrst, not to vdd (pixel reset above the well). vrst and the
  reset device's n-well bias vwell are pins of soacol_column, driven by the row's reference at 0.95
  V and 30 mV above it, and the sink cell holds 5 pF of MIM from vrst to vss (reset level pins).
- The pixel's reset PMOS is 0.15/0.5 um with its n-well on vwell, pix carries 55 fF of MIM to vss,
  and 1.5 fF of wiring from sel to pix takes back the follower's kick when sel falls (a dark level
  that holds at any edge).
- The wake takes 2 synchroniser clocks, 6 bias clocks and 5 search steps of 4 clocks (2 preset,
  1.5 integrate, the strobe on the falling edge), so done comes at most 2.8 us after pd falls. The
  controller raises arm 6 clocks before done, and the hand-over takes the first rising phi1 after
  arm, no earlier than done (wake with the datasheet's row timing).
- The clock gate, the pd inverter, the reset synchroniser, the hand-over flop and the ready driver
  stay on vdd in power-down (ready after a short power-down). The controller's clock gate and the
  phase gates sit on vddc, and each vddc output that reaches the vdd domain has one NMOS clamp to
  vss.
- soacol_ota, soacol_sc and soacol_dac are drawn in Magic and simulated after extraction. Cs and Cf
  are 11 and 5 units of 100 fF, and each DAC unit is its own 0.5/4 um device.

Wake at the worst row phase
---------------------------
The first wake waited 20 clocks for the bias nodes and ran search steps of 9 clocks, so done came
6.8 us after pd fell. The hand-over waits for the next rising phi1, and with phi1 rising just
before done it waited a whole row: 12.84 us to the first settled row at ss_cold (column bench,
rows moved by 3.4 us). The column bench showed every bias node settled within 0.89 us of pd falling
(vcn is the slowest, at ss and 105 C), so the bias wait is now 9 clocks.

The search steps were first cut to 4 clocks (1 preset, 2 integrate, 1 strobe). That held at the
three corners (wake 9.03 us at tt and 9.05 us at ss_cold, column bench, schematic), but at ss, -40 C
and 1.32 V the wake left out 6.3 mV from vref (column bench at that crossing, extracted core, with
maximum step 1 ns). The comparator's
decisions followed the integration, but one preset clock did not bring the open-loop OTA back from
the previous step's excursion, so each step started from a state that the trim bench, which starts
every step from an operating point, never sees. With 2 preset clocks the same run leaves 0.46 mV.
Each step is now 5 clocks (2 preset, 2 integrate, 1 strobe), so done comes 3.55 us after pd falls.
Two integrate clocks give the open-loop integration a gain of about 10 instead of 34, and the trim
bench still holds the offset after trim to 1.53 mV over 20 samples at each corner (worst at ss_cold,
whole run). The wake at the worst row phase is 9.56 to 9.61 us at the three corners (column bench,
whole run) and at most 9.69 us at the crossings.

Wake with the datasheet's row timing
------------------------------------
The column bench drove rst_n low from 1.2 to 1.7 us into the row, half a microsecond before the
datasheet's 1.7 to 2.2 us, and timed the wake to the first instant the released row had settled,
not to the next stage's sample. With the datasheet's row timing, phi1 rising 10 ns before done and
pd falling just after a rising clock edge, the first released row settled 10.016 us after pd fell
at tt, 10.012 us at ss_cold, 10.045 us at ff_hot and 10.130 us at ss, 1.08 V, 105 C, and its
sample window closed (phi2 falling) 11.19 us after pd fell (column bench, extracted core, signoff
sim of the earlier controller). done came 3.55 us after pd, the hand-over waited up to a whole row
for the next phi1, and the row's reset ends 2.2 us into it.

Three changes shorten the wake. The bias wait is 6 clocks, because every bias node settles within
0.67 us of pd falling (column bench, vcn at ss, 105 C), before the first integration starts 0.9
to 1.0 us after it. A search step is 4 clocks. Preset stays 2 clocks, and the comparator is strobed on the
falling edge of the step's last clock, so out integrates for 1.5 clocks and the comparator still
has half a clock before the rising edge takes its decision. The controller raises arm 6 clocks
before done, and the hand-over flop, clocked by phi1, takes arm in place of done. The column is
released when that flop and done are both high, so a phi1 that rises in the 0.6 us before done is
handed over at done with at least 0.4 us of its reset phase left, and the longest wait after done
is 3.4 us. done comes 2.80 us after pd falls at the bench's clock phase, the first released row
settles 8.61 to 8.73 us after it, and its sample window closes 9.79 us after it (column bench,
extracted core, the three corners, ss at 1.32 V and -40 C, and ss at 1.08 V and 105 C, signoff
sim). A row handed over at done, with 0.41 us of its phi1 left, follows its pixel through the next
row's transfer within 0.01 mV at the three corners (rewake bench, extracted core, signoff sim).

A preset of 1.5 clocks with 2 integrate clocks was also tried, with the preset cut on the falling
edge. It held the trim's gain, but at ss, -40 C and 1.32 V the wake left the column 4.7 mV off, as
the one-clock preset of the first cut had (column bench, extracted core, signoff sim), so the preset
keeps its 2 clocks. The shorter integration lowers the gain ahead of the comparator from about 7.2
to about 5.7 at ss_cold (trim bench, codes 16 and 24 of one sample), and the comparator's threshold
weighs more in the residual. Over 20 samples at ss_cold the worst trimmed offset rose from 0.882 to
1.378 mV (trim bench), and under the dose set from 1.153 to 1.327 mV (dose bench). The drift bench's
worst, 1.506 mV at tt, did not move (signoff sim, extracted core). Over the three corners the
clean-clone run on ed3df35 gives 1.407 mV after trim and 1.540 mV under the dose set, both at tt.

The first version of the new column bench started with rst_n high, so the pixel's first reset
fell inside the power bench's power-down window and drew its charge through vrst and the line. The
power-down figure read 0.84 uA at tt and 0.88 uA at ff_hot (power bench, signoff sim). The bench
now holds the pixel in reset from the start, as the earlier bench did, and reads 0.020 and
0.604 uA.

Trim drift with temperature
---------------------------
A code found at one temperature limit and read at the other left up to 3.78 mV, with 5 of 20 samples
above 2 mV (drift bench, extracted core, tt). Without mismatch the DAC's step rose from 0.57 mV at
-40 C to 0.99 mV at 105 C (bench-top). The input pair's gm falls by 35 % over that range, and the
reference current rises by about 20 % because the 2.3 um reference device has a higher threshold
than the 8 um vbn diode.

The raw offset at code 16 has two parts. The systematic part (-1.9 mV at -40 C, -3.1 mV at 105 C,
no mismatch) is a current and scales with the old step. The random part over the 20 samples is
mostly threshold offset, with a sigma of 1.6 mV that does not change with temperature, against 0.25
mV of current offset. A step that follows gm suits the random part but would leave the systematic
part to drift by about 1.1 mV.

Both parts now get a correction of their own kind, in soacol_amp, so the drawn cells are unchanged.
A PMOS mirror fed from vbn (vtp) drives the vbt diode, a 3/0.5 um NMOS whose threshold is about 50 mV
above that of the DAC's reference device. The reference current then scales as exp(dVt / n Ut), and
the step is 0.63, 0.64 and 0.68 mV at -40, 27 and 105 C (bench-top). A 0.7/4 um PMOS on vtp feeds
fold_b a fixed current, which leaves a systematic offset of -0.2 mV or less. A PMOS switch opens the
branch in power-down, because its 4/2 um NMOS would otherwise leak 75 nA at ff_hot with vdd across it.

==================================================================  ===============  ===============
Figure                                                              Before           After
==================================================================  ===============  ===============
Drift, worst of 20 samples at tt (drift bench)                      3.78 mV          1.24 mV
Step at ff_hot, no mismatch (bench-top)                             1.05 mV          0.67 mV
Shorter side of the correctable raw offset at ss_cold (bench-top)   5.9 mV           7.0 mV
Offset after trim, 3 samples at ss_cold and ff_hot (trim bench)     0.18 to 1.59 mV  0.39 to 1.23 mV
Power-down current added at ff_hot (bench-top)                      none             3 nA
==================================================================  ===============  ===============

A code found at 27 C holds over the whole range in every sample (tolerance_c of 67 C, drift bench,
with readings at 0, -13, -40, 47, 67, 87 and 105 C; the committed bench reads at -13, -40, 67 and 105 C).
The largest offset it reaches is 1.29 mV. Before, sample 11 (the worst of the drift run) reached
1.81 mV at 105 C from the same start.

The branch draws about 3.7 uA at tt (bench-top). It is its own subcircuit, soacol_trim_bias, which
the loop bench also places, and the dose bench puts it under the dose set with the listed cells.

Drawn core
----------
soacol_ota, soacol_sc and soacol_dac are drawn in Magic Tcl from the kit's device generators
(layout/), with zero DRC errors and an LVS match in the core configuration. The input pair is one
8-finger row in AABBBBAA order with dummies, the folding sources are two rows of AABB over BBAA and
the NMOS mirror is ABBA. Cs and Cf are 11 and 5 units of 8.11 um (99.96 fF each) in a 9 by 5 array
whose outer ring and five inner places are dummies, so Cs and Cf share their centroid. The DAC's 32
units of 0.5/4 um sit in an 8 by 4 common-centroid array inside a ring of 28 dummies, with the
reference branch at one side. The cells are 39.0 x 44.2 um, 88.6 x 59.2 um and 62.3 x 25.3 um.

Drawing needed three schematic changes with the same electrical totals: the OTA's finger counts
follow the drawn fingers, the capacitors are written as m=11 and m=5 units (1.0995 pF and 0.4998 pF
against 1.0978 pF and 0.5031 pF before, ngspice .ac at tt), and each DAC bit is written as m units.
The estimated wire loads inside the three cells are gone. The wiring between them is estimated in
soacol_amp (out 12 fF, sum 5 fF, fold_a and fold_b 7 fF each).

Magic's IHP generators need care: poly contacts at the default place break the Metal1, Metal2 and
Via1 spacing on devices 0.3 um wide or less (gate_to_polycont 0.4 clears it), a device with one gate
contact is not centred on its origin, and a saved .mag refers to generated cells that are never
written, so each script deletes its old .mag before it loads the cell. Extracted netlists number
their devices, so the dose bench finds its classes by each device's connections, and the column
bench unbalances the amplifier with 0.35 uA drawn from out instead of a threshold shift on a named
device.

Redrawn schematics
------------------
The three core schematics were redrawn with wires, supplies at the top and bottom and matched
devices side by side. Each new netlist was compared with the earlier one device by device (names,
models, pins, W, L) and was equal apart from the changes listed under Drawn core. The pixel, sink,
comparator and header keep their label grids for now.

Crossings of the ranges
-----------------------
Each block's shortest bench was run once, outside CI, at ten crossings that the three sign-off
corners leave out. Six keep the devices of one process corner: ss at 105 C and 1.08 V
(ss_hot_low), ff at 105 C and 1.08 V (ff_hot_low), ss and ff at -40 C and 1.32 V (ss_cold_high,
ff_cold_high), ff devices with wcs passives at 105 C and 1.32 V (ff_wcs), and ss devices with bcs
passives at -40 C and 1.08 V (ss_bcs). Four mix the devices: slow NMOS with fast PMOS (sf) and wcs
passives at -40 C and 1.32 V (sf_cold_high) and at 105 C and 1.08 V (sf_hot_low), and fast NMOS
with slow PMOS (fs) and bcs passives at 105 C and 1.08 V (fs_hot_low) and at -40 C and 1.32 V
(fs_cold_high). The record, with every figure, is doc/crossings.csv (``make crossings``, extracted
core). The pixel, pixel_frame, supply, settle, loop and noise rows come from runs with the reset
level pins and the 0.15/0.5 um reset device on the 90 fF node, with the crossings' charge tolerance
of 0.1 fC. The inl rows come from the run with the rhigh rail and the 0.15/3 um reset device, and
the trim and column rows from runs before that, so those three benches have not been run at the
crossings with the present pixel. In short:

- pixel: 23.3 to 28.7 mV below the well at 2 and 100 ns edges (least at ff_hot_low).
- pixel over a frame: at most 6.97 mV (ff_wcs) at 2 and 100 ns edges, against the row's 10 mV.
- rows across a 10 mV supply step: 0.51 to 0.68 mV at out, against 2 mV.
- settling: 650.9 to 847.6 ns (ss_hot_low), against 1000 ns.
- amplifier loop: phase margin 88.2 deg or more (ff_cold_high).
- readout noise with the reset level pin: at most 559.1 uV (fs_hot_low).
- linearity, earlier run: range 239 mV or more with INL at most 0.11 %.
- trim without mismatch, earlier run: 0.34 mV or less after trim (fs_hot_low).
- whole column, earlier run: gain 1.704 to 1.816, wake 9.49 to 9.69 us at the worst row phase,
  offset after the wake at most 0.75 mV (ff_wcs).

The mixed crossings, from the same record, before the reset level pins (the frame and settling rows
of the present pixel are in the list above):

===================================  ============  ==========  ==========  ============
Figure                               sf_cold_high  sf_hot_low  fs_hot_low  fs_cold_high
===================================  ============  ==========  ==========  ============
Pixel margin below the well (mV)     115.0         100.4       110.1       123.2
Dark drift in 10 us (mV)             1.33          0.64        0.65        0.03
Dark over a frame (mV)               2.60          11.1        11.5        1.00
Loop phase margin (deg)              92.3          95.2        95.1        91.1
Settling to 0.1 % (ns)               912           1083        949         818
Readout noise with the rail (uV)     434           515         562         482
Linear range (mV)                    254           240         241         257
INL (%)                              0.052         0.091       0.098       0.047
Offset after trim, no mismatch (mV)  0.10          0.14        0.34        0.26
Column gain                          1.801         1.707       1.720       1.813
Wake at the worst row phase (us)     9.57          9.69        9.58        9.49
Offset after the wake (mV)           -0.03         -0.47       -0.13       0.21
===================================  ============  ==========  ==========  ============

Two failures were found at the first six crossings and mended. At ss_cold_high the wake left the
column 6.3 mV off (wake at the worst row phase), and the column bench stopped with 'timestep too
small' while the comparator regenerated. The bench limits its step to 1 ns and sets gmin to 10 pS,
and the wake steps have 2 preset clocks. The ss_cold_high case stays in the crossings record.

At sf_cold_high the column bench stopped with 'Timestep too small; time = 3.05037e-06, timestep =
1.25e-21: cause unrecorded', on the clock edge that ends the second search step's strobe. ngspice
gives no cause when the solution holds a NaN. A copy of the deck that saved every node and every
Newton iterate after 3.05 us, and trapped floating-point exceptions inside the PSP model, showed the
sequence (bench-top). The clock reached the always-on AND gate within one 0.28 ns step, and in that
step clock_on and the controller's clock gate (xctrl_gate, a sg13g2_lgcp_1 on vddc) both switched.
Newton's iterates on the clock gate's inner nodes swung between -6.7 and 2.4 V, then vddc reached 42
V and the iterates grew past 1e16 V. The PSP model took the square root of a negative number, first
in the amp_line clamp, and the solution became NaN. An OSDI model evaluates at the last iterate and
makes no prediction of its own, so every shorter retry started from that NaN, down to the minimum
step of 1e-20 s. No node was left floating and no latch stayed unresolved, and the comparator had
decided 90 ns before.

The charge floor of ngspice's step control, chgtol, is 10 fC by default, more than a kit cell's inner
node swings, so one step could span the clock gate's switching. The column bench now sets chgtol to
0.1 fC, which had already let the controller on transistors run (controller on transistors through
the wake). The column then runs at every crossing, and at tt it gives a gain of 1.773 and a wake of
9.57 us (column bench, ``signoff sim``, extracted core). A run takes about twice as long, 18 to 20
minutes at one corner. The power bench builds its decks from the column bench and drops the option,
which only the sf crossing needs, so that its runs stay within their time-out. The column rows of the first six crossings in the record predate this option.
A 1 pF cap_cmim from vddc to vss, tried first, passed 3.05 us but stopped the same way at 8.52 us, at
the hand-over, so it was not kept (bench-top). Without it vddc moves by up to 96 mV below vdd and 11
mV above it at each clock edge at sf_cold_high, because only the header holds it (bench-top).

Folding node collapse
---------------------
The first OTA had 7 uA folding sources against a 10 uA tail, as budgeted. Its operating point
settled with one folding node at the tail voltage, the cascode cut off and the output at 0.4 V.
With the folding current below the tail current, one input device can take more current than its
folding source gives. The folding sources now carry 12 uA each, so the OTA draws 24 uA from vdd plus
6.5 uA of bias branches.

OTA gain of 45 dB
-----------------
The PMOS cascode bias left 0.1 V across the cascode at vref, so its gm/gds was 7. The vcp diode was
made stronger (1/2 um), which puts the folding nodes about 0.18 V below vdd, and every cascode now has
L of 2 um. The open-loop gain rose to 61 dB into 1.5 pF at tt (bench-top). The vcn diode was widened to 1.5/4 um
after the left NMOS cascode of the mirror was found with 35 mV across it (bench-top).

The model bench later measured the OTA's open-loop gain in the column, at code 16 with the trim
bias branch and the DAC's currents in the folding nodes, by a dc sweep: 44 to 45 dB (166 to 170 V/V)
over the three corners (model bench, extracted core). The folding sources there have 0.13 V across
them against a saturation voltage of 0.22 V, and the mirror 0.12 V against 0.16 V, so both run in
triode. The 61 dB above predates the trim bias branch and its balance current. The finite gain takes
the charge gain from 2.2 to 2.15, which the model includes. Every row holds with it, so the folding
stage was left as drawn.

Follower gain of 0.82
---------------------
The first budget assumed a source-follower gain near 0.92. On the kit the best size (2/0.5 um at 15 uA)
gives 0.82 at every corner, because of body effect. A charge gain of 2 would put the column gain at
1.64, below the typical window. Cs is 1.1 pF against Cf of 0.5 pF, so the column gain is 1.74 to 1.77
(column bench, schematic, all three corners) and the output span for 200 mV stays near 370 mV.

Pixel reset above the well
--------------------------
The first pixel reset pix to vdd through its PMOS. With 2 ns edges, the rising rst_n left pix
about 19 mV above vdd, and the falling sel edge at the end of the row added about 38 mV more
(pixel bench, tt, bench-top variants). When sel falls, the follower's source is no longer held by
the line and charges up towards pix minus a threshold, and the follower's gate-source capacitance
carries that step onto pix. With pix above vdd, the reset PMOS conducts from pix to vdd in weak
inversion, so a dark pixel fell 3.9 mV in 10 us at tt and 46 mV at ff_hot (bench-top, follower and
reset device currents probed). A slower rst_n edge (200 ns) took only the first kick away, a smaller
follower cost 70 mV of line headroom at ss_cold, and a longer reset device made the first kick
larger.

The reset PMOS now resets pix to a rail vrst below vdd, so both kicks leave pix below the well.
The sink makes vrst with 1.25 uA (a copy of the reference) through 120 kOhm of rppd, whose small
temperature coefficient keeps the drop near 120 to 145 mV from -40 to 105 C. A first rail of rhigh
lost half its drop at 105 C (rhigh falls by 0.23 %/K), which left only 21 mV of margin and 12 mV of
drift at ff_hot. A 2.5 pF MOS capacitor on vrst leaked 1.2 uA at ff_hot through its gate with 1.2 V
across it, so vrst carries 1 pF of MIM to vdd instead. The reset device was 0.15/1 um, which kept
its off current low over 10 us while pix sat above vrst. Over a frame it did not (dark level over a
frame).

The pixel bench reads the margin below vdd and the dark drift over 10 us unselected. Over the three
corners the margin was at least 65.7 mV (ss_cold) and the drift at most 3.6 mV (ff_hot), in the whole
run with the 24 uA sink and the 0.15/1 um reset device. The remaining drift at tt is
the follower's gate current (about 2 pA) and the follower's source creeping up while unselected.
The drift row's limit of 5 mV is 2 mV in a 4 us row, 1 % of the linear range.

The wake figure is still timed on the output following its own pixel (``tracking_time`` in the post
step), so a pixel's dark drift is not taken for amplifier settling.

Photodiode model
----------------
The kit's dantenna diode used as the photodiode leaked about 150 pA at tt (bench-top) and discharged
pix by several mV per microsecond, which is more than the pixel's own devices. The benches model the
photodiode as a bench-only junction charge, q(V) of a 48 fF graded junction (30 fF at 1.1 V of
reverse bias), with a photocurrent source. The offset, dose, drift, inl, settle and strike benches
read the pixel through its own reset and this model, and light it with a photocurrent before the
signal sample.

Dark level over a frame
-----------------------
A 3T pixel is read one frame after its reset, 256 rows of 4 us (1.024 ms). The pixel_frame bench
holds a dark pixel unselected for a frame between its row read and its next read, with the 255
other rows on the line. Its row figure, frame_dark_mv, is the change of pix from just after the
select edge to just before the next read. The bench also prints read_dark_mv, the change that the
column sees from the reset sample of the row read to the signal sample of the next read. The deck
sets ``rshunt=1e18`` because the configuration's 1e12 would put about 1 pA on pix. In ngspice a later
.option overrides an earlier one. A test deck confirmed this for the option line that signoff
writes first: a 1 pF node fed from 1 V through 1e14 ohm settles at 0.9999 V with the deck's option
and at 0.0099 V without it.

With the 0.15/1 um reset device the dark signal over a frame was 0.56 mV at tt, 3.39 mV at ss_cold
and 54.6 mV at ff_hot (pixel_frame bench, schematic). At ff_hot the rising rst_n left pix 21 mV
above vrst and the falling sel 47 mV more, and the off reset device then drew 9.7 pA from pix in
weak inversion (bench-top, currents probed). At ss_cold pix rises about 3 mV while unselected
because the follower's source creeps up, and the next read takes that back (read_dark_mv of 0.02
mV).

The reset device also leaks the other way. Its drain junction in the n-well at vdd puts about 0.5 pA
into pix at 105 C whatever the level of pix (bench-top, ss at 105 C and 1.08 V, bulk and source
currents probed). A dark pixel therefore moves towards the level where the channel's current down to
vrst equals the junction's current up. At ff and 105 C that level is 10 to 20 mV above vrst. At ss
and 105 C the channel is much weaker, and the junction charges pix by about 13 mV in a frame.

The kit's photodiode (a dantenna diode 6.48 um square, 30 fF at 1.1 V, held at the reset level)
leaks 84 pA at 27 C and 480 pA at 105 C (pixel_frame bench, tt), which would discharge pix by about
16 V in a frame. It leaks 9 pA at -40 C (ss_cold) and 514 pA at ff_hot. Nearly all of it comes from
the model's soft-breakdown term. Without that term the diode's current is below the 1 pA that
ngspice's own gmin carries at 1 V (bench-top). The pixel's own devices must add less dark signal
than the photodiode, and only a small share of the 200 mV linear range, because the dark level moves
with temperature and from pixel to pixel and double sampling does not remove it. With the kit's
model the first condition does not bind, so the range sets the limit. The row pixel_frame_dark
allows 5 % of the range, 10 mV over a frame, at every corner.

A 2.1 fF MIM (the smallest, 1.14 um square) from sel to pix now takes back the follower's kick when
sel falls. It gives the kick back when sel rises for the next read, so the read does not change. On
its own it left pix 11.6 mV below vrst at ff_hot, where the junction and the channel then charged it
up by 18 mV. The reset device is now 0.15/3 um. Its larger release kick puts pix back near the level
of balance at ff and 105 C, and its channel carries a third of the current. Every variant below was
run at ff_hot with a 2 ns rst_n edge unless an edge is given (bench-top, or ``signoff sim`` on a
copy of the project):

==================================================  =============================================
Variant                                             Dark over a frame at ff_hot
==================================================  =============================================
0.15/1 um reset device, no MIM (before)             54.6 mV
0.15/4 um reset device, no MIM                      91.4 mV
2.1 fF MIM, 0.15/1 um                               18.0 mV
3.0 fF MIM (1.14 by 1.6 um), 0.15/1 um              37.4 mV
2.1 fF MIM, 0.15/1.5 um                             11.6 mV
2.1 fF MIM, 0.15/2 um                               6.1 mV, 12.2 mV with a 20 ns edge
2.1 fF MIM, 0.15/2.5 um                             0.9 mV, 7.6 mV with 20 ns, 13.4 mV with 50 ns
2.1 fF MIM, 0.15/3 um (kept)                        4.3 mV, 3.0 mV with 20 ns, 8.9 mV with 50 ns
2.1 fF MIM, 0.15/4 um                               15.2 mV
0.5/0.5 um PMOS gate capacitor from sel, 0.15/1 um  79 mV
0.3/0.5 um NMOS gate capacitor from sel, 0.15/1 um  652 mV
2.1 fF MIM, 0.15/1 um, 4/0.5 um follower            5.4 mV
==================================================  =============================================

A gate capacitor would give the smaller coupling that a 0.15/1 um device needs, but its thin oxide
leaks with about 1.1 V across it while sel is low. The 0.15/3 um device is less sensitive to a
slower rst_n edge than the shorter ones, because its release kick keeps pix above the level of
balance. The column bench drives rst_n with 20 ns edges. A 4/0.5 um follower with the 0.15/1 um
device also holds the row (0.04, 6.0 and 5.4 mV at the three corners, 3.98 mV of drift over 10 us at
ss_cold) and settles in 984 ns at ss_hot_low, but the benches model the 255 other rows with the
2/0.5 um follower, so it was not taken.

Over 10 mismatch samples at ff_hot the dark signal over a frame spans 0.37 to 9.88 mV (sigma 2.75
mV). The reset device's threshold moves the level of balance about one for one.

The kept design against the first one (``signoff sim``, schematic pixel, extracted core where the
bench uses it):

==========================================  =======  ===============  ===============
Figure                                      Corner   Before           After
==========================================  =======  ===============  ===============
Dark over a frame (pixel_frame bench)       tt       0.56 mV          0.09 mV
                                            ss_cold  3.39 mV          3.15 mV
                                            ff_hot   54.6 mV          4.25 mV
Dark over a frame, 10 mismatch samples      ff_hot   46.5 to 57.2 mV  0.37 to 9.88 mV
Least margin below the well (pixel bench)   all      65.7 mV          82.9 mV
Largest drift over 10 us (pixel bench)      all      3.60 mV          1.72 mV
Linear range (inl bench)                    ss_cold  255.4 mV         241.4 mV
INL over 200 mV (inl bench)                 ss_cold  0.044 %          0.035 %
Column gain (column bench)                  tt       1.7727           1.7704
Wake at the worst row phase (column bench)  tt       9.575 us         9.653 us
Settling to 0.1 % (settle bench)            tt       836.0 ns         933.4 ns
                                            ss_cold  834.2 ns         932.3 ns
                                            ff_hot   860.6 ns         959.9 ns
==========================================  =======  ===============  ===============

The linear range ends where the inl bench's photocurrent ends, with INL of 0.07 % there in both
designs. The pixel node now carries about 6 % more capacitance, so the same photocurrent steps reach
about 5 % less far. The column gain is 1.7616 at ff_hot and 1.7701 at ss_cold, and the wake is 9.684
us at ff_hot, 9.645 us at ss_cold and 9.662 us at ss_cold with 1.32 V (column bench). The model
bench's gain agreement at ff_hot is 0.96 %, against 0.67 % in the whole run before.

The settling bench times the output from the reset's falling edge, and its window holds the release
500 ns later. The larger release kick of the 0.15/3 um device adds about 100 ns there, and up to 113
ns at the crossings. Settling now misses 1000 ns at the ss_hot_low and ff_wcs crossings (settling
before from the crossings record, the rest from ``signoff sim`` on a copy of the project):

============  =========================  =======  ================  =========
Crossing      Dark over a frame, before  After    Settling, before  After
============  =========================  =======  ================  =========
ss_hot_low    6.2 mV                     13.0 mV  972.4 ns          1081 ns
ff_hot_low    46.7 mV                    3.5 mV   850.8 ns          945.6 ns
ss_cold_high  3.4 mV                     3.2 mV   831.5 ns          934.2 ns
ff_cold_high  0.2 mV                     0.5 mV   741.6 ns          814.8 ns
ff_wcs        35.9 mV                    14.6 mV  928.5 ns          1041.5 ns
ss_bcs        3.4 mV                     3.2 mV   786.6 ns          875.1 ns
============  =========================  =======  ================  =========

Both of those crossings also miss the frame row, because at ss devices or with the wcs rail (176 mV
below vdd) the channel is too weak to hold the junction's current. The larger follower keeps the
settling but misses the same two crossings of the frame row (12.8 and 21.4 mV).

Late offset reading against a drifting pixel
---------------------------------------------
The trim, dose and drift benches read the offset twice: out minus vref in the reset set-up, and out
minus vref late in the amplify phase, which also holds the reset switch's injection. Once the dark
row came from the photodiode model, the late reading also held the dark pixel's own drift between
its reset and its signal sample, 1.63 mV at the output at ff_hot where the dark row follows the lit
one (dose bench, no mismatch), against 0.19 mV once referred. That drift is dark signal, which the
pixel bench bounds, so the late reading now adds back the row gain times the dark pixel's measured
swing (the measured gain with two rows, 1.78 with one).

Simulator traps
---------------
- A measure of one run is a vector of that run's plot, and a second ``run`` makes a new plot, so a
  ``let`` after it could not find the first run's measures ('RHS invalid', supply bench). The supply
  bench copies them into control variables before its second run.
- A MOS capacitor whose drain, source and bulk all sit on node 0 showed only its overlap capacitance.
  Every bench feeds vss from a 0 V source, so no device terminal lands on node 0.
- ``.ic`` on pix made ngspice crash. The benches start with the pixel in reset instead.
- The column's operating point in power-down failed on floating nodes (nan on the OTA's mirror node).
  The configuration sets ``rshunt=1e12``, which adds 1 pA per volt from each node to ground. A supply
  ramp from 0 V with ``uic`` did not finish 1.5 us in 10 minutes.
- The dose bench's power-down deck found no operating point for one mismatch sample (tt, sample 12,
  whole run) with the configuration's node shunts of 1 pA/V. That deck sets rshunt to 1e10 (100 pA/V),
  which is small against the 7.65 uA of line leakage that it watches.
- The column bench stopped with 'timestep too small' while the comparator regenerated at ss, -40 C
  and 1.32 V. It limits its step to 1 ns and sets gmin to 10 pS.
- 'timestep too small' with 'cause unrecorded' means that the solution held a NaN. The kit's PSP
  model (OSDI) has no voltage limiting and evaluates at the last Newton iterate, so once an iterate
  diverges into NaN every shorter retry starts from it. The column bench sets chgtol to 0.1 fC, so
  that no step spans a kit cell's switching (crossings of the ranges).
- One ngspice process can run the Icarus controller only once: a second instance or a second
  analysis stops with "This VVP simulation has already run". The column bench therefore injects its
  known offset with one sign per corner (positive at tt and ff_hot, negative at ss_cold) and runs one
  transient.
- The co-simulation bridge counted every clock edge twice while its two thresholds differed, because
  the band between them is an unknown level and Icarus takes 0-x-1 as two edges. Both thresholds
  are at vdd/2.

Dose gain shift
---------------
With a 15 uA sink the dose gain shift was 1.13 % at tt against 1 % (dose bench, schematic, no
mismatch). The 255 other rows' leakage (7.65 uA) takes current from the follower and moves its gain.
The sink then carried 20 uA, and the shift was 0.76 % at tt on the same bench.

Once the pixel resets to vrst and the dose bench reads it through the photodiode model, the shift
rose to 1.69 % at tt (no mismatch, schematic). Two causes were found. The lit row's photocurrent
still flowed at the signal sample, which took 4 % off the measured gain and doubled its dose
sensitivity. The photocurrent now stops 0.1 us before the sample (1.18 % with it fixed, bench-top).
The lower operating point left the follower more sensitive to its current, so the sink now carries
24 uA, and the shift is 0.80 % at tt (dose bench, extracted core, no mismatch).
Controller on transistors through the wake
------------------------------------------
The synthesised controller (now 79 kit cells, 16 flip-flops) stops ngspice with "timestep too small"
at a clock edge soon after its reset is released. The netlist was checked before the simulator was
blamed (bench-top, tt):

- On a plain 1.2 V supply, without its header, with clk, rst_n and comp from kit buffers, the
  controller stops at a clock edge between 0.6 and 3.3 us. The edge at which it stops moves with the
  options (gear or trap, gmin, no rshunt, a node shunt capacitance, vntol, a 0.1 ns step), and the
  trouble node is the clock net or the clock buffer's inner node.
- Every net of scripts/ctrl_spice.py's netlist has exactly one driving cell output, no cell input is
  left open, and every instance follows the pin order of the kit's .subckt line. Yosys's own
  write_spice orders the pins as the Liberty file does and leaves out VDD and VSS, so it can't be
  used on the kit's SPICE as it is. With its pins matched by name, its connectivity equals that of
  scripts/ctrl_spice.py (compared by a structural hash of every net).
- Sixteen kit flip-flops toggling on one clock buffer run for 3 us without a stop.
- With ``abstol=1e-10`` (Newton's current test at 100 pA instead of 1 pA) the controller alone runs
  3 us on its plain supply. Inside the column, behind its header, the same option and also
  ``abstol=1e-9``, ``reltol=1e-3`` and a 1 ns step still stop it at 1.05 to 1.35 us, the first clock
  edges after pd falls, with vref as the trouble node.

With ``set ngdebug`` ngspice reports the failing node as NaN: vref in the column, the clock
buffer's inner node on the plain supply. Both are only the first node that ngspice checks and that
no source holds. The NaN first appears while a bench edge crosses a kit cell's input threshold (clk
at 0.51 V into the always-on AND gate, or phi1 at 0.39 V into the release flop), comes back at
every shorter retry, and moves with the step sequence. No controller output glitches by more than
0.2 mV or sits between the rails at that moment, and the same connections pass when an idle
co-simulated controller changes the step sequence. The netlist is therefore not the cause.

ngspice's charge floor in its step-error test, chgtol, is 10 fC by default, more than a kit cell's
inner node holds, so one step can span a cell's switching edge. With ``chgtol=1e-16`` (and
``abstol=1e-10``) the power bench's active deck with the controller on transistors runs the whole
16.6 us at tt: ready at 8.5215 us and 63.38 uA, so 76.05 uW, against 63.38 uA with the co-simulated
controller (bench-top, tt). chgtol of 1e-15 still stopped at the hand-over. The run takes about
30 minutes at one corner and has not been run at ss_cold and ff_hot, so the power bench still takes
the active power from the co-simulated controller, and the case stays in ``signoff/pending``. The
power-down figure already has the controller on transistors (its header off, clk running).

Trim residual on one side
-------------------------
The fixed unit on trim_b was meant to make the search round, so that the residual would lie within
half a step. The model and the controller bench both show that it does not. The unit moves the code
of zero net imbalance to 16, but a sign search always keeps the largest code that does not
over-correct, so the residual lies between zero and one whole step (0.51 to 0.67 mV over the
corners, model bench). Its mean of half a step is most of the model's fixed-pattern noise (0.40 mV
rms at tt, about 0.26 mV if the search rounded). Rounding would need the decisions taken half a step
away from the code that is kept, for example a half unit switched off at done, which changes the
drawn DAC. The offset row holds with one step, so the DAC was left as drawn.

Power-down current at ff_hot
----------------------------
The first power run gave 1.76 uA at ff_hot against 1 uA (power bench, schematic). A second NMOS under
the sink brought it to 1.17 uA, with 0.41 uA feeding the column line's leakage, 0.38 uA in 22
always-on kit cells and 0.24 uA in the amplifier. A run with the row driver idle in power-down gave
1.02 uA, so the row driver's activity was not the main cause.

Three changes brought it to 0.60 uA at ff_hot (power bench, extracted core):

- The ten AND clamps on the controller's outputs, the five phase gates, the hand-over flop, the
  ready buffer and the controller's clock gate no longer sit on vdd. They run from vddc, and one
  NMOS per output that reaches the vdd domain holds it low while pd is high. Four kit cells remain on
  vdd.
- The column line leaked mostly through the sink's cut device, not through the select devices. The
  cut device is now 8/0.5 um instead of 32/0.5 um (8 mV drop at 24 uA), which took the line's
  leakage from 0.30 to 0.11 uA with the line at 1 V (bench-top, sink alone).
- The select device has the line on its two inner drains, which are smaller than its three outer
  sources.

A split of the power bench's power-down deck by supply (bench-top, ff_hot) gave 9 nA in the header
and controller, 101 nA in the four always-on kit cells, 149 nA into the pixel and line, 31 nA in the
sink, 192 nA in the amplifier and 54 nA in the comparator. The reference current no longer flows
in power-down, and its pin is counted, because every bench now feeds iref from a PMOS mirror on vdd.

Ready after a short power-down
------------------------------
The hand-over flop and the ready buffer first sat on vddc. After a release and a power-down of two
clocks, vddc had decayed only to 0.15 V at tt and 0.16 V at ss_cold. When pd fell, the header
brought vddc up within a nanosecond, and the flop's output followed the supply before the
synchronised reset pulled it down. ready reached 1.12 V at tt and 1.14 V at ss_cold, and the flop's
output 0.96 and 1.04 V, while the second search had not started (rewake bench, extracted core). At
ff_hot vddc had decayed to zero and nothing showed. ready's clamp is gated by pd, so it let go at
the same instant.

The flop and the ready driver now sit on vdd. The synchronised reset holds the flop from pd's rise
until two clocks after its fall, by which time the controller has been reset and done is low, and
done has an NMOS clamp of its own because it now reaches the vdd domain. Over the second wake ready
stays within 0.07 mV of vss and the flop's output within 9 mV at the three corners (rewake bench,
extracted core). The two cells add about 70 nA at ff_hot in power-down (power bench, 0.598 uA against
0.530 uA before, extracted core, signoff sim). With the hand-over cells that the wake with the
datasheet's row timing added, the clean-clone run on ed3df35 gives 0.604 uA.

Comparator latch loading
------------------------
Driving the NAND latch straight from the StrongARM outputs loaded the two sides differently with the
latch state and gave 7 mV of systematic offset (bench-top). Two inverters on each side now drive the latch, and
the systematic offset is below 0.1 mV (bench-top, tt, no mismatch).

Strike recovery
---------------
The stretch row strike first missed: 621 to 734 ns over the three corners, worst at ff_hot, against
500 ns (strike bench, extracted core, whole run). A strike pulls about 0.47 pC from vbn. Because the
vbn diode returns that charge through its gm, the disturbance that vbn passes on has an area of
about Q/gm whatever the capacitance, and a smaller capacitance gives a taller but shorter dip. The
OTA's bias nodes and the column line follow vbn, and the output returned to 1 mV only after vbn
had settled well inside its last millivolt. Five variants were tried on the strike bench at ff_hot
(bench-top, schematic sink with the extracted core):

=========================================================  ===================
Variant                                                    Recovery at ff_hot
=========================================================  ===================
vbn diode twice as wide (16/2 um)                          828 ns
OTA bias capacitors halved (edited extracted netlist)      735 ns
vbn capacitance halved (2.5 pF)                            564 ns
vbn capacitance quartered (1.25 pF)                        492 ns
no MOS capacitor on vbn                                    not back within the record
=========================================================  ===================

The wider diode halves the mirror ratio and so the sink current, which makes it worse. The OTA's own
bias capacitors are not what limits the recovery. The vbn capacitance is now 1.25 pF, two 10/10 um
MOS capacitors, and the strike bench gives 472 to 491 ns over the three corners (``signoff sim``,
extracted core). With it the readout noise at ff_hot rose from 556 to 563 uV, the settling stayed
at 834 to 861 ns (971 ns at the ss_hot_low crossing, 972 ns before), the wake at ss_cold stayed at 9.56 us,
and the pixel rows did not move (``signoff sim`` on a copy of the project with the new sink).

Reset rail noise
----------------
Every pixel reset freezes the noise of vrst on pix, and the signal and reset levels of a row come
from resets a frame (1.024 ms) apart. Above about 1 kHz the two samples of the rail are
uncorrelated, so the rail adds sqrt(2) times the column gain times its noise at out. The first rail
copied 1.25 uA of the reference through 120 kOhm of rppd with 1 pF of MIM. The reference mirror's
noise and the rail device's flicker noise came on top of the rail's kT/C, so vrst carried 146 uV
rms from 1 kHz to 1 GHz against a kT/C floor of 74 uV, 364 uV at out, and the noise bench with the
rail counted gave 670 uV at ff_hot against 600 uV (noise bench, extracted core, first rail).

vrst now comes from a divider of two rhigh arms (12 kOhm over 84 kOhm, 7/8 of vdd) with 5 pF of
MIM, and carries no copy of the reference. Because both arms are the same resistor, the ratio holds
over temperature and process, and the drop is 137 to 172 mV from ss_cold to ff_hot. The noise bench
measures the rail's capacitance and prints its kT/C floor beside the rail's noise, which shows that
the kit resistors make noise in ngspice: rppd and rhigh each gave kT/C within 1 % in a standalone
RC check (bench-top, tt), and the bench's rail noise sits about 5 % above its floor. The divider draws
12.5 uA at tt, so its time constant is 53 ns and the dip that a pixel reset from a low level leaves
on vrst has recovered before rst_n rises (rows reset in power-down).

The noise row now holds with the rail at every corner, but the row of the project's own at 540 uV
(10 % margin) does not. The amplifier and kT/C alone give 563 uV at ff_hot, so no rail can meet it.
Three attempts were recorded at ff_hot (noise bench):

=============================================================  ==================  ============
Attempt                                                        Rail at out         Noise
=============================================================  ==================  ============
divider with 5 pF (extracted core), as built                   90 uV               570 uV
divider with 10 pF (extracted core)                            63 uV               566 uV
reset switch and its dummy twice as wide (schematic core)      89 uV               562 uV
=============================================================  ==================  ============

The schematic core gives 577 uV with the switch as drawn. The rest is the OTA's own noise in the
reset phase, spread over its folding sources, mirror and input pair, so the margin needs the OTA's
bias redesigned, and the row stays in signoff/pending with its best figure.

Rows reset in power-down
------------------------
In power-down vbn is grounded, and the first rail rose to vdd. With the row driver running, a pixel
reset then went to vdd, and the rst_n edge kicked it 18.6 mV above vdd, where its reset PMOS's drain
conducts into the n-well. After the wake such a row read its signal against the new reset level,
and a dark row pushed out about 0.21 V above vref (column bench variant, tt).

A rail held at its level in power-down would cost 5 uA against a power-down budget of 1 uA, and
holding the pixels' reset off in power-down would let their dark current discharge them instead.
The divider's top arm therefore opens in power-down (Mtop, gate pd), and an NMOS (Mpark) holds vrst
at vss. A row reset in power-down sits near 0.19 V, far below the well, draws no current, and its
first read after ready is out of range. The wake_rows bench resets its pixel in power-down and reads
it in the first three released rows. The first read is not valid. The second has a reset after ready
behind it, as every row has from the second frame after ready on, and it must agree with the third
within 0.1 % of the span. The datasheet states the first valid row.

The reset of a pixel from 0.19 V pulls about 8 mV out of vrst, and the rail must bring it back
within the 0.5 us of rst_n. The second read against the third gave (wake_rows bench, the last two
on copies of the project with the 0.15/3 um reset device):

==========================================  ==============  =======  ==================
Divider                                     Time constant   Corner   Second read error
==========================================  ==============  =======  ==================
60 over 420 kOhm, 2.5 uA                    0.26 us         tt       2.66 mV
30 over 210 kOhm, 5 uA                      0.13 us         tt       0.51 mV
20 over 140 kOhm, 7.5 uA                    0.09 us         tt       0.24 mV
20 over 140 kOhm, 7.5 uA                    0.09 us         ss_cold  0.92 mV
10 over 70 kOhm, 15 uA                      44 ns           ss_cold  0.066 mV
==========================================  ==============  =======  ==================

The divider is now 12 over 84 kOhm (12.5 uA, 53 ns at tt), which the wake_rows bench holds at every
corner in the whole run. The same dip follows a pixel that was saturated by light, so the divider
also keeps the lag of a saturated pixel below 0.1 % of the span. The rail adds about 13 uW to the
active power at tt.

Whole run after the rail and pixel changes
------------------------------------------
The first whole run on a clean clone, with the system Python first on PATH, failed in three places.
The flow's scripts import PyYAML, which the virtual environment of .ci/run did not hold, so it now
installs it too. The first run also put /usr/bin ahead of /usr/local/bin, where an older Icarus
Verilog compiled a controller that ngspice's co-simulation could not load, so the clean run keeps the
machine's own order and only leaves out other Pythons. In the dose bench, tt sample 3 stopped ngspice
('timestep too small', at vref) at the strobe's fall of a search step, and the same deck ran with
chgtol at 0.1 fC, so the search step decks now set it as the column bench does.

The strike row (stretch) was not measured at ff_hot in that run. After the strike the output stayed
about 1.1 mV above its level before it (0.59709 V before, 0.59816 V at the end of the record,
strike bench, extracted core), so it never re-entered the 1 mV band. tt and ss_cold recovered in 472
and 467 ns. The shift came with the 0.15/3 um reset device and the MIM from sel, and it has not been
traced to its node yet, so the case stays in signoff/pending.

Reset level that follows the supply
-----------------------------------
The rhigh divider made vrst 7/8 of vdd with its MIM to vdd. A row's signal and reset levels come
from resets a frame apart, so a step of vdd between them entered the output at 1.77 mV per mV of
supply, and 0.34 mV of supply change between frames used the whole 600 uV noise row. A regulator in
every column cannot fix this within the power. It would need a time constant of about 100 ns on 5
pF to recover a reset's dip, and the quietest such regulator in the 13.8 uA that 90 uW leaves puts
at least 66 uV rms on vrst, a noise row of at least 587 uV (worked out, not simulated).

vrst is now a pin of soacol_column, shared by the row of columns and driven by the chip's reference
at 0.95 V. Each column keeps its 5 pF of MIM, now to vss, and the divider, its top switch and the
park device are gone. The benches model one column's share of a reference with 100 Ohm of output
resistance driving 256 columns as 0.95 V behind 25.6 kOhm (benches/reset_level.inc). That gives the
same 128 ns time constant as the whole row, and the resistor's thermal noise stands for a reference
noise of 20 nV/rtHz. The noise bench reads the pin's frozen noise at vrst as it read the divider's:
34 uV rms at ff_hot, 86 uV at out, with a kT/C floor of 33.7 uV (noise bench, ``signoff sim``,
extracted core). Because every column of a row shares the reference, its noise is the same in each
column of a row, so it shows as row noise. The datasheet states the reference's resistance and noise.

0.95 V is the level that the divider gave at ss_cold, so the column line and the linear range at
1.08 V do not change. It also keeps the reset device off by at least 0.13 V of gate drive at 1.08 V,
and by 0.37 V at 1.32 V, where the divider left 0.165 V.

The supply bench steps vdd by 10 mV between row 0's read and row 1's signal sample, reads row 1
against row 2, and takes the same rows without the step as the reference. The error is 0.54 to
0.66 mV at out over the three corners, against the row's 2 mV (supply bench, ``signoff sim``,
extracted core). What remains is the pixel's own coupling: pix moves by 0.31 to 0.39 mV through the
follower's drain, rst_n's high level and the sel wiring.

In power-down the pins stay driven by the row's reference, so a row reset in power-down resets to
0.95 V, below the well, and draws only the charge of its reset. The power bench adds what the pins
deliver to the supply current and to the active power. The wake_rows bench resets its pixel in
power-down with the row driver running: pix sits 8.9 to 10.2 mV below vwell there, the first read
after ready is still 21 to 30 mV off at out, and the second read agrees with the third within 10 uV
(wake_rows bench, ``signoff sim``, extracted core). The first frame after ready is therefore still
discarded, as the datasheet says. signoff takes a figure that small for one printed in the wrong
unit, so the bench lists second_error_mv as printed in mV.

A dark level that holds at any edge
-----------------------------------
The 0.15/3 um reset device held a dark pixel over a frame only because its release kick was
balanced against its channel and drain-junction leakage at 105 C, and only at the bench's 2 ns
edge: 7.89 mV at 2 ns and 19.6 mV at 100 ns at ff_hot. The datasheet now bounds the rst_n and sel
edges to 2 to 100 ns, and the pixel and pixel_frame benches run both ends at every corner.

With vrst on a pin at 0.95 V, the drain junction of the reset device in an n-well on vdd has 0.37 V
of reverse bias at 1.32 V, and the channel no longer pulls pix back. A dark pixel then rose by 45
to 48 mV in a frame at ff_hot (pixel_frame bench, schematic pixel, bench-top variant with the pin
and the old pixel). The currents into pix were probed in a standalone deck at ff, 105 C, with pix
held at 0.96 V (bench-top):

==========================================================  ========
Source                                                      Current
==========================================================  ========
reset device's drain, n-well on vdd (1.32 V)                1.36 pA
the same, n-well at 1.10 V                                  0.63 pA
the same, n-well at 1.00 V                                  0.28 pA
the same, n-well at 0.97 V                                  0.15 pA
follower's gate, 2/0.5 um, drain at 1.32 V, unselected      0.39 pA
the same, 1/0.5 um                                          0.20 pA
==========================================================  ========

The follower's gate current scales with its width and flows at every temperature, so a dark pixel
on the 35 fF node would move 11 mV in a frame from it alone. The pixel therefore needs both a well
bias that takes the reverse bias off the drain and more capacitance. The reset device's n-well now
sits on a second pin, vwell, 30 mV above vrst, so pix stays below the well after every edge and the
drain leaks little. A 6 um square MIM from pix to vss raises the node to 90.7 fF (model bench, tt),
which lowers the conversion gain by a factor of about 2.5. It is placed over the follower and select
devices. The reset device is 0.15/0.5 um, the shortest the pixel allows, for the smallest release
kick.

Without the 2.1 fF MIM from sel, the follower's kick when sel falls left pix 20 to 24 mV above vrst,
and at 1.08 V and 105 C, where the off reset device still conducts, that kick relaxed by 20 to 23 mV
in a frame (ff_hot_low). The smallest MIM is too large to take the kick back, so sel and pix run
side by side on Metal2 for about 15 um, 1.5 fF, modelled as a wire capacitance. The kick is then
within a few mV of zero at every corner, and the off reset device carries almost nothing. The
variants, each run with the pins, at ff_hot and at the ff_hot_low crossing (1.08 V, 105 C), at 2 and
100 ns edges (``signoff sim`` on a copy of the project, schematic pixel):

===============================================================  ===============  ===============
Variant                                                          ff_hot           ff_hot_low
===============================================================  ===============  ===============
0.15/3 um, n-well on vdd, 2.1 fF MIM from sel                    45.3, 47.7 mV
0.15/3 um, n-well 100 mV above vrst, 2.1 fF MIM from sel         21.0, 24.3 mV
0.15/0.5 um, n-well 100 mV above vrst, 2.1 fF MIM from sel       27.5, 28.5 mV
0.15/0.5 um, n-well 20 mV above vrst, MIM, 5 um MIM on pix       9.5, 9.8 mV
0.15/3 um, n-well 20 mV above vrst, MIM, 5 um MIM on pix         7.2, 8.0 mV
0.15/0.5 um, well 50 mV above, 5 um MIM on pix, nothing from sel 6.5, 6.9 mV      23.3, 20.7 mV
0.15/3 um, well 50 mV above, 5 um MIM on pix, nothing from sel   2.7, 3.7 mV      24.3, 18.3 mV
0.15/0.5 um, well 50 mV above, 5 um MIM, 1.0 fF from sel         8.9, 9.2 mV      9.1, 6.5 mV
0.15/0.5 um, well 50 mV above, 5 um MIM, 1.5 fF from sel         9.9, 10.2 mV     2.2, 0.4 mV
0.15/0.5 um, well 20 mV above, 6 um MIM, 1.5 fF from sel         6.7, 7.0 mV      2.2, 0.1 mV
0.15/0.5 um, well 30 mV above, 6 um MIM, 1.5 fF from sel (kept)  7.2, 7.5 mV      2.0, 0.02 mV
0.15/0.5 um, well 30 mV above, 7 um MIM, 1.5 fF from sel         6.0, 6.2 mV      1.6, 0.0 mV
===============================================================  ===============  ===============

A well 20 mV above vrst leaks a little less but leaves pix only 16.4 mV below it at ff_hot, so the kept step is 30 mV, which leaves 26.4 mV (pixel bench, ``signoff sim`` on a copy). A well on vrst itself, with no step, would have no junction leakage, but the release kick leaves pix
a few mV above it, so the pixel_well row, which measures against the well's own net, would fail.
Over 20 mismatch samples at ff_hot the kept pixel gives 7.05 to 7.69 mV (sigma 0.13 mV), because
the off reset device carries almost nothing and its threshold no longer sets the level (pixel_frame
bench, ``signoff sim``). At the ten crossings it gives at most 6.97 mV (ff_wcs), and pix stays at
least 23.3 mV below the well (ff_hot_low), at both edge ends (``make crossings``).

The larger node scales every photocurrent of the benches by 3.09, so that the settle bench's full
step stays 200 mV and the inl bench's steps stay 25 mV (the settle bench's step at tt was 161.7 mV
with the 2.5 scaling of a first 5 um MIM). The kick at the release is smaller on the larger node, so
settling from the reset's falling edge is 712.6 to 737.7 ns at the three corners, against 933 to 960
ns with the 0.15/3 um device (settle bench, ``signoff sim``, extracted core).

Active power with the rail
--------------------------
The rhigh divider drew 12.5 uA, about 15 uW at tt, and the documents still gave 76.1 uW from the
run before it. With the reset level on a pin the divider is gone, and the power bench adds what the
vrst and vwell pins deliver to both of its figures. The active power is 73.3 uW at tt, and the
pins deliver less than 0.1 nW of it. The power-down current is 0.530 uA at ff_hot (power bench,
whole run on a248d70, extracted core).

CI time
-------
The last landing's CI took 85 minutes of the 120 that a run may take. The column bench's chgtol of
0.1 fC, which only the sf crossing needs, doubled its runs at every corner and in the comparator
fault, so it moved into the crossings' configuration. A whole run of ``make test`` on a248d70 in
the work tree then still spent 80.6 minutes in the column configuration's benches alone, with
crossings running beside it for part of the time. Most of it was the dose bench: 63 runs of about
5 minutes, each trimming and reading the column twice, undosed and dosed (38 minutes of the run's
wall time), then the trim bench's 60 runs (17 minutes) and the drift bench's. Three changes followed:

- A mismatch sample of the dose bench serves only the offset row, which needs the dosed column
  alone, so it now trims and reads only that one. The three runs without mismatch still read both
  columns for the gain shift.
- The search decks no longer set chgtol at 0.1 fC, which made each about half as long again
  (16.7 s against 11.2 s for one step deck, bench-top). A deck that stops on its step size is run
  again with it, and the bench says so.
- ``make test`` runs the drawn core's configuration beside the column's.
- The swapped-comparator fault reran the wake row, three column runs of about 13 minutes that
  signoff ran after every bench, and it now aims at a row of its own on the trim bench's run without
  mismatch (offset_trimmed_nominal, 2 mV), a few minutes a corner.

The clean-clone run of ``.ci/run`` on 2c2ae3b, with these changes, took 73 minutes on 8 cores (521
CPU minutes) and gave the same figures as the whole run on a248d70. The trim bench took 19 minutes of
wall time and the dose bench 21. The column configuration ended with ``SIGNOFF OPEN``, with only
noise_margin failing, and the drawn core's with ``SIGNOFF PASS``. The comparator fault was caught
by offset_trimmed_nominal at 8.9 to 10.9 mV.

The runs that came last in that run were the column at ss, -40 C and 1.32 V (wake_cold_high) and
the three wake_rows runs, about 13 minutes each, because signoff starts the runs of the rows in the
order of the configuration, and the rows of the project's own come after the locked ones. Moving
those rows to the front of the project's own rows would let them start with the drift bench's
samples. That change was not made, because it could not be run again on a clean clone within the
time left.
