# Ullage thermal monitor

The ullage thermal monitor is an on-die temperature sensor macro for SKY130. It reads junction temperature as
an 8-bit code at 100 kS/s, ten cycles of a 1 MHz clock, from -40 to 125 C with the supply from 1.71 to 1.89 V.
A PTAT-biased substrate PNP gives a base-emitter voltage that falls by about 1.93 mV/K. A successive-approximation
loop compares it with the taps of a resistor string, one bit each clock. The string is driven by a buffer from
the 0.9 V reference and never from VDD. With 40 mV pk-pk of ripple on VDD and VDDD and 10 mV pk-pk on VSS, at
1 MHz, at 5 MHz and at 30 MHz, no conversion in the sign-off run below moved by a code, though at 30 MHz a
reading near a code boundary can rise by one code (the datasheet, "Supply rejection"). A 1 us supply step
between 1.71 and 1.89 V in either direction did not move the code.

```
             +-----------+ pbias, pcasc  +------------------+
 VDD ------->| ptat_bias |-------------->| vbe_sensor       |--- vbe --------------+
             | + startup |------+        | cascoded mirror, |                      |
             +-----------+      | nbias  | 2 x pnp_05v5     |                +-----v------+
                   | pbias_comp |        +------------------+     vdac --->| comparator |--- comp ---+
                   +------------|------------------------------------------>| lvt pair,  |            |
 VREF 0.9 V -->+------------+   |        +------------------------+   |    | half-I gain|            |
               | ref_buffer |<--+        | string_dac             |---+    | + inverter |            |
               | 2-stage    |--- vtop -->| 28 + 256 + 228 units,  |        +------------+            |
               | Miller     |            | binary TG tree mux     |<--+                              |
               +------------+            +------------------------+   | sel, sel_b                   |
                                           +-------------------+      |     +------------------+     |
                                           | select drivers    |------+     | sar_control (SV) |<----+
                                           | (sky130_fd_sc_hd) |<-----------| in d_cosim       |--> code[7:0], done
                                           +-------------------+  trial[7:0]+------------------+
                                                                             ^ CLK 1 MHz, RST_N
```

The comparator takes its bias from a leg of its own (pbias_comp), so the kick of its decisions reaches neither
the sensor's mirror nor the buffer. The buffer has no stage whose output is referred to VDD: a PMOS input pair
with an NMOS mirror, an NMOS second stage and a cascoded PMOS source load, compensated across the second stage.
The tree's PMOS wells sit on vtop, the select drivers run from VDDD through a 20 kohm and 54 pF filter, and the
bias holds its gate lines to their rails with bypass capacitors, so that supply ripple reaches neither the taps
nor the sensor's current. The comparator and the reference buffer are drawn and are simulated as extracted
layouts. The bias, sensor, string and select drivers are simulated as schematics with estimated wire loads.

## Results

Every figure below is from one whole sign-off run, `signoff run signoff/ullage.toml -j 8` on 2026-12-25
(23 min 6 s wall on eight cores, output kept in `build/runs/full9`), simulated in ngspice with the comparator and
the reference buffer extracted from their layouts (Magic, capacitance only), the bias, sensor, string and select
drivers on their schematics, and the SAR logic in d_cosim. The run ended SIGNOFF PASS, with every row met and the
four planted faults caught. signoff words a row as "met on the schematic" whenever any block of its bench is a
schematic, so the last column says which drawn blocks each figure used.

