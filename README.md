# Soacol

Soacol is a radiation-tolerant pixel column macro on IHP SG13G2 (1.2 V sg13_lv devices) for the
image sensors of nuclear-plant inspection cameras. It reads a 3T pixel through a long-channel column
sink and a double-sampling switched-capacitor amplifier, and drives the next stage's 1 pF. At every
wake a SystemVerilog controller trims the amplifier's offset with a 5-bit PMOS current DAC against a
StrongARM comparator, so offset drift from total dose is removed in the field. No NMOS diffusion
touches the integrating node: the pixel reset is PMOS, onto a reset level vrst that the row's
reference drives on a pin, in an n-well on a second pin, vwell, 30 mV above it. Every bias mirror
node carries MOS capacitance, and vrst carries 5 pF of MIM in each column, because a MOS capacitor
there would leak at 105 C.

```
 vdd  rst_n  sel                                  phi1 phi2 (row timing)
  |     |     |                                      |    |
+-v-----v-----v-+   col    +-------------------------v----v--------+   out
| soacol_pixel  |---+----->| soacol_sc: Cs 1.1 pF, Cf 0.5 pF       |----+----> 1 pF
| PMOS to vrst  |   |      |   +-----------------------+           |    |
| NMOS SF, sel  |   |      |   | soacol_ota            |<-fold_a/b-+    |
+---------------+   |      |   | folded cascode        |  soacol_dac    |
  pix (PD model)    |      +---+-----------------------+-----------+    |
                    |                 ^ vbn            ^ trim[4:0]       |
              +-----v------+          |                |                 |
 iref ------->| soacol_sink |--vbn----+     +----------+--+  comp  +-----v-------+
 pd   ------->| bias, sink  |               | soacol_ctrl |<-------| soacol_comp |<- vref
              +-------------+               | vddc domain |-strobe->  StrongARM |
                    soacol_header --vddc--> +-------------+        +-------------+
```

## Ports of soacol_column

| Port | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.2 V supply (1.08 to 1.32 V) and ground |
| iref | input | 5 uA bias current from a source on vdd. A PMOS switch opens it in power-down, so no current enters then |
| vref | input | 0.75 V, amplifier reset level and comparator threshold. The trim was verified with vref fed through 50 Ohm for each column, which a reference shared by the row's columns must hold at the strobe (with decoupling, for example). Shared like vrst without decoupling, it leaves the trimmed offset above 2 mV |
| vrst | input | 0.95 V pixel reset level from the row's reference (at most 100 Ohm for 256 columns, 20 nV/rtHz), driven in power-down too |
| vwell | input | vrst + 30 mV, n-well of the pixel's reset device, from the same reference; it carries only junction current |
| pd | input | power-down, active high. It must be high while vdd ramps |
| clk | input | controller clock, 10 MHz with a 50 % duty cycle, may keep running in power-down |
| rst_n, sel | input | pixel reset (active low) and row select, edges of 2 to 100 ns |
| phi1, phi2 | input | amplifier reset with the signal sample, then amplify. Cs is on the line only while one of them is high |
| pix | inout | integrating node, where the photodiode attaches |
| col | inout | column line, where the other 255 rows of the column attach |
| out | output | column output into the next stage (1 pF) |
| ready | output | high from the hand-over, when the column is released, at the first rising phi1 after arm and no earlier than done |

## Timing

A row takes 4 us: phi1 (0 to 1.0 us) resets the amplifier and samples the signal level on Cs,
rst_n pulses low from 1.7 to 2.2 us, and out falls from vref by 2.2 A_sf (V_reset - V_signal)
during phi2 (1.1 to 3.6 us). The next stage samples out from 3.2 us, 1 us after rst_n rises, until
phi2 falls. The pixel resets to vrst, and the edges of rst_n and sel leave pix below vwell, the
well of its reset device. sel may stay high through the whole row. The row driver may keep running
in power-down, but the first frame after ready must be discarded: a row is valid once its previous
reset came after ready, which is the first row of the second frame after ready.

From a falling pd the controller waits 2 clocks for its synchronised reset, 6 clocks for the bias
nodes, and 20 clocks for the five search steps (2 preset and 1.5 integrate clocks each, the
comparator strobed on the falling edge of the last). done then rises at most 2.8 us after pd falls,
and the controller stops its own clock. It raises arm 6 clocks before done, and the column is
handed back to phi1 and phi2 at the first rising phi1 after arm, no earlier than done. A phi1 that
rises in the 0.6 us before done is handed over at done with at least 0.4 us of its reset phase
left, so the worst row phase, phi1 rising just before arm, waits 3.4 us after done. The column
bench runs at that phase, with pd falling just after a rising clock edge.

