Design review
=============

The column's architecture was reviewed before design work, and again later against the
specification. Each case below held for the architecture as first set out. The last column names the bench
or run that covers it, or says that the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - With pd high and clk running at ff_hot, a controller on vdd draws about 8 uA of clock power
       plus its leakage, and a co-simulated controller hides it
     - high
     - The controller sits in its own vddc domain behind a stacked PMOS header, with an always-on
       clock gate, output clamps and a two-flop synchroniser. It stops its own clock after the trim
     - power bench at every corner with the synthesised controller as kit cells (0.60 uA at
       ff_hot, see the repair below)
   * - Wake counted to ready, and a hand-over in the middle of a row corrupts the first row
     - high
     - Steps of 9 clocks (5 since the review of the first cut), hand-over at the first rising phi1
       after done, wake timed to the first released row settled
     - column bench, which hands over inside a row and prints wake_us
   * - The search truncates, and the comparator was budgeted at one sigma
     - medium
     - A fixed unit on trim_b was meant to round the search to half a step. It only moves the zero
       of net imbalance to code 16, and the search still keeps the largest code that does not
       over-correct, so the residual lies within one step (0.5 to 0.7 mV) on one side (model bench,
       controller bench). The comparator's offset sigma is 2.6 mV (20 seeds at tt in a standalone
       run, not a committed bench) and is divided by the open-loop gain of the integration
     - trim bench, 20 mismatch samples at three corners
   * - Row edges during cal reach the summing node through Cs
     - medium
     - Cs's line plate is parked on vref during cal, and the switches at vref are transmission gates
     - column bench, which toggles sel and rst_n throughout the trim
   * - The dose leakage of 255 rows has no return path in power-down
     - medium
     - The injected leakage is I_leak tanh(Vds / 50 mV)
     - dose bench, which prints the line's margin to the rails in power-down
   * - The select device in triode breaks INL and the dose gain
     - high
     - Select device 12 times the follower's W/L, 4 mV drop at ff_hot
     - inl bench at ss_cold, dose bench
   * - The DAC's PMOS bias cannot start within the bias wait
     - high
     - 1.44 uA reference with 0.3 pF on vbd
     - column bench, which prints each bias node's settled time (up to 0.89 us after pd falls, against
       a wait that ends at 1.05 us)
   * - Cascode biases with 10 pF miss the bias wait
     - medium
     - 0.4 pF on each cascode bias, MOS capacitance on vbn only (1.25 pF since the strike repair)
     - as above
   * - A controller with no reset but pd, and pd released near a clock edge
     - medium
     - Reset asserted by pd and released by a two-flop synchroniser, unused states return to the wait
     - column bench, the controller's Icarus reset test from random states and its testbench with
       pd asserted in every state and released at a clock edge (logic bench)
   * - 10 pF on vbn makes the strike recovery too slow
     - low
     - 5 pF on vbn, then 1.25 pF after the strike bench gave 734 ns at ff_hot
     - strike bench at three corners
   * - The noise estimate missed the OTA noise frozen at the end of reset
     - low
     - A second .noise run in the reset set-up, referred by (Cs + Cin) / Cf
     - noise bench
   * - A code trimmed at one temperature no longer holds 2 mV at the other, because the DAC corrects
       by a current and gm falls with temperature
     - medium
     - A trim run that keeps the code from one temperature limit and reads at the other, and a
       datasheet limit on the temperature change between wakes
     - drift bench, 20 samples at tt, with the repair below
   * - The wake row passes with the column left uncalibrated, for example with the comparator's sign
       reversed
     - high
     - The column bench unbalances the input pair by 4 mV (positive at tt and ff_hot, negative at
       ss_cold), reads the offset after the wake and gives no wake figure above 2 mV
     - column bench
   * - The offset benches miss the reset switch's charge injection, because they read with the
       switch closed
     - medium
     - The trim and dose benches also read out minus vref late in the amplify phase with the pixel
       held, and report the larger magnitude
     - trim and dose benches

Review of the first cut
-----------------------