| Row | Limit | Worst figure | Where | Drawn blocks in the run |
|---|---|---|---|---|
| conversion_typical | 1 LSB | 0.139 LSB (codes 36, 107, 217 at -40, 27, 125 C) | tt, 27 C | both |
| conversion_corners | 1 LSB | 0.447 LSB (codes 35 to 218 over the corners) | ff_cold | both |
| conversion_overload | 1 LSB | 0.105 LSB (codes 65, 97, 161) | ss_cold, 76.7 C | both |
| comparator_offset_sigma | 3 mV | 2.53 mV (40 samples) | tt, -40 C, 0.40 V, 1.71 V | comparator |
| comparator_noise | 0.45 mV rms | 0.078 mV rms (estimate from .noise) | ss_hot, 0.40 V | comparator |
| comparator_delay | 300 ns | 172.9 ns | ss_cold, 0.85 V | both |
| comparator_recovery | 500 ns | 355.1 ns | ss_cold, 0.85 V | both |
| comparator_recovery_sensor_cold | 500 ns | 348.1 ns (inn on the sensor at its own 0.788 V) | ss_cold | both |
| comparator_recovery_sensor_hot | 500 ns | 291.5 ns (inn on the sensor at its own 0.470 V) | ss_hot | both |
| buffer_phase_margin | 55 deg | 68.5 deg | ff_cold | both |
| bias_startup | 20 us | 10.76 us | ss_cold | both |
| bias_startup_off | 0.1 uA | 4.9e-5 uA (injection devices alone) | ff_hot | both |
| supply_step | 1 LSB | 0 LSB | every corner | both |
| supply_step_down | 1 LSB | 0 LSB | every corner | both |
| supply_current | 180 uA | 114.8 uA (analog blocks and select drivers, simulated) | tt, 125 C, 1.89 V | both |
| window_top | 0.8508 V within 2 mV | 0.85043 V | ss_hot | buffer |
| window_bottom | 0.4008 V within 2 mV | 0.40059 V | ss_hot | buffer |
| ripple_rejection | -35 dB | -37.5 dB, at 2 MHz (code 216) | ss_cold, 125 C | both |
| ripple_conversion | 1 LSB | 0 LSB at 1 MHz and 5 MHz | tt, ss_cold, ff_hot | both |
| ripple_conversion_30mhz | 1 LSB | 0 LSB (107, 107, 107) | tt | both |
| model_agreement | 1 LSB | 0 LSB | every corner at -20, 45, 100 C | both |
| trimmed_inaccuracy (stretch) | 2 C | 1.11 C (model) | ff_cold | none (model from block schematics) |
| reading_noise (stretch) | 0.3 C rms | 0.072 C rms (model, estimate from .noise) | ss_cold | none (model from block schematics) |
| logic_bench_failures | 0 | 0 | RTL, Verilator | |
| logic_bench_conversions | 256 | 275, every code at least once | RTL, Verilator | |
| logic_reset_unknown | 0 | 0 | RTL, Icarus | |
| logic_route_violations | 0 | 0 | stock OpenROAD flow, sky130hd | |
| logic_setup_slack | 0 ns | 18.25 ns | worst of the slow and fast Liberty, 5% derate | |
| logic_hold_slack | 0 ns | 0.23 ns | worst of the slow and fast Liberty, 5% derate | |
| pnp_cold_margin | 0 mV | 28.0 mV (against the ideal taps, which the run prints) | ss_cold | none |
| pnp_hot_margin | 0 mV | 29.4 mV (against the ideal taps, which the run prints) | ff_hot | none |
| comparator_tail_headroom | 0 mV | 217 mV | ss_cold | comparator |
| dac_settling | 400 ns | 306.0 ns (inn through a kit resistor of the sensor's 30.8 kohm) | ss_hot | both |
| vbe_return | 400 ns | 119.3 ns | ss_cold | both |
| string_inl | 0.2 LSB | 0.119 LSB (40 samples) | tt | none |
| buffer_offset_sigma | 2.9 mV | 1.53 mV (40 samples) | tt | both |
| vbe_cold_sigma | 3.0 mV | 2.05 mV (40 samples) | tt, -40 C | none |
| vbe_hot_sigma | 3.3 mV | 2.15 mV (40 samples) | tt, 125 C | none |
| conversion_overload_target | 0.25 LSB | 0.105 LSB (ideal codes 65.54, 97.55, 161.60) | ss_cold, 76.7 C | both |
| power_up | 20 us | 11.5 us (the first done after which every code is right) | tt, ss_cold, ff_hot | both |
| bias_cascode_margin | 50 mV | 71.5 mV (xbias.xcore_c2) | ff_hot | none |

supply_current is what one convert run simulates on transistors: the analog blocks and the select drivers, at
tt, 125 C and 1.89 V, where they draw 114.3 uA and 0.50 uA. The SAR logic runs in d_cosim and draws no simulated
current. Its share comes from the flow's power report for the routed logic at the slow Liberty (ss_100C_1v60),
with OpenSTA's default activity at 1 MHz: 2.06 uW, 1.14 uA at 1.8 V (`logic_flow` in the same run), a
reported figure and not a simulation. The total is 114.8 uA simulated plus 1.14 uA reported, two figures at
different conditions. The bounds of the three mismatch rows come from the kit's mismatch coefficients (each row's reason
gives the sum), not from the simulated figures. comparator_offset_sigma moved from 2.32 to 2.53 mV when the
comparator was redrawn and buffer_offset_sigma from 1.26 to 1.53 mV. The redrawn comparator has the same pair area
in 24 fingers a side where there were 6, and every device takes its mismatch draw in netlist order, so the 40
samples of both rows are a new draw; a sigma from 40 samples is itself uncertain by about 11%.

