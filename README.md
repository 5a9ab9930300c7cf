# pwcdc

pwcdc is a capacitance-to-digital hard macro for SKY130 (sky130A, 1.8 V devices
only). It reads a differential MEMS capacitor by self-reset
capacitance-to-pulse-width conversion. Two matched cascoded PMOS currents IC
ramp the sensor nodes S1 and S2 from ground, a Schmitt trigger on each node
fires at its upper trip point UTP, and a latch discharges both nodes through a
res_high_po RC hold once both have fired. The next ramp then starts with no
external reset or clock. The difference of the two ramp times is

    tS1 - tS2 = (CS1 - CS2) * UTP / IC

and a readout clocked at 50 MHz counts the ramp times on both clock edges
and divides them into the ratio X = (N1 - N2) / (N1 + N2), from which IC,
UTP and the clock drop out. In dither mode the readout also draws a
three-bit code for each conversion that lengthens the RC hold by one of
eight uneven steps, so the clock phase walks from one conversion to the next
and the quantization of a 64-conversion reading averages.

## 1. Block diagram

The macro is built of three leaf cells, each drawn, placed and wired by the
drawn top level `pwcdc_core`, and read by the synthesised readout
`pwcdc_readout`.

```
            RTRIM0..3                        OTRIM0..4
               |                                 |
  IBIAS --> pwcdc_bias -PB,PC,PD-> pwcdc_frontend ----------------------+
                                  | pwcdc_sources: two cascoded       |
                                  |   sources, steering, offset DAC   |--> S1, S2 (sensor)
                                  | 2 x pwcdc_schmitt --> VO1, VO2 ---+--> VO1, VO2
                                  | 2 x reset switch  <-- RST         |
                        ST -->    | 2 x self-test CST on S1, S2       |
                                  +-----------------------------------+
                                       VO1, VO2 --> pwcdc_reset --> RST
                                        DTH0..2 --> (hold dither)

  clk, rst_n, dither_en --> pwcdc_readout <-- VO1, VO2, RST
                            | pwcdc_counter --> n1[16:0], n2[16:0], valid, stalled
                            |               --> dth[2:0] to DTH0..2
                            | pwcdc_ratio   --> x[15:0], x_valid, x_flag
```

| Cell | File | Contents |
|---|---|---|
| pwcdc_bias | cells/pwcdc_bias.spice | IBIAS mirror with the 4-bit ramp trim, cascode bias PB and PC, DAC gate bias PD, start-up assists for PB, PC and PD |
| pwcdc_sources | cells/pwcdc_sources.spice | two cascoded PMOS sources of eight W/L 14/9 fingers each, PMOS steering pairs, 5-bit segmented differential offset DAC on PD (two binary bits, seven thermometer segments of four units) |
| pwcdc_schmitt | cells/pwcdc_schmitt.spice | six-transistor Schmitt trigger with a keeper and an output inverter |
| pwcdc_frontend | cells/pwcdc_frontend.spice | sources, both triggers, both reset switches, OTRIM input inverters, self-test capacitors with their switches and the ST buffer |
| pwcdc_reset | cells/pwcdc_reset.spice | C-element latch, res_high_po RC hold with three dither capacitors, RST driver |
| pwcdc_core | cells/pwcdc_core.spice, layout/pwcdc_core.tcl | top level of the three blocks; the drawn macro and its LEF |
| pwcdc_counter | rtl/pwcdc_counter.sv | counter pair on both clock edges, 64 conversions a reading, dither LFSR |
| pwcdc_ratio | rtl/pwcdc_ratio.sv | sequential divider, x = round(2^15 (n1 - n2) / (n1 + n2)) |
| pwcdc_readout | rtl/pwcdc_readout.sv | counter and ratio together, the flow's top level |

The pins of `pwcdc_core` are listed in the following table.

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IBIAS | input | 0.75 uA bias current into the pin |
| S1, S2 | analog | sensor halves CS1 and CS2 |
| RTRIM0..RTRIM3 | input | ramp current, IC = IBIAS (32 + RTRIM) / 40; 8 after power-up |
| OTRIM0..OTRIM4 | input | offset, about 3 fF a code; 16 after power-up |
| DTH0..DTH2 | input | hold dither code from the readout; 0 is the shortest hold |
| ST | input | self-test, high joins a 100 fF capacitor to S1; low in operation |
| VO1, VO2 | output | trigger outputs, high once the node has crossed UTP |
| RST | output | high while the nodes are discharged |

