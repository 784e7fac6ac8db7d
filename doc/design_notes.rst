Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix that was
made. Every figure is from the schematics. Where a bench is named, the figure comes from
``signoff sim`` or the whole run on that bench. Figures marked bench-top come from standalone
ngspice runs of the cells during design, which are not committed.

Changes to the architecture
---------------------------
The block names, bench names and figure names are kept. These parts differ from the first
architecture, each for the reason given in its own note or here:

- Cs is 1.1 pF, a charge gain of 2.2 (follower gain of 0.82).
- The OTA's folding sources carry 12 uA each (folding node collapse).
- The sink carries 20 uA and has a stacked power-down switch (dose gain shift, power-down current).
- The DAC's reference is 1.44 uA, 32 units of 45 nA, so one step is about 0.65 mV at tt and the
  range still covers the raw offset at ss_cold.
- soacol_column has a col pin, where the other rows of the column attach, and its iref pin is vbn.
- The controller is instantiated inside soacol_column as soacol_ctrl. A bench includes one of two
  views: the co-simulated RTL (spice/soacol_ctrl_cosim.spice) or the synthesised kit cells
  (build/ctrl/soacol_ctrl_cells.spice).
- The hand-over is a kit flip-flop clocked by phi1 in the always-on logic, so the controller can stop
  its clock at done. Its output is the ready pin.
- phi2 keeps Cs on the column line between the reset and the next stage's sample. Cs is off the
  line between rows.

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

Pixel kick and drift after reset
--------------------------------
With 2 ns reset edges the PMOS reset left pix 30 mV above vdd, and pix then drifted back by leakage
(0.3 mV/us at tt bench-top, several mV/us at ff_hot on the column bench). The output followed, so a plain 0.1 % settling figure
never closed. The reset device was narrowed to 0.3 um, and the wake figure is timed on the output
following its own pixel (``tracking_time`` in the post step), so the pixel's dark drift is not taken
for amplifier settling.

Photodiode model
----------------
The kit's dantenna diode used as the photodiode leaked about 150 pA at tt (bench-top) and discharged pix by
several mV per microsecond. The benches model the photodiode as a 30 fF MIM capacitor with a
photocurrent source.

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
The first power run gave 1.76 uA at ff_hot against 1 uA (power bench, schematic). Separate supplies
on each block showed 0.99 uA in the pixel, 0.38 uA in the always-on kit cells, 0.24 uA in the
amplifier and 0.05 uA in the comparator. The row driver keeps toggling sel in power-down, so the
pixel's follower drove the column line and the sink's off current (32 um at Vgs = 0) carried it to
ground. A second NMOS (32/0.5 um, gate pd_n) now sits under the sink, so two off devices are stacked
in power-down. The current fell to 1.17 uA, still above the limit: the pixel still gives 0.41 uA
while sel is high, because the column line's junction leakage (256 select devices) must be fed, and
the always-on kit cells give 0.38 uA. A third run, with the row driver idle in power-down (sel low,
rst_n high), gave 1.02 uA at ff_hot, so the row driver's activity is not the main cause. The power
bench keeps the rows running in power-down, and the row stays in ``signoff/pending``. The next
candidates are the always-on cells (22 kit cells on vdd) and the amplifier's off leakage.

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