Supply ripple is held by three rows. `ripple_ac` finds the sensor's code at -40, 42 and 125 C, holds the trial
code there, moves vref by at most 8 mV to put the comparator at its trip, and divides the transfer from the
supply (VDD and VDDD through one shared 2 ohm impedance) to the comparator's second-stage input by the transfer
from vdac to the same node. `ripple` converts once clean and twice with 40 mV pk-pk on VDD and VDDD and 10 mV
pk-pk on VSS, in opposite phase, through their impedances. Its own .ac finds the peak of the supply's transfer
to vdac - vbe up to 5 MHz (at 5 MHz at each corner) and the phase at which the error is largest at the rising
clock edges, and the first ripple conversion starts at that phase and the second at the opposite one. The phase is
placed at the clock edge and not at the comparator's decision, which comes later by part of a ripple period at
5 MHz. Every whole-converter bench returns the reference's source to the macro's VSS node, behind the 2 ohm
ground impedance.

The model (`model/`) runs `benches/pnp.sp` itself at each corner, with a sweep of 23 temperatures from -40 to
125 C in 7.5 C steps, and fits VBE against temperature from what the bench prints. It takes the window, the
string's INL, the offsets and the noise from block simulations at the same corner, and applies two-point trim at
-15 and 95 C with the fixed curvature correction of design review R10. `model_agreement` checks it against the
whole converter on transistors at -20, 45 and 100 C. No run at those temperatures reaches the model: the fit
refuses any point within 1 C of them, and the comparator's offset there is interpolated from trips at -40, 40
and 125 C; `tests/test_model.py` holds both. Trim alone leaves 1.83 C at tt and 1.92 C at ss_cold, and the
correction brings these to 1.03 and 0.98 C.

Four planted faults run with the converter's sign-off, each a patch applied to a copy whose first lines say
that it is a deliberate test bug, and each was caught in the run above: `small_sensor` (a small PNP in the
sensing pair, refused by pnp_cold_margin), `narrow_sensor_mirror` (the sensor's mirror unit 1 um wide rather than
4 um, which moves and bends the model's VBE and is refused by pnp_hot_margin), `logic_bit_index` (the SAR's
bit index counted from 7, refused by logic_bench_failures) and `tree_wells_on_vdd` (the tree's PMOS wells tied
back to VDD, refused by ripple_rejection at -20.2 dB).

Four more rows hold what the benches once took on trust. `power_up` ramps VDD and VDDD from 0 V over 10 us
with no operating point and the SAR in reset for 2 us, and prints the time from the ramp's end to the done after
which every code of four conversions is within 1 LSB of its own ideal code: 11.5 us at tt, ss_cold and ff_hot,
since the conversion that runs during the ramp is wrong and the next one is right. The figure moves in whole
conversions. `bias_cascode` prints the least drain-source margin over vdsat of every cascode in the bias and
the sensor's mirror, and the device that sets it. conversion_overload runs at temperatures inside the range,
and conversion_overload_target checks in the same runs that each ideal code lies near the half code that the
row means. The two sensor-fed recovery rows read the sensor's own level in the run. comp drives the logic's
input buffer from the kit's Liberty (2.239 fF), its routed net from the flow's SPEF (1.617 fF) and an estimated
4 fF of wire between the pins, written in `benches/comp_load.inc`.