The first cut was read as netlists, benches and waveforms, and the wake was simulated again with
the rows moved. Each case below was repaired in the next revision. The covering run is named in
the last column.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - phi1 rises just before done, so the hand-over waits a whole row: wake 12.84 us at ss_cold
     - high
     - The bias wait is 9 clocks (the slowest bias node settles in 0.89 us) and each search step is 5
       clocks (2 preset, 2 integrate, 1 strobe), so done comes 3.55 us after pd falls. One preset
       clock failed at ss, -40 C and 1.32 V
     - column bench, with phi1 rising 30 ns before done at every corner, and at the crossings
   * - The iref pin is shorted to vss in power-down, so 5 uA flows that i(vdd) does not see
     - high
     - A PMOS switch (gate pd) now sits between the iref pin and the reference diode. Every bench
       feeds iref from a PMOS mirror on vdd, so the power-down figure holds it
     - power bench
   * - Power-down current at ff_hot is 1.17 uA against 1 uA
     - high
     - Controller outputs, phase gates, hand-over flop and ready buffer sit on vddc behind single
       NMOS clamps, the sink's stacked cut device is 8 um, and the select device has the line on its
       inner drains
     - power bench, breakdown in the design notes
   * - After reset, pix sits up to 60 mV above vdd, its reset PMOS drain forward-biased, and a dark
       pixel falls 7.7 mV within a row at ff_hot
     - high
     - The reset PMOS (0.15/1 um) resets pix to a rail vrst about 130 mV below vdd, set by 1.25 uA in
       a 120 kOhm rppd resistor with 1 pF of MIM. The offset benches read the dark row from the
       photodiode model
     - pixel bench (rows pixel_well and pixel_drift) at every corner
   * - A code found at one temperature limit leaves 3.58 mV at the other
     - medium
     - The DAC's reference now follows the input pair's gm through a short-channel diode, and a fixed
       current cancels the OTA's own imbalance. A row holds the temperature change that a code found
       at 27 C tolerates
     - drift bench (rows trim_drift and trim_tolerance)
   * - The leaf schematics have no wires
     - medium
     - soacol_ota, soacol_sc and soacol_dac are redrawn with wires. Their netlists were compared device
       by device with the earlier ones and are equal apart from names, finger counts (ota) and unit
       counts (sc, dac). soacol_pixel, soacol_sink, soacol_comp and soacol_header followed, and their
       netlists are identical to the earlier ones
     - LVS of the drawn core in soacol_core, and the benches of the other four cells
   * - Stray logs in the project's root
     - low
     - Removed
     - none needed
   * - The controller on transistors stops ngspice with 'timestep too small' at a clock edge
     - medium
     - The generated netlist has one driver on every net, no open input and the kit's pin order, and
       equals Yosys's own netlist with its pins matched by name. Alone on a plain supply the
       controller runs with Newton's current test at 100 pA, but inside the column it still stops
       at the first clock edges after pd falls. The active power therefore comes from the
       co-simulated controller, and the case is listed in signoff/pending
     - power bench, and the design notes' record of the runs
   * - The trim search was said to round, but it truncates
     - low
     - Recorded with its figure (residual within one step on one side). The offset rows hold
     - model bench (fpn) and trim bench

Review of the landed column
---------------------------

The landed column was read again as a camera uses it, with the benches' set-ups changed where a
case needed a figure. The last column names the run that covers each repair.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Each pixel reset freezes the noise of vrst on pix, and the noise estimate left it out. With
       the first rail (a 1.25 uA mirror into 120 kOhm of rppd, 1 pF) the noise bench gives 670 uV
       at ff_hot against 600 uV
     - high
     - vrst comes from a divider of two rhigh arms with 5 pF of MIM, so it carries its kT/C alone.
       The noise bench counts the rail's frozen noise (sqrt(2) times the column gain, 1 kHz to
       1 GHz) and prints its kT/C floor. The 10 % margin (540 uV) is not met, because the
       amplifier alone gives 563 uV at ff_hot. It stays pending as a row of the project's own
     - noise bench at every corner (rows noise and noise_margin)
   * - vrst rose to vdd in power-down, so a row reset then was kicked above vdd and read about
       0.21 V off after the wake
     - high
     - The divider's top arm opens in power-down and vrst is parked at vss, so a row reset in
       power-down sits near 0.19 V. The first frame after ready is not valid, and the datasheet
       names the first valid row (the first of the second frame)
     - wake_rows bench at every corner (rows pd_row_well and pd_row_valid)
   * - A 3T pixel is read a frame (1.024 ms) after its reset, but its dark level was timed over
       10 us. Over a frame with no shunt on pix it moved 54.6 mV at ff_hot
     - medium
     - The reset device is 0.15/3 um and a 2.1 fF MIM from sel takes back the select kick, so pix
       starts near the level where the reset device's channel and drain junction balance. The
       limit, 5 % of the linear range, is derived in the design notes beside the kit photodiode's
       dark current at 105 C. Settling is about 100 ns slower
     - pixel_frame bench at every corner, no shunt on pix (row pixel_frame_dark)
   * - The column bench stopped ngspice ('timestep too small') at sf devices, 1.32 V, -40 C with
       wcs passives
     - medium
     - The stop was a NaN from the PSP model after one step spanned the controller's clock gate
       switching, not a floating node or an unresolved latch. The column bench sets chgtol to
       0.1 fC, and the crossings include sf and fs at both ends of the ranges
     - ``make crossings`` at sf_cold_high, sf_hot_low, fs_hot_low and fs_cold_high (record in
       doc/crossings.csv)
   * - .ci/run stopped at pip on a stock machine, whose system Python is externally managed
     - low
     - .ci/run makes a virtual environment under build/ and runs the tests and the benches' scripts
       with it
     - the clean-clone run of .ci/run with the system Python first on PATH

