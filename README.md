# pwcdc

pwcdc is a capacitance-to-digital hard macro for SKY130 (sky130A, 1.8 V devices
only). It reads a differential MEMS capacitor by self-reset
capacitance-to-pulse-width conversion. Two matched cascoded PMOS currents IC
ramp the sensor nodes S1 and S2 from ground, a Schmitt trigger on each node
fires at its upper trip point UTP, and a latch discharges both nodes through a
res_high_po RC hold once both have fired. The next ramp then starts with no
external reset or clock. The difference of the two ramp times is

    tS1 - tS2 = (CS1 - CS2) * UTP / IC

and a counter pair clocked at 50 MHz gives the host the ratio
X = (N1 - N2) / (N1 + N2), from which IC, UTP and the clock drop out.

## 1. Block diagram

The macro is built of three leaf cells, placed by the top level `pwcdc_core`.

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
```

| Cell | File | Contents |
|---|---|---|
| pwcdc_bias | cells/pwcdc_bias.spice | IBIAS mirror with the 4-bit ramp trim, cascode bias PB and PC, DAC gate bias PD, start-up assist |
| pwcdc_sources | cells/pwcdc_sources.spice | two cascoded PMOS sources of eight W/L 14/9 fingers each, PMOS steering pairs, 5-bit differential offset DAC of narrow stacks on PD |
| pwcdc_schmitt | cells/pwcdc_schmitt.spice | six-transistor Schmitt trigger with a keeper and an output inverter |
| pwcdc_frontend | cells/pwcdc_frontend.spice | sources, both triggers, both reset switches, OTRIM input inverters |
| pwcdc_reset | cells/pwcdc_reset.spice | C-element latch, res_high_po RC hold, RST driver |
| pwcdc_core | cells/pwcdc_core.spice | top level with the estimated wires between the blocks |

## 2. Results

The figures below come from one whole `signoff run signoff/pwcdc.toml` of this
release, the CI run of 2026-12-24 in a fresh clone on commit d25865d
(`.ci/run`, 21.8 minutes on 8 cores, 129.4 minutes of CPU for the whole
`make test`); both configurations ended in SIGNOFF PASS. Every transistor row
simulates pwcdc_frontend as extracted by Magic from its layout, with
pwcdc_bias and pwcdc_reset as schematic netlists with junction areas and the
estimated wires between the blocks (those two blocks are not drawn, so
`signoff` labels each row "on the schematic"). The model rows take their
block figures from transistor runs at the same corner. The worst value over
the corners, or over the mismatch samples where the row has them, is given.

The rows are listed in the following table.

| Row | Requirement | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| function_tt | at least -3, at most 3 | 0.42787 | % | tt | transistors | met |
| function | at least -10, at most 10 | 0.53316 | % | ss_hot | transistors | met |
| reading | at most 64 | 2.3809 | counts | ff_hot | transistors, counter RTL | met |
| nonlinearity | at most 0.5 | 0.026017 | % | ss_hot | transistors | met |
| offset_trimmed | at least -2, at most 2 | -1.589 | fF | tt sample 7 | transistors | met |
| offset_untrimmed_sigma | no limit | 6.7446 | fF | tt, sigma of 30 samples | transistors | measured (stretch) |
| trim_range | at least 40 | 43.974 | fF | tt sample 24 | transistors | met |
| offset_drift | at least -12, at most 12 | -5.5747 | fF | ss_cold sample 10 | transistors | met |
| noise | at most 1.5 | 0.56437 | fF | ss_hot | transistors | met |
| conversion_period | at most 5 | 4.1624 | us | ss_cold | transistors | met |
| reset_residue | at most 1 | 0.11148 | mV | tt | transistors | met |
| startup | at most 20 | 12.389 | us | ss_cold | transistors | met |
| supply_current | at most 20 | 11.006 | uA | tt | transistors | met |
| model_agreement | at least -2, at most 2 | -0.46492 | % | ss_hot | model | met |
| noise_reading | at most 1 (stretch) | 4.1218 | fF | tt | model | not met (stretch) |
| logic_failures | at most 0 | 0 | | | RTL | met |
| logic_checks | at least 100 | 111 | | | RTL | met |
| logic_reset | at most 0 | 0 | | | RTL | met |
| flow_violations | at most 0 | 0 | | | counter layout | met |
| flow_slack | at least 0 | 0.0954 | ns | fast hold | counter layout | met |

The start-up row is the latest of three starts at each corner: a clean
power-up, the reset latch held set and S1 held at 1.0 V until the supply ramp
ends. The stretch row noise_reading is not met, because readings lock to the
clock where the conversion period is a whole number of clocks (doc/notes.rst,
section 6). Three planted faults (a small hold capacitor, reset switches
typed 15 um long, an unsynchronised vo1 in the counter) are each caught by
their row in the same run, and a swapped DAC unit in the layout by LVS.

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions,
counter timing and the trim procedure with these figures. The pulse width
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
Netgen, KLayout, Python 3 with NumPy and pytest, and GNU make are needed as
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
`make dither` repeat the record runs of doc/notes.rst. A whole sign-off run
took 21.8 minutes on 8 cores in the last CI run, most of it in the 30
mismatch samples of the trim and drift benches and the four convert runs.
Continuous integration runs `.ci/run`, which installs what it needs and then
calls `make test`.

## 4. Open items

Every row of the specification that is not met yet, and every part not built
yet, is listed in `signoff/pending` with its reason and best figure.
`make test` prints the list after each run.