`doc/datasheet.rst` is the user guide, with the electrical characteristics over the corners and the main
curves, drawn by `doc/plot_datasheet.py` from the run folders of the run above (`make datasheet
RUN=build/runs/full9`).

The one listed miss is a pytest case of the model: design review R10 expected two-point trim alone to exceed 2 C
on the typical corner's VBE curve, and it gives 1.92 C there. It stays in as an expected failure and is on
`signoff/pending`, which CI prints.

## Drawn core

`layout/draw_core.py`, a klayout.db script, draws the comparator and the reference buffer. `make layout` writes
them to `build/layout/`, and beside each GDS the netlist of its first stage (input pair and mirror load), one line
a finger, once with each finger's sa and sb from the drawing and once without them (`comparator_stage1.spice`,
`ref_buffer_stage1.spice`; generated and never committed). Both cells are drawn by the same few pieces: rows of
fingers with a metal 2 track a net, rings round groups of rows, and metal 3 trunks east of the rings. Each cell
has a configuration of its own, `signoff/comparator.toml` and `signoff/ref_buffer.toml`, which checks DRC in the
kit's KLayout deck and in Magic's full rules, LVS with netgen, one row on a bench that holds the block alone on a
copy of its bias leg and load, and one row on its stress offset. Both ended SIGNOFF PASS in the runs kept in
`build/runs/comparator9` and `build/runs/ref_buffer9` and in the clean-clone run of `bash .ci/run` named under
Run times.

| Cell | Area | Rows on the block alone | Figures | Matching |
|---|---|---|---|---|
| comparator | 5529.0 um2 (47.31 x 116.86 um) | comparator_delay_alone, 300 ns; stress_offset, 0.2 mV | 179.5 ns at ss_cold, 0.85 V; at most 0.001 mV | pair in two rows of twelve units of two 6.25 um fingers, A B A B ... over B A B A ..., two dummy fingers a side on each row's own diffusion; load and gain stage in two rows, D O G over O D G (diode, output, gain) with two dummies a side; the 20 tail and 10 gain-stage source units on one centroid in three rows; the output inverter's PMOS in an n-well of its own |
| ref_buffer | 9255.7 um2 (73.40 x 126.10 um) | buffer_phase_margin_alone, 55 deg; stress_offset_buffer, 0.2 mV | 73.8 deg at ff_hot; at most 0.001 mV | pair in two rows, D D A B A B D D over D D B A B A D D; mirror load in two rows, A B over B A in fingers of half a unit, two dummies a side; second stage with dummies at the row's ends |

Magic's extraction carries no diffusion-stress terms (sa and sb), and the kit's models put a finger at the end of
its diffusion tens of mV off an inner one. In both cells each half of the pair and of the mirror load takes every
place in its rows once, so stress moves both halves alike. stress_offset (at vcm 0.40 and 0.85 V) and
stress_offset_buffer simulate each first stage with and without the drawn sa and sb, print both trip points, and
found them equal within the 1 uV resolution of the search at tt, ss_cold and ff_hot (0 to 0.001 mV, limit
0.2 mV). The same benches print the extracted block's own trip point or offset beside them. Loads whose halves
took different places gave 0.12 to 0.47 mV, as the design failure "The mirror loads carried stress offset"
records.

