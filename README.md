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
  IBIAS --> pwcdc_bias --PB,PC--> pwcdc_frontend ----------------------+
                                  | pwcdc_sources: two cascoded       |
                                  |   sources, steering, offset DAC   |--> S1, S2 (sensor)
                                  | 2 x pwcdc_schmitt --> VO1, VO2 ---+--> VO1, VO2
                                  | 2 x reset switch  <-- RST         |
                                  +-----------------------------------+
                                       VO1, VO2 --> pwcdc_reset --> RST
```

| Cell | File | Contents |
|---|---|---|
| pwcdc_bias | cells/pwcdc_bias.spice | IBIAS mirror with the 4-bit ramp trim, cascode bias PB and PC, start-up assist |
| pwcdc_sources | cells/pwcdc_sources.spice | two cascoded PMOS sources, PMOS steering pairs, 5-bit differential offset DAC |
| pwcdc_schmitt | cells/pwcdc_schmitt.spice | six-transistor Schmitt trigger with a keeper and an output inverter |
| pwcdc_frontend | cells/pwcdc_frontend.spice | sources, both triggers, both reset switches, OTRIM input inverters |
| pwcdc_reset | cells/pwcdc_reset.spice | C-element latch, res_high_po RC hold, RST driver |
| pwcdc_core | cells/pwcdc_core.spice | top level with estimated wire loads |

## 2. Results

The figures below come from one whole `signoff run signoff/pwcdc.toml` of this
release (RUN_NAME). Every figure is from the schematic netlists with junction
areas and estimated wire loads; no layout is drawn yet, and no figure comes
from the model. The worst value over the corners, or over the mismatch samples
where the row has them, is given.

RUN_TABLE

The rows reading, model_agreement, noise_reading, logic_failures,
logic_checks, logic_reset, flow_violations and flow_slack belong to parts that
are not built yet (the counter, its flow and the model) and are listed as open
items (section 4).

## 3. Use

The sign-off command `signoff` must be on PATH: it is the project's sign-off
tool, and only a run whose last line reads SIGNOFF PASS is signed off. ngspice,
Python 3 with NumPy and pytest, and GNU make are needed as well, and the
SKY130 kit must lie under `$PDK_ROOT`.

The main job, the sweep at the typical corner, prints the pulse width against
the capacitance difference:

    make sweep

The tests (pytest, then `signoff run` on every configuration, then the list of
open items):

    make test

`make bench BENCH=period CORNER=ss_hot` runs any other bench at one corner.
Continuous integration runs `.ci/run`, which installs what it needs and then
calls `make test`.

## 4. Open items

Every row of the specification that is not met yet, and every part not built
yet, is listed in `signoff/pending` with its reason and best figure.
`make test` prints the list after each run.