| Step | Clocks | Time after pd falls, at most |
| --- | --- | --- |
| reset synchroniser | 2 | 0.2 us |
| bias wait | 6 | 0.8 us |
| search, 5 steps | 20 | 2.8 us (done), arm 0.6 us earlier |
| hand-over at the first rising phi1 after arm | up to 34 | 6.2 us (ready) |
| first row settled | | 8.73 us (column bench) |
| first row's sample window | | 9.4 to 9.8 us |

A code found at one temperature holds the offset within 2 mV over a change of at least 60 C (the
drift bench's trim_tolerance row). Cycle pd to trim again once the die temperature has moved by
more than 60 C since the last wake.

## Results

Every figure below is from the clean-clone run of `.ci/run` on commit ed3df35 (46 minutes on 8
cores). The commits after ed3df35 change only documents and the crossings record. The run executes `signoff run` on both configurations at tt,
ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 105 C). The amplifier core (soacol_ota,
soacol_sc, soacol_dac) is simulated from its extracted layout in every bench, and the pixel, sink,
comparator, header and the always-on kit cells from their schematics, so each figure is marked
extracted core. The model figures come from soacol/model.py with parameters from block
simulations at the same corner. soacol ended with `SIGNOFF OPEN`, with only the pending row noise_margin failing, and
soacol_core with `SIGNOFF PASS`. The rows from 'Wake at ss, -40 C' down are the project's own.

| Row | Limit | Figure (worst) | Corner | Source | Status |
| --- | --- | --- | --- | --- | --- |
| Column gain, typical | 1.65 to 2.0 V/V | 1.778 | tt | column bench, extracted core | met |
| Column gain, every corner | 1.55 to 2.05 V/V | 1.768 to 1.778 | all | column bench, extracted core | met |
| Wake, power-down to the first settled row at the worst row phase | 10 us | 8.644 us | ff_hot | column bench, extracted core | met |
| Phase margin, amplify phase | 60 deg | 89.0 deg | ff_hot | loop bench, extracted core | met |
| Readout noise, .noise estimate plus kT/C, reset level pin counted | 600 uV | 564.0 uV | ff_hot | noise bench, extracted core | met |
| Linear range (INL within 1 %) | 200 mV | 285.1 mV | ss_cold | inl bench, extracted core | met |
| INL over 200 mV | 1 % | 0.037 % | ss_cold | inl bench, extracted core | met |
| Offset after trim, 20 samples | 2 mV | 1.407 mV | tt | trim bench, extracted core | met |
| Offset before trim, 20 samples (reported) | none | 5.71 mV | | trim bench, extracted core | reported |
| Settling to 0.1 % into 1 pF | 1000 ns | 737.7 ns | ff_hot | settle bench, extracted core | met |
| Active power, pins counted | 100 uW | 73.3 uW | tt | power bench, extracted core | met |
| Power-down current, pins counted | 1 uA | 0.604 uA | ff_hot | power bench, extracted core | met |
| Offset after recalibration under dose, 20 samples | 2 mV | 1.540 mV | tt | dose bench, extracted core | met |
| Gain shift under dose | 1 % | 0.912 % | ss_cold | dose bench, extracted core | met |
| Model against transistors, column gain | 2 % | 0.574 % | ff_hot | model bench, model and extracted core | met |
| Strike recovery (stretch) | 500 ns | 484.6 ns | ff_hot | strike bench, extracted core | met |
| Fixed-pattern noise after trim, 256 model columns (stretch) | 0.5 mV | 0.459 mV | ff_hot | model bench, model | met |
| Controller testbench, failed checks | 0 | 0 | | logic bench, Icarus | met |
| Controller outputs unknown after reset | 0 | 0 | | logic bench, Icarus | met |
| Controller setup slack, slow and fast, 5 % derate | 0 ns | 28.98 ns | | flow bench, routed | met |
| Controller hold slack, slow and fast, 5 % derate | 0 ns | 0.113 ns | | flow bench, routed | met |
| Controller routing violations | 0 | 0 | | flow bench, routed | met |
| Settling of the amplifier core alone into 1 pF | 1000 ns | 639.8 ns | ss_cold | settle bench of soacol_core, extracted | met |
| Offset with the code trimmed at the other temperature limit, 20 samples | 2 mV | 1.506 mV | tt | drift bench, extracted core | met |
| Temperature change that a code found at 27 C tolerates, 20 samples | 60 C | 67 C (the whole range) | tt | drift bench, extracted core | met |
| Wake at ss, -40 C and 1.32 V | 10 us | 8.595 us | ss_cold at 1.32 V | column bench, extracted core | met |
| Wake to the end of the first released row's sample window (phi2 falling) | 10 us | 9.791 us | all | column bench, extracted core | met |
| Wake at ss, 105 C and 1.08 V | 10 us | 8.730 us | ss_cold at 105 C | column bench, extracted core | met |
| Sample window's end at ss, 105 C and 1.08 V | 10 us | 9.791 us | ss_cold at 105 C | column bench, extracted core | met |
| Offset after trim without mismatch | 2 mV | 0.497 mV | ss_cold | trim bench, extracted core | met |
| Readout noise, 10 % margin | 540 uV | 564.0 uV | ff_hot | noise bench, extracted core | pending |
| Pixel below its reset device's well after reset, 2 and 100 ns edges | 0 mV | 26.4 mV | ff_hot, 2 ns | pixel bench, schematic | met |
| Dark pixel drift over 10 us, 2 and 100 ns edges | 5 mV | 0.64 mV | ss_cold, 100 ns | pixel bench, schematic | met |
| Pixel's own dark level over a frame, 2 and 100 ns edges | 10 mV | 7.47 mV | ff_hot, 100 ns | pixel_frame bench, schematic | met |
| The same over 20 mismatch samples, 2 and 100 ns edges | 10 mV | 7.69 mV | ff_hot, 100 ns | pixel_frame bench, schematic | met |
| Pixel below its well while its row is reset in power-down | 0 mV | 8.9 mV | tt | wake_rows bench, extracted core | met |
| Second frame after a wake, row reset in power-down | 0.37 mV | 0.0101 mV | ss_cold | wake_rows bench, extracted core | met |
| Output error for a 10 mV step of vdd between a row's reset and read | 2 mV | 0.66 mV | ff_hot | supply bench, extracted core | met |
| Settling, 10 % margin | 900 ns | 737.7 ns | ff_hot | settle bench, extracted core | met |
| Active power, 10 % margin | 90 uW | 73.3 uW | tt | power bench, extracted core | met |
| ready below vdd/2 after a release and a two-clock power-down, until the hand-over (margin) | 0 mV | 539.6 mV | ss_cold | rewake bench, extracted core | met |
| Hand-over flop's output below vdd/2 over the same window (margin) | 0 mV | 535.0 mV | ss_cold | rewake bench, extracted core | met |
| Row handed over at done with 0.41 us of phi1 left, against the next row's transfer | 0.37 mV | 0.0081 mV | tt | rewake bench, extracted core | met |

