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
- The sink carries 20 uA and has a stacked power-down switch (dose gain shift, power-down current).
- The DAC's reference is 1.44 uA, 32 units of 45 nA, so one step is about 0.65 mV at tt and the
  range still covers the raw offset at ss_cold.
- soacol_column has a col pin, where the other rows of the column attach.
- The controller is instantiated inside soacol_column as soacol_ctrl. A bench includes one of two
  views: the co-simulated RTL (spice/soacol_ctrl_cosim.spice) or the synthesised kit cells
  (build/ctrl/soacol_ctrl_cells.spice).
- The hand-over is a kit flip-flop clocked by phi1, so the controller can stop its clock at done.
  Its output is the ready pin.
- phi2 keeps Cs on the column line between the reset and the next stage's sample. Cs is off the
  line between rows.
- The iref pin enters the reference diode through a PMOS switch that opens in power-down. The sink
  cell also makes the pixel reset rail vrst.
- The pixel's reset PMOS resets pix to vrst, about 130 mV below vdd, not to vdd (pixel reset above
  the well).
- The wake takes 2 synchroniser clocks, 9 bias clocks and 5 search steps of 4 clocks (1 preset,
  2 integrate, 1 strobe), so done comes 3.05 us after pd falls (wake at the worst row phase).
- Only the clock gate, the pd inverter and the reset synchroniser stay on vdd in power-down. The
  controller's clock gate, the hand-over flop, the phase gates and the ready buffer sit on vddc,
  and each of their outputs that reaches the vdd domain has one NMOS clamp to vss.
- soacol_ota, soacol_sc and soacol_dac are drawn in Magic and simulated after extraction. Cs and Cf
  are 11 and 5 units of 100 fF, and each DAC unit is its own 0.5/4 um device.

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
across it, so vrst carries 1 pF of MIM to vdd instead. The reset device is 0.15/1 um, which keeps its
off current low while pix sits above vrst.

The pixel bench reads the margin below vdd and the dark drift over 10 us unselected: 82 mV and
0.87 mV at tt, 70 mV and 2.1 mV at ss_cold, 79 mV and 3.1 mV at ff_hot. The remaining drift at tt is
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

Simulator traps
---------------
- A MOS capacitor whose drain, source and bulk all sit on node 0 showed only its overlap capacitance.
  Every bench feeds vss from a 0 V source, so no device terminal lands on node 0.
- ``.ic`` on pix made ngspice crash. The benches start with the pixel in reset instead.
- The column's operating point in power-down failed on floating nodes (nan on the OTA's mirror node).
  The configuration sets ``rshunt=1e12``, which adds 1 pA per volt from each node to ground. A supply
  ramp from 0 V with ``uic`` did not finish 1.5 us in 10 minutes.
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
mismatch). The 255 other rows' leakage (7.65 uA) halves the follower current and moves its gain.
The sink now carries 20 uA (four reference units), and the shift is 0.76 % at tt on the same bench.

Controller on transistors through the wake
------------------------------------------
The synthesised controller (92 kit cells, 17 flip-flops) behind its header stops ngspice with
"timestep too small" at 3.35 us, the second counting edge after its reset is released, at every
option tried (gear and trap, reltol 1e-3, gmin and abstol, a 0.5 ns step, a slow pd edge, no rshunt).
The same failure was seen on the controller alone with its comparator input held low. The power
bench therefore takes the power-down current with the controller on transistors (its header off,
clk running), and the active power from a wake with the co-simulated controller, which draws no
current. The stopped controller's own leakage (about 15 nA at tt on transistors, from a bench-top run of the
controller alone) is left out of the active figure, and the case stays in ``signoff/pending``.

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
  cut device is now 8/0.5 um instead of 32/0.5 um (7 mV drop at 20 uA), which took the line's
  leakage from 0.30 to 0.11 uA with the line at 1 V (bench-top, sink alone).
- The select device has the line on its two inner drains, which are smaller than its three outer
  sources.

A split of the power bench's power-down deck by supply (bench-top, ff_hot) gave 9 nA in the header
and controller, 101 nA in the four always-on kit cells, 149 nA into the pixel and line, 31 nA in the
sink, 192 nA in the amplifier and 54 nA in the comparator. The reference current no longer flows
in power-down, and its pin is counted, because every bench now feeds iref from a PMOS mirror on vdd.

Comparator latch loading
------------------------
Driving the NAND latch straight from the StrongARM outputs loaded the two sides differently with the
latch state and gave 7 mV of systematic offset (bench-top). Two inverters on each side now drive the latch, and
the systematic offset is below 0.1 mV (bench-top, tt, no mismatch).

Open misses
-----------
These are recorded in ``signoff/pending`` with their best figures:

- A code found at one temperature limit and read at the other leaves up to 3.5 mV (drift bench,
  schematic, 20 samples at tt, 6 above 2 mV). The trim corrects by a current, and the input pair's gm
  falls as temperature rises, so the correction does not track the threshold offset.
- The strike recovery is 634 to 731 ns over the three corners against 500 ns (strike bench,
  schematic, worst at ff_hot). vbn dips by about 0.2 V and recovers through the 5 pF.