Review of the rail and pixel changes
------------------------------------

The column with the rhigh rail and the 0.15/3 um reset device was read again as netlists, benches
and waveforms, and the plan's changes were checked against hand calculations and short pixel runs
before the work started. The last column gives the runs that cover each case.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The reset level was 7/8 of vdd with its MIM to vdd, so a 10 mV step of vdd between a row's
       reset and its read moved out by 17.7 mV
     - high
     - vrst is a pin driven at 0.95 V by the row's reference, with 5 pF of MIM to vss in each column.
       The pixel's own couplings remain, 0.54 to 0.66 mV at out for 10 mV
     - supply bench at every corner (row supply_step, 2 mV for a 10 mV step)
   * - The frame-long dark level rested on a release kick balanced against the reset device's
       leakage at a 2 ns edge (19.6 mV at a 100 ns edge, ff_hot)
     - high
     - The reset device is 0.15/0.5 um with its n-well on vwell, 30 mV above vrst, pix carries 55 fF
       of MIM, and 1.5 fF of wiring from sel takes back the select kick. The off reset device then
       carries almost nothing, and the follower's gate current and the drain junction are budgeted
       on the 90 fF node
     - pixel_frame bench at 2 and 100 ns edges at every corner (row pixel_frame_dark) and over 20
       samples at ff_hot (row pixel_frame_samples)
   * - The strike row's miss at ff_hot was the pixel's own drift after the release, not the strike
     - medium (stretch)
     - Gone with the drift. The strike bench, as it stands, recovers in 484.6 ns at ff_hot
     - strike bench at every corner
   * - Settling missed 1000 ns at three 105 C crossings, because the release kick settled 500 ns
       into the window
     - high
     - The smaller kick on the larger node. Settling is timed from the reset's falling edge, as
       before
     - settle bench at every corner (rows settling and settling_margin, 900 ns) and at every
       crossing (``make crossings``)
   * - The active power in the documents predated the divider's 12.5 uA
     - low
     - The divider is gone. The power bench adds what the vrst and vwell pins deliver
     - power bench at tt (rows power_active and power_margin, 90 uW)
   * - CI took 85 minutes of its 120
     - medium
     - The column bench's chgtol of 0.1 fC, which only the sf crossing needs, moved into the
       crossings' configuration
     - the CI log's time, given in the README
   * - ``make sim`` and ``make test`` ran the posts and unit tests with the system Python
     - low
     - The Makefile makes build/venv and puts it first on PATH for every recipe, and .ci/run calls
       ``make test`` alone
     - ``make test`` in a clean clone through .ci/run
   * - An n-well on a rail parked in power-down is forward-biased by the release kick and by rows
       reset in power-down
     - high
     - The well is on its own pin, which stays driven in power-down like vrst. The pixel and
       wake_rows benches measure the margin against v(vwell)
     - pixel bench at both edge ends (row pixel_well), wake_rows bench (row pd_row_well)
   * - A quiet rail alone leaves the pixel's couplings to vdd (about 1.65 mV at out with an ideal
       rail)
     - medium
     - The larger node and the removal of the 2.1 fF MIM from sel cut them to 0.31 to 0.39 mV at
       pix. The row allows 2 mV for a 10 mV step
     - supply bench (row supply_step)
   * - A regulator in each column cannot be both quiet and fast within the power
     - medium
     - None is built. The reset level is a pin, and the datasheet states the resistance and noise
       of the reference that drives it. The noise bench counts its frozen noise
     - noise bench at every corner (rows noise and noise_margin)
   * - "Edges of 2 ns or slower" had no slow end to run
     - low
     - The datasheet allows rst_n and sel edges from 2 to 100 ns
     - pixel and pixel_frame benches at both ends

Review of the wake and the documents
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - vref's source was unstated, and the residual was said to stay within one step, on one side
     - low
     - The port tables state 50 Ohm a column at the strobe, and the residual is quantisation plus
       the comparator's share
     - trim bench (row offset_trimmed)
   * - After a release and a two-clock power-down, ready followed vddc up before the reset held
       it (1.12 V at tt)
     - medium
     - The hand-over flop and the ready driver moved to vdd, held by the synchronised reset
     - rewake bench (rows rewake_ready and rewake_released)
   * - With the datasheet's row timing the first released row settled 10.13 us after pd (ss,
       105 C) and was sampled 11.19 us after
     - medium
     - Six bias clocks, four-clock steps, and a hand-over armed 0.6 us before done
     - column bench (rows wake_sample, wake_hot_low)