The four planted faults (comparator inputs swapped, pixel follower drawn 5 um long, comparator sense
inverted in the controller, a substrate tie of soacol_sc cut short in its layout) were each caught in that run by the row
they aim at (offset_trimmed_nominal, model_gain, logic_bench and DRC). The comparator fault gave
8.9 to 10.9 mV after trim against 2 mV, and the inverted sense 20,193 failed checks.

At the ten crossings of the ranges (`make crossings`, outside CI) settling is 847.6 ns at most
(ss_hot_low), the pixel's dark level over a frame 6.97 mV at most (ff_wcs), pix at least 23.3 mV
below its well (ff_hot_low), the supply-step error 0.68 mV at most (fs_cold_high), the readout
noise 559.1 uV at most (fs_hot_low) and the phase margin 88.2 deg at least (ff_cold_high). With the
present wake the first released row settles 8.730 us after pd at most (ss_hot_low), its sample
window ends 9.791 us after pd at every crossing, the trim without mismatch leaves 0.535 mV at most
(fs_cold_high), ready keeps at least 539.6 mV below vdd/2 through a second wake, and a row handed
over at done follows the next row's transfer within 0.068 mV (sf_hot_low). The inl bench has not
been run at the crossings since the reset level pins and the new pixel, and its record in
`doc/crossings.csv` is older.

The clean-clone run took 46 minutes on 8 cores (real time of `.ci/run`). Most of it is spent on the
column configuration's mismatch benches (trim, dose and drift, 20 samples each) and on the whole
column runs of the column, rewake, wake_rows and power benches. The power bench runs its wake deck
only at tt, the corner of the active-power rows. The drawn core's configuration runs beside it and
takes about 2 minutes.