The taps stand well inside the kit's latch-up distance (15 um from a tap contact, rules LU.2 and LU.3): `make
layout` measures the drawn shapes and prints 8.73 um for the comparator and 11.13 um for the buffer, and a test
holds both under 12 um. The comparator's output inverter has its own n-well; VSS tracks and trunks run between
inp and inn, between stage1 and stage2, and between the diode and stage2, and in the buffer between vtop and the
bias lines; the resistors' guard rings are strapped to VSS on metal 1. Review rows R20 and R27 to R30 name each.
The redraw slowed the comparator: in the whole sign-off runs kept in `build/runs/full6` and `build/runs/full7`,
before and after it, comparator_delay rose from 157.7 to 175.6 ns and comparator_recovery from 347.3 to
369.0 ns at ss_cold, against 300 and 500 ns. The wiring capacitance of the extracted comparator rose
with the rows, shields and trunks: summed from the extracted netlists of the runs kept in `build/runs/full6` and
`build/runs/full7`, stage1 went from 45.2 to 69.5 fF, stage2 from 30.5 to 53.4 fF and tail from 70.1 to
112.1 fF (see the design failure "The redrawn comparator was slower").

The buffer's vtop pin sits on its metal 3 trunk where the feedback track joins it, and every device that carries
current joins the trunk below that point, so no load current flows between the sense tap and the pin. `make
layout` prints the drawn resistance between them from the metal's sheet resistance: 0.024 ohm, 0.00035 mV at the
string's largest current of 14.8 uA. The four MIM capacitors (Miller and three bias holds) sit in one column over
the rings.

`layout/plot_cells.py` draws the pictures below from the GDS files.

![comparator](doc/comparator_layout.png) ![reference buffer](doc/ref_buffer_layout.png)

The comparator configuration carries two planted layout faults, each a patch to a copy of the script:
pair_drain_on_diode (a pair drain column on the wrong net, which LVS refuses) and
pair_rows_alike_without_dummies (both pair rows drawn A B B A with no dummies, which LVS accepts and
stress_offset refuses at 5.46 to 5.84 mV in the run above).

## Corners beyond the sign-off

`make crossings` runs the block benches bias_startup, pnp, buffer_stability, dac_settling, comparator_headroom and
comparator_noise and the whole-converter benches convert, supply_step, power_up and ripple at the crossings of the
specification's ranges (fast and hot at 1.71 V, slow and hot at 1.89 V, and each device corner against the
opposite passives corner), on the schematics of every block. It is not part of CI. In its run on this landing's
blocks every row of those benches was met; at ff_hot_rc_high the supply step up and the ripple at 1 MHz moved the
code by 1 LSB, their limit. comparator_delay, comparator_offset, ripple_ac and the model do not run there.
`doc/crossings.rst` holds the figures, with one run of comparator_offset at 300 samples (2.337 mV sigma at tt,
-40 C, 1.71 V and vcm 0.40 V).

## Tools

You need the `signoff` command, which judges every row of the specification. Only its last line SIGNOFF PASS
means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.
You also need ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME` (default `/opt/orfs/flow`), Magic, netgen, KLayout, GNU make and g++, the sky130A kit under
`$PDK_ROOT`, a Python 3 with the klayout module in `$PYTHON_EXE`, and Python 3 with pytest and numpy (which
`.ci/run` installs) and, for the datasheet's plots, matplotlib (which `make datasheet` installs).

To run the typical conversion, which prints the codes at -40, 27 and 125 C:

    make convert

To draw the comparator and the buffer into `build/layout/`:

    make layout

To run the SAR logic's bench and reset test, and the logic through the stock OpenROAD flow:

    make logic
    make flow

To redraw the datasheet's curves from a whole sign-off run:

    make datasheet RUN=build/signoff/ullage

To run the tests (the whole sign-off of every configuration in `signoff/`, then the project's own tests):

    make test

`bash .ci/run` installs what it uses and then runs `make test`.

## Transfer

Tap k of the window is V(k) = vtop x (484 - k) / 512, from V(0) = 0.8508 V down to V(256) = 0.4008 V, and one
LSB is 0.9 V / 512 (1.758 mV, about 0.92 C). The comparator asserts comp while vdac is above vbe, and the SAR
keeps a trial bit while comp is high, so the result is code = floor((V(0) - VBE) / LSB) and the code rises with
temperature. The window is set by resistor ratios alone.

| Edge of CLK | Action |
|---|---|
| 0 | trial = 1000_0000 |
| 1 to 8 | keep or clear bit 8 - n by comp, and set the next lower trial bit |
| 9 | code = result, done is high for one cycle |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | analog supply, 1.71 to 1.89 V |
| VDDD | supply | select driver supply, tied to VDD and filtered inside the macro (20 kohm, about 54 pF) |
| VSS | supply | ground and substrate |
| vref | input | 0.9 V reference, referred to this macro's VSS (return the reference's source to the VSS pin) |
| trial0 to trial7 | input | trial code from the SAR logic |
| comp | output | comparator decision to the SAR logic |

