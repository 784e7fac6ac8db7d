# Soacol

Soacol is a radiation-tolerant pixel column macro on IHP SG13G2 (1.2 V sg13_lv devices) for the
image sensors of nuclear-plant inspection cameras. It reads a 3T pixel through a long-channel column
sink and a double-sampling switched-capacitor amplifier, and drives the next stage's 1 pF. At every
wake a SystemVerilog controller trims the amplifier's offset with a 5-bit PMOS current DAC against a
StrongARM comparator, so offset drift from total dose is removed in the field. No NMOS diffusion
touches the integrating node (the pixel reset is PMOS), and every static bias node carries MOS
capacitance.

```
 vdd  rst_n  sel                                  phi1 phi2 (row timing)
  |     |     |                                      |    |
+-v-----v-----v-+   col    +-------------------------v----v--------+   out
| soacol_pixel  |---+----->| soacol_sc: Cs 1.1 pF, Cf 0.5 pF       |----+----> 1 pF
| PMOS reset    |   |      |   +-----------------------+           |    |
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
| iref | input | 5 uA bias current. It enters the reference diode, so this pin is vbn |
| vref | input | 0.75 V, amplifier reset level and comparator threshold |
| pd | input | power-down, active high. It must be high while vdd ramps |
| clk | input | controller clock, 10 MHz, may keep running in power-down |
| rst_n, sel | input | pixel reset (active low) and row select |
| phi1, phi2 | input | amplifier reset with the signal sample, then amplify. Cs is on the line only while one of them is high |
| pix | inout | integrating node, where the photodiode attaches |
| col | inout | column line, where the other 255 rows of the column attach |
| out | output | column output into the next stage (1 pF) |
| ready | output | high from the first rising phi1 after the trim, when the column is released |

A row takes 4 us: phi1 (1 us) resets the amplifier and samples the signal level on Cs, rst_n then
pulses low for 0.5 us, and out falls from vref by 2.2 A_sf (V_reset - V_signal) during phi2. You must
hold the rows' timing so that a rising phi1 follows the end of the trim closely, because the hand-over
waits for it. From a falling pd the controller waits 2 clocks for its reset, 20 clocks for the bias
nodes, and 45 clocks for the five search steps (1 preset, 7 integrate, 1 strobe clock each), then
raises done and stops its own clock.

## Results

Every figure below is a schematic figure (leaf cells netlisted from xschem, no layout yet), from
the whole `signoff run signoff/soacol.toml` recorded in `doc/results.md`. A row marked pending is
listed in `signoff/pending` with its reason.

RESULTS_TABLE

## Use

Build everything and run the column bench (wake, trim and two rows, typical corner):

    make sim

Run the whole check that CI runs (build, unit tests, `signoff run`, and the pending list):

    make test

The project needs the sign-off command `signoff` (on PATH on this machine), with xschem, ngspice,
Icarus Verilog, Yosys and the IHP SG13G2 PDK under `PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. Until the items in `signoff/pending` are closed the run ends with
`SIGNOFF OPEN`.

## Layout of the project

| Folder | Contents |
| --- | --- |
| cells | leaf cells, xschem schematics and symbols |
| spice | soacol_amp, soacol_column and the controller's co-simulation view |
| rtl | the controller |
| benches | ngspice testbenches and the trim and dose command benches |
| soacol | measurement code used by the benches' post steps |
| scripts | controller synthesis and its transistor-level netlist writer |
| signoff | the configuration, the locked limits and the pending list |
| doc | design notes and the design review |