The active power is taken with the co-simulated controller, which draws no current once it has
stopped, because the controller on transistors stops ngspice inside the column (see the design
notes and `signoff/pending`). Both power figures add what the vrst and vwell pins deliver, which is
below 0.1 nW. The datasheet, `doc/datasheet.rst`, gives the ports, the timing, the reset level pins,
the production trim procedure and the known limits. The wake figure is timed from the falling pd to
the first released row whose output follows its pixel within 0.37 mV (0.1 % of the 370 mV span),
and it is given only when the offset read after the wake is within 2 mV and ready rose in that
row's phi1. The sample figure is the end of that row's sample window (phi2 falling), given only when
out has settled by the window's start. The column bench unbalances the amplifier by 0.35 uA drawn
from out for that purpose. The shorter search integration of the present wake raised the worst
trimmed offset from 0.882 to 1.407 mV and under dose from 1.153 to 1.540 mV (design notes, wake with
the datasheet's row timing). The trim_tolerance row holds a
change of at least 60 C, which is the condition for cycling pd that the timing section gives.

## Drawn core

soacol_ota, soacol_sc and soacol_dac are drawn in Magic Tcl from the kit's device generators
(layout/) and every column bench simulates them as extracted. Their configuration,
`signoff/soacol_core.toml`, holds them to zero DRC errors, an LVS match and the settling row on the
extracted cells. `scripts/check_rules.py` measures LU.b and the wide-metal spacing rules on the
same GDS files. The pictures are made by `scripts/layout_png.py` from the built layouts.

| soacol_ota (39.0 x 44.2 um) | soacol_sc (88.6 x 59.2 um) | soacol_dac (62.3 x 25.3 um) |
| --- | --- | --- |
| ![soacol_ota](doc/layout_soacol_ota.png) | ![soacol_sc](doc/layout_soacol_sc.png) | ![soacol_dac](doc/layout_soacol_dac.png) |

## Use

Build everything and run the column bench (wake, trim and two rows, typical corner):

    make sim

Run the whole check that CI runs (build, unit tests, the layout rule script, `signoff run` on both
configurations, and the pending list):

    make test

Run each block's shortest bench at the crossings of the ranges that the three corners leave out
(outside CI, two runs at a time unless `--jobs` says more, several hours, most of it the column and
rewake benches, because the crossings set a charge tolerance of 0.1 fC that the sf crossing needs).
The record goes to `doc/crossings.csv`, and `--only` and `--corners` pick benches and crossings:

    make crossings
    python3 scripts/crossings.py --only column --corners sf_cold_high

Record the model's full transfer and its trim over 1,000 columns (outside CI, a model bench run at
tt each). The records go to `doc/model_transfer.csv` and `doc/model_trim.csv`, failures too:

    make model-transfer
    make model-trim

Place, route and time the controller with the stock OpenROAD flow (the flow bench runs the same
script in CI):

    make flow

Simulate afresh and draw the datasheet's plots into `doc/` (outside CI, about 20 minutes):

    make datasheet-plots

The project needs the sign-off command `signoff` (on PATH on this machine), with xschem, ngspice,
Icarus Verilog, Yosys, Magic, netgen, KLayout with its Python module, OpenROAD with the stock
OpenROAD-flow-scripts under `FLOW_HOME`, and the IHP SG13G2 PDK under `PDK_ROOT`. The unit tests
need pytest and numpy, and the datasheet's plots matplotlib. Only a run whose last line is
`SIGNOFF PASS` is signed off. Until the items in `signoff/pending` are closed the run ends with
`SIGNOFF OPEN`. The Makefile makes its own virtual environment under `build/venv` with the system's
python3 and installs the Python packages into it, because a stock machine's system Python refuses
pip. Every recipe, and every bench script that signoff starts, runs with it, so `make sim` and
`make test` work in a fresh clone as they are (python3-venv must be installed). `.ci/run` installs
make and python3-venv and calls `make test`.

## Layout of the project

| Folder | Contents |
| --- | --- |
| cells | leaf cells, xschem schematics and symbols |
| layout | Magic Tcl scripts of the drawn core cells |
| spice | soacol_amp, soacol_column and the controller's co-simulation view |
| rtl | the controller, and its one-vector wrapper for co-simulation |
| benches | ngspice testbenches, the trim, dose, drift, power and model command benches, and the controller's Icarus testbenches (benches/logic) |
| soacol | measurement code used by the benches' post steps, and the column model |
| scripts | controller synthesis and netlist writer, layout rule check, layout pictures, crossings, model records, datasheet plots |
| flow | the controller's OpenROAD flow settings, constraints and script |
| signoff | the configurations, the locked limits and the pending list |
| crossings | the configuration of the crossing runs |
| tests | unit tests, and the planted faults under tests/faults |
| doc | datasheet with its plots, design notes, design review, crossings and model records, layout pictures |