The ports of `pwcdc_readout` are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| clk | input | 50 MHz counter clock |
| rst_n | input | active-low reset, asserted asynchronously, released through a synchroniser |
| vo1, vo2, conv_rst | input | VO1, VO2 and RST of the macro, asynchronous |
| dither_en | input | 1 selects dither mode, 0 holds dth at 0 |
| n1[16:0], n2[16:0] | output | ramp times summed over 64 conversions, in half clocks |
| valid | output | one clock when n1 and n2 load |
| stalled | output | high after 1024 clocks with no finished conversion |
| dth[2:0] | output | hold dither code, to DTH0..DTH2 |
| x[15:0] | output | signed ratio, halves rounded away from zero, +32767 at the top |
| x_valid | output | one clock when x loads, 19 clocks after valid |
| x_flag | output | n1 or n2 was 0 |

## 2. Results

The figures below come from one whole `.ci/run` of this release, the CI run
of 2026-12-25 in a fresh clone on commit 5ca03ed (48.8 minutes on 8 shared
cores, 282.2 minutes of CPU for the whole `.ci/run`, far over the budget of
180, with the untouched flow bench at 432 s; see doc/notes.rst section 4).
Every transistor row
of `signoff/pwcdc.toml` simulates pwcdc_frontend and pwcdc_reset as Magic
extracts them from their layouts, joined by the extraction of the macro's own
top-level wiring, with pwcdc_bias as its schematic netlist with merged units
(the drawn bias would double the CPU time of every transistor run, so
`signoff` labels each row "on the schematic"). The drawn bias is judged by its
own configuration and by the row of the whole macro extracted as one cell.
The model rows take their block figures from transistor runs at the same
corner. The worst value over the corners, or over the mismatch samples where
the row has them, is given. pwcdc ended in SIGNOFF OPEN, because the start-up
row is missed and one planted fault is no longer caught by
its row (section 4), and the four configurations of the drawn blocks and the
macro ended in SIGNOFF PASS.

The rows are listed in the following table.