The SAR logic (`rtl/sar_control.sv`) has the ports clk, rst_n, comp, trial[7:0], code[7:0] and done.

## Run times

`bash .ci/run` on a clean clone of commit 7b5d8c3, with an empty HOME and CI=true, took 121.5 CPU-minutes (7113 s
user and 179 s system for the whole script) and 20 min 37 s of wall time on eight cores. The same script on a clean
clone of 942eb4f, which changed only this paragraph, took 147.1 CPU-minutes (8636 s user and 190 s system) and 23
min 55 s, with nothing else running either time. On a clean clone of cf344cb, which changed only documents, it took
186.8 CPU-minutes (11013 s user and 197 s system) and 30 min 40 s, with nothing else running; the longest run of
each of ripple_ac, ripple, convert, comparator_delay, power_up and supply_step took 29 to 67% longer than in the
table below, read from the times at which its run folder's files were written. On a clean clone of 902320d, which
changed only this paragraph, it took 201.5 CPU-minutes (11886 s user and 206 s system) and 33 min 26 s, with
nothing else running. The budget is 180 CPU-minutes, which keeps CI inside its 120 minutes on a two-core machine.
The same work has measured from 121.5 to 201.5 CPU-minutes, the last two over the budget, so CI's cost has to come
down before a bench is added. The converter's sign-off is nearly all of it. The sign-off run kept in
`build/runs/full9` alone took 146.5 CPU-minutes (8604 s user and 184 s system) before `option klu` was added to
comparator_delay, bias_startup, dac_settling and the model's converter deck. The CI run of 7b5d8c3 gave every
figure of the sign-off run again, but for bias_startup at ff_hot (9.99688 against 9.99689 us). A sign-off run of
the same rows, kept in `build/runs/full8`, took 142.3 CPU-minutes.

The converter's sign-off holds 546 runs. The table gives each bench's count and the wall time of one run in the
sign-off run kept in `build/runs/full9`, eight at a time on eight cores, taken from the times the files of its run
folder were written.

| Bench | Runs | Wall time a run |
|---|---|---|
| comparator_delay | 6 | 158 to 224 s |
| supply_step | 10 | 98 to 123 s |
| model_agreement | 15 | 66 to 77 s |
| convert | 15 | 54 to 71 s |
| ripple | 7 | 90 to 254 s |
| comparator_offset | 320 | 1 to 4 s |
| ripple_ac | 9 | 42 to 60 s |
| buffer_offset | 40 | 8 to 11 s |
| bias_startup | 5 | 55 to 61 s |
| power_up | 3 | 91 to 98 s |
| model_accuracy | 5 | 39 to 43 s |
| dac_settling | 2 | 85 to 93 s |
| string_inl | 40 | 4 to 5 s |
| buffer_stability | 5 | 15 to 20 s |
| pnp | 45 | 1 to 2 s |
| logic_flow | 1 | 68 s |
| comparator_noise | 10 | 3 to 4 s |
| bias_cascode | 5 | 1 s |
| logic_bench | 1 | 6 s |
| comparator_headroom | 1 | 1 s |
| logic_reset | 1 | under 1 s |

The four planted faults take 232 s after the rows, most of it the nine ripple_ac runs of the tree-well fault.
The two block configurations take about a minute and a half together: in their runs kept in
`build/runs/comparator9` and `build/runs/ref_buffer9` (two at a time, beside a crossings run on the same cores),
the comparator's rows took 20 s, its two layout faults 23 s and its DRC 9 s, and the buffer's rows 16 s and its
DRC 11 s. The whole-converter transients run
with KLU, which took about a fifth off each run with the same codes. The longest ripple run is the one at 30 MHz,
with a 2.5 ns maximum step.
