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

The macro is built of three leaf cells, placed by the top level `pwcdc_core`,
and read by the synthesised readout `pwcdc_readout`.

```
            RTRIM0..3                        OTRIM0..4
               |                                 |
  IBIAS --> pwcdc_bias -PB,PC,PD-> pwcdc_frontend ----------------------+
                                  | pwcdc_sources: two cascoded       |
                                  |   sources, steering, offset DAC   |--> S1, S2 (sensor)
                                  | 2 x pwcdc_schmitt --> VO1, VO2 ---+--> VO1, VO2
                                  | 2 x reset switch  <-- RST         |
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
| pwcdc_bias | cells/pwcdc_bias.spice | IBIAS mirror with the 4-bit ramp trim, cascode bias PB and PC, DAC gate bias PD, start-up assist |
| pwcdc_sources | cells/pwcdc_sources.spice | two cascoded PMOS sources of eight W/L 14/9 fingers each, PMOS steering pairs, 5-bit differential offset DAC of narrow stacks on PD |
| pwcdc_schmitt | cells/pwcdc_schmitt.spice | six-transistor Schmitt trigger with a keeper and an output inverter |
| pwcdc_frontend | cells/pwcdc_frontend.spice | sources, both triggers, both reset switches, OTRIM input inverters |
| pwcdc_reset | cells/pwcdc_reset.spice | C-element latch, res_high_po RC hold with three dither capacitors, RST driver |
| pwcdc_core | cells/pwcdc_core.spice | top level with the estimated wires between the blocks |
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

The figures below come from one whole `signoff run signoff/pwcdc.toml` of this
release, the CI run of 2026-12-25 in a fresh clone on commit 046cb9c
(`.ci/run`, 28.8 minutes on 8 shared cores, 157.8 minutes of CPU for the
whole `make test`); both configurations ended in SIGNOFF PASS. Every
transistor row simulates pwcdc_frontend as extracted by Magic from its
layout, with pwcdc_bias and pwcdc_reset as schematic netlists with junction
areas and the estimated wires between the blocks (those two blocks are not
drawn, so `signoff` labels each row "on the schematic"). The model rows take
their block figures from transistor runs at the same corner. The worst value
over the corners, or over the mismatch samples where the row has them, is
given.

The rows are listed in the following table.

| Row | Requirement | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| function_tt | at least -3, at most 3 | 0.43239 | % | tt | transistors | met |
| function | at least -10, at most 10 | 0.53466 | % | ss_hot | transistors | met |
| reading | at most 64 | 9.1774 | counts | tt | transistors, readout RTL in dither mode | met |
| nonlinearity | at most 0.5 | 0.025478 | % | ss_hot | transistors | met |
| offset_trimmed | at least -2, at most 2 | -1.5889 | fF | tt sample 7 | transistors | met |
| offset_untrimmed_sigma | no limit | 6.7444 | fF | tt, sigma of 30 samples | transistors | measured (stretch) |
| trim_range | at least 40 | 43.974 | fF | tt sample 24 | transistors | met |
| offset_drift | at least -12, at most 12 | -5.5747 | fF | ss_cold sample 10 | transistors | met |
| noise | at most 1.5 | 0.56437 | fF | ss_hot | transistors | met |
| conversion_period | at most 5 | 4.2266 | us | ss_cold, DTH 7 | transistors | met |
| reset_residue | at most 1 | 0.10622 | mV | tt, DTH 0 | transistors | met |
| startup | at most 20 | 12.420 | us | ss_cold | transistors | met |
| supply_current | at most 20 | 10.992 | uA | tt | transistors | met |
| model_agreement | at least -2, at most 2 | -0.47863 | % | ss_hot | model | met |
| noise_reading | at most 1 (stretch, held by a goal) | 0.43286 | fF | ss_hot | model, dither on | met |
| logic_failures | at most 0 | 0 | | | RTL | met |
| logic_checks | at least 100 | 124 | | | RTL | met |
| logic_reset | at most 0 | 0 | | | RTL | met |
| flow_violations | at most 0 | 0 | | | readout layout | met |
| flow_slack | at least 0 | 0.0905 | ns | fast hold | readout layout | met |

The start-up row is the latest of three starts at each corner: a clean
power-up, the reset latch held set and S1 held at 1.0 V until the supply ramp
ends. The period row runs at DTH 7 (the longest hold) and the residue row at
DTH 0 (the shortest). The reading noise of a 64-conversion reading is given
below for each corner of the same run (model bench, worst point of a 0.5 fF
sweep over full scale, 64 readings at each confirmed point, standard error
about 9%).

| Corner | Dither on (the row) | Dither off, both edges |
|---|---|---|
| tt | 0.410 fF | 0.750 fF |
| ss_cold | 0.425 fF | 1.167 fF |
| ss_hot | 0.433 fF | 1.432 fF |
| ff_hot | 0.406 fF | 0.617 fF |

The first release, which counted rising edges with no dither, read 1.45 to
4.12 fF. Four planted faults (a small hold capacitor group, reset switches
typed 15 um long, an unsynchronised vo1 in the counter, and a dither code
loaded during the hold) are each caught by their row in the same run, and a
swapped DAC unit in the layout by LVS.

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions,
readout timing and modes and the trim procedure with these figures. The pulse width
against the capacitance difference at tt, with its nonlinearity, is shown
below from the same CI run, with the +0.4 pF conversion (both ramps, both
trigger edges, the self-reset and the restart). The plots are drawn by the
scripts in doc/ (`make plots` after a whole run).

![Pulse width and nonlinearity against CS1 - CS2 at tt](doc/sweep_pulse.png)

![Conversion waveforms at +0.4 pF, tt](doc/sweep_waveform.png)

pwcdc_frontend is drawn by `layout/pwcdc_frontend.tcl` from the kit's device
generators (`make layout` writes build/layout). It holds 170 MOS devices (8 of
them dummies) in 149.8 by 153.8 um. The two sources are eight fingers each
in rows ABBABAAB and BAABABBA with the interleaved DAC between them, and every
DAC bit has the centroid of the sources. S1, S2 and the cascode bias PC run
between grounded tracks. The configuration signoff/pwcdc_frontend.toml
judges DRC (KLayout and Magic), LVS and the row frontend_function on the
extracted frontend alone, and passed in the same CI run (SIGNOFF PASS).

![pwcdc_frontend layout](doc/pwcdc_frontend_layout.png)

## 3. Use

The sign-off command `signoff` must be on PATH: it is the project's sign-off
tool, and only a run whose last line reads SIGNOFF PASS is signed off. ngspice
(with d_cosim), Icarus Verilog, Verilator, Yosys, OpenROAD with the stock
OpenROAD-flow-scripts (in `$FLOW_HOME`), Magic,
Netgen, KLayout, Python 3 with NumPy and pytest (matplotlib for `make plots`), and GNU make are needed as
well, and the SKY130 kit must lie under `$PDK_ROOT`.

The main job, the sweep at the typical corner, prints the pulse width against
the capacitance difference:

    make sweep

The tests (pytest, then `signoff run` on every configuration, then the list of
open items):

    make test

`make bench BENCH=period CORNER=ss_hot` runs any other bench at one corner,
`make blocks` runs the block benches of benches/blocks at tt, `make crossings`
runs the crossings beyond the locked corners, and `make jitter` and
`make dither` repeat the record runs of doc/notes.rst, and `make holds` prints
the eight holds of pwcdc_reset alone at every corner. A whole sign-off run
took 28.8 minutes on 8 shared cores in the last CI run, most of it in the 30
mismatch samples of the trim and drift benches and the four convert runs.
Continuous integration runs `.ci/run`, which installs what it needs and then
calls `make test`.

## 4. Open items

Every row of the specification that is not met yet, and every part not built
yet, is listed in `signoff/pending` with its reason and best figure.
`make test` prints the list after each run.