| Row | Requirement | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| function_tt | at least -3, at most 3 | 0.49687 | % | tt | transistors, frontend and reset extracted | met |
| function | at least -10, at most 10 | 0.56962 | % | ss_hot | transistors, frontend and reset extracted | met |
| reading | at most 64 | 4.7342 | counts | ff_hot | transistors, frontend and reset extracted, readout RTL in dither mode | met |
| nonlinearity | at most 0.5 | 0.031096 | % | ss_hot | transistors, frontend and reset extracted | met |
| offset_trimmed | at least -2, at most 2 | -1.5253 | fF | tt sample 11 | transistors, frontend and reset extracted | met |
| offset_untrimmed_sigma | no limit | 6.2091 | fF | tt, sigma of 30 samples | transistors, frontend and reset extracted | measured (stretch) |
| trim_range | at least 40 | 46.802 | fF | tt sample 10 | transistors, frontend and reset extracted | met |
| offset_drift | at least -12, at most 12 | 4.4492 | fF | ss_cold sample 3 | transistors, frontend and reset extracted | met |
| noise | at most 1.5 | 0.56847 | fF | ss_hot | transistors, frontend and reset extracted | met |
| conversion_period | at most 5 | 4.2952 | us | ss_cold, DTH 7 | transistors, frontend and reset extracted | met |
| reset_residue | at most 1 | 0.11563 | mV | ss_hot, DTH 0 | transistors, frontend and reset extracted | met |
| startup | at most 20 | 69.725 | us | ss_hot, OTRIM 31 | transistors, frontend and reset extracted | missed, listed in `signoff/pending` |
| supply_current | at most 20 | 11.059 | uA | tt | transistors, frontend and reset extracted | met |
| model_agreement | at least -2, at most 2 | -0.48251 | % | ss_hot | model | met |
| noise_reading | at most 1 (stretch, held by a goal) | 0.46599 | fF | ff_hot | model | met |
| logic_failures | at most 0 | 0 |  |  | RTL | met |
| logic_checks | at least 100 | 124 |  |  | RTL | met |
| logic_reset | at most 0 | 0 |  |  | RTL | met |
| flow_violations | at most 0 | 0 |  |  | readout layout | met |
| flow_slack | at least 0 | 0.0905 | ns | fast hold | readout layout | met |
| trim_step_min | at least 0 (the project's own row) | 2.7667 | fF | tt sample 2 | transistors, frontend and reset extracted | met |
| dither_span | at least 20 (the project's own row) | 29.066 | ns | ss_hot | model | met |
| selftest_step | at least 80.6, at most 120.7 (the project's own row) | 115.73 | fF | ss_cold | transistors, frontend and reset extracted | met |
| selftest_change_perturbed | at least 1, at most 1 (the project's own row) | 1 |  | tt | transistors, frontend and reset extracted | met |
| selftest_after_change | at least -1, at most 1 (the project's own row) | 0.0034275 | fF | ss_hot | transistors, frontend and reset extracted | met |

The start-up row is the latest of five power-ups at each corner: at OTRIM 16
a clean one, one with the reset latch held set and one with S1 held at 1.0 V
until the supply ramp ends, and clean ones at OTRIM 0 and 31. A conversion
counts once it and every later one lie within 1 fF of a settled reference at
the same code. With the schematic bias of the macro rows, the first valid
conversion comes at 15.5 to 20.9 us at OTRIM 16, within the row at tt and
ss_cold and up to 0.9 us late at ss_hot and ff_hot after the S1 start, and
at 52.4 to 69.7 us at the DAC's ends, so the row is missed (section 4). On
the whole macro extracted as one cell, with the drawn bias, the row is
missed at OTRIM 16 too, because the drawn bias settles more slowly. The
period row runs at DTH 7 (the longest hold) and the residue row at DTH 0
(the shortest). The self-test step reads 101.0 fF at tt, 115.7 at ss_cold,
87.3 at ss_hot and 115.7 at ff_hot. The reading noise of a 64-conversion
reading is given below for each corner of the same run (model bench, worst point of a 0.5 fF
sweep over full scale, 64 readings at each confirmed point, standard error
about 9%).

| Corner | Dither on (the row) | Dither off, both edges |
|---|---|---|
| tt | 0.403 fF | 0.417 fF |
| ss_cold | 0.434 fF | 0.640 fF |
| ss_hot | 0.434 fF | 1.122 fF |
| ff_hot | 0.466 fF | 0.537 fF |

The first release, which counted rising edges with no dither, read 1.45 to
4.12 fF. The planted faults of the same run are caught as follows: reset
switches typed 15 um long by model_agreement, an unsynchronised vo1 in the
counter and a dither code loaded during the hold by the logic bench, a
small hold capacitor group by the project's own row dither_span, the
self-test switch's source left off VSS by selftest_step (5.4 to 5.8 fF), a
swapped DAC unit in the frontend's layout by its LVS, and a PD line left
open in the macro's layout by the macro's LVS. The small hold capacitor group no longer
fails reset_residue, because the drawn reset's resistor keeps a hold of
about 60 ns on its own; that miss is listed in `signoff/pending`.

The drawn blocks and the macro have one row each, judged on the extracted
layout alone at the four corners of the same run, as listed in the
following table.

| Configuration | Row | Requirement | Worst | Unit | Where | Status |
|---|---|---|---|---|---|---|
| pwcdc_frontend | frontend_function | at least -10, at most 10 | 0.5454 | % | ss_hot | met |
| pwcdc_bias | bias_function | at least -10, at most 10 | 1.1504 | % | ff_hot | met |
| pwcdc_reset | reset_function | at most 1 | 0.15961 | mV | ss_hot | met |
| pwcdc_core | core_function | at least -10, at most 10 | 0.56722 | % | ss_hot | met |
| pwcdc_core | core_nonlinearity | at most 0.5 (held by a goal) | 0.031525 | % | ss_hot | met |

Every block there is extracted: core_function and core_nonlinearity run the
sweep of the sweep bench on the whole macro extracted as one cell, bias and
reset included.

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions,
readout timing and modes and the trim procedure with these figures. The pulse width
against the capacitance difference at tt, with its nonlinearity, is shown
below from the same CI run, with the +0.4 pF conversion (both ramps, both
trigger edges, the self-reset and the restart). The plots are drawn by the
scripts in doc/ (`make plots` after a whole run).

![Pulse width and nonlinearity against CS1 - CS2 at tt](doc/sweep_pulse.png)

![Conversion waveforms at +0.4 pF, tt](doc/sweep_waveform.png)

The whole macro is drawn. `make layout` writes the GDS of each block and
of pwcdc_core, the LEF of pwcdc_core and the extraction of the macro's own
wiring under build/layout. pwcdc_core is 204.0 by 492.0 um, with pwcdc_bias
(331 MOS), pwcdc_frontend (224 MOS and the two self-test capacitors) and
pwcdc_reset (32 MOS and a 360 um res_high_po hold resistor) stacked on one
axis. The blocks use metal1 to
metal3, and the macro wires them on metal4 and metal5 with VDD and VSS
rails on both sides. IBIAS and RTRIM0..3 leave at the north edge and every
other signal pin at the south edge, with S1 and S2 on equal wires between
grounded shields; the datasheet gives the pin places. Each block is drawn by
one script (`layout/pwcdc_bias.tcl`, `layout/pwcdc_frontend.tcl`,
`layout/pwcdc_reset.tcl`) on a shared row placer and router, and the macro
by `layout/pwcdc_core.tcl`.

![pwcdc_core layout: bias, frontend and reset from the top](doc/pwcdc_core_layout.png)

## 3. Use

The sign-off command `signoff` must be on PATH: it is the project's sign-off
tool, and only a run whose last line reads SIGNOFF PASS is signed off. ngspice
(with d_cosim), Icarus Verilog, Verilator, Yosys, OpenROAD with the stock
OpenROAD-flow-scripts (in `$FLOW_HOME`), Magic,
Netgen, KLayout, Python 3 with NumPy and pytest (matplotlib for `make plots` and `make clock`), and GNU make are needed as
well, and the SKY130 kit must lie under `$PDK_ROOT`.

The main job, the sweep at the typical corner, prints the pulse width against
the capacitance difference:

    make sweep

The tests (the layouts, pytest, then `signoff run` on every configuration,
then the list of open items):

    make test

`make layout` alone writes the GDS files, the LEF of pwcdc_core and the
wired top level that the macro benches include, and `make layout-png` draws
the layout pictures in doc/.

`make bench BENCH=period CORNER=ss_hot` runs any other bench at one corner,
`make blocks` runs the block benches of benches/blocks at tt, `make
dac-record` runs the DAC step bench over 300 samples, `make crossings`
runs the crossings beyond the locked corners, `make jitter`, `make dither`
and `make clock` repeat the record runs of doc/notes.rst (`make clock` also
draws the reading against the counter clock), and `make holds` prints the
eight holds of the drawn pwcdc_reset, extracted from its layout, at every
corner. `make sweep` and `make bench` draw the layouts first, so both run
from a fresh clone. A whole `make test`
took 48.8 minutes on 8 shared cores in the last CI run, most of it in the 30
mismatch samples of the trim and drift benches, the four convert runs and
the start-up runs.
Continuous integration runs `.ci/run`, which installs what it needs and then
calls `make test`.

## 4. Open items

Every row of the specification that is not met yet, every planted fault
that its row no longer catches, and every part not built yet, is listed in
`signoff/pending` with its reason and best figure. `make test` prints the
list after each run. Four items are open. The start-up row is missed at
OTRIM 0 and 31 (52.4 to 69.7 us against 20 us), because the DAC's gate
line PD settles with the time constant of its own diode. At OTRIM 16 it is
met at tt and ss_cold with the schematic bias of the macro rows, missed by
up to 0.9 us at ss_hot and ff_hot, and missed on the whole macro extracted
with the drawn bias. The local steps of the offset DAC run from 2.65 to
3.52 fF in 300 samples of the block bench and from 2.77 to 3.67 fF in the
trim bench's 30 samples, against the plan's 2.7 to 3.3 fF, with the trim
range met. The small hold capacitor fault is no longer seen by
reset_residue on the drawn reset. The CPU budget (282.2 CPU minutes in the
last CI run) is over its 180 minutes.
