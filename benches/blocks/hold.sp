* pwcdc_reset hold dither block bench
* ============================================================================
* hold.sp              hold of pwcdc_reset at the eight DTH codes
* ============================================================================
* The corner comes from corner.spice in the folder that the bench is run
* from, one line such as ".lib <root>/benches/blocks/corners.lib ss_cold"
* (make holds writes it).

* The block is the drawn pwcdc_reset, extracted from its GDS with capacitance
* by make holds, because the schematic lacks the parasitics of the hold node.
.include corner.spice
.include ../../build/holds/pwcdc_reset.spice
.include ../hold_fixture.spice

* The drawn resistor segments extract as the kit's fixed-width wrapper,
* which the continuous models leave out.
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice

.param dth=0

.options method=gear trtol=1 reltol=1e-4 chgtol=1e-15
.save v(vdd) v(vo2) v(rst) v(xrst.hold)

.control
set num_threads=1
set noaskquit

setplot const
let holds     = vector(8) * 0
let thirds    = vector(8) * 0
let code      = 0
let kick_max  = 0
let rst_max   = 0
let change_v  = 0
let charged   = 10
let early     = 1

* ----------------------------------------------------------------------------
* One run for each code
* ----------------------------------------------------------------------------
while code < 8
  alterparam dth = $&code
  reset
  tran 1n 9u 0 2n

  let supply = v(vdd)[0]
  let half   = supply / 2
  meas tran vo2_fall1 when v(vo2)=$&half fall=1
  meas tran vo2_fall2 when v(vo2)=$&half fall=2
  meas tran vo2_fall3 when v(vo2)=$&half fall=3
  meas tran rst_fall1 when v(rst)=$&half fall=1
  meas tran rst_fall2 when v(rst)=$&half fall=2
  meas tran rst_fall3 when v(rst)=$&half fall=3
  meas tran hold_at_fall1 find v(xrst.hold) at=vo2_fall1
  meas tran hold_at_fall2 find v(xrst.hold) at=vo2_fall2
  let hold1 = rst_fall1 - vo2_fall1
  let hold2 = rst_fall2 - vo2_fall2
  let hold3 = rst_fall3 - vo2_fall3

  * hold node and RST at each code change and 250 ns after
  meas tran at1       find v(xrst.hold) at=2.70u
  meas tran at2       find v(xrst.hold) at=5.75u
  meas tran top1      max  v(xrst.hold) from=2.70u to=2.95u
  meas tran top2      max  v(xrst.hold) from=5.75u to=6.00u
  meas tran bottom1   min  v(xrst.hold) from=2.70u to=2.95u
  meas tran bottom2   min  v(xrst.hold) from=5.75u to=6.00u
  meas tran rst_peak1 max  v(rst)       from=2.70u to=2.95u
  meas tran rst_peak2 max  v(rst)       from=5.75u to=6.00u
  let kick = max(max(abs(top1), abs(bottom1)), max(abs(top2), abs(bottom2)))

  echo "holds of code $&const.code: $&hold1 $&hold2 $&hold3 s"

  let const.holds[const.code]  = hold2
  let const.thirds[const.code] = hold3
  let const.kick_max = max(const.kick_max, kick)
  let const.rst_max  = max(const.rst_max, max(rst_peak1, rst_peak2))
  let const.change_v = max(const.change_v, max(at1, at2))
  let const.charged  = min(const.charged, min(hold_at_fall1, hold_at_fall2) / supply)
  let const.early    = min(const.early, min(2.70u - rst_fall1, 5.75u - rst_fall2))
  destroy all
  setplot const
  let code = code + 1
end

* ----------------------------------------------------------------------------
* Holds, span and weights
* ----------------------------------------------------------------------------
let span    = holds[7] - holds[0]
let weight1 = (holds[2] - holds[0]) / (holds[1] - holds[0])
let weight2 = (holds[4] - holds[0]) / (holds[1] - holds[0])

* the third hold of each run has the complement code of another run
let repeat = 0
let index  = 0
while index < 8
  let repeat = max(repeat, abs(thirds[index] - holds[7 - index]))
  let index  = index + 1
end

* closest pair of holds
let gap_min = span
let first   = 0
while first < 7
  let second = first + 1
  while second < 8
    let gap_min = min(gap_min, abs(holds[second] - holds[first]))
    let second  = second + 1
  end
  let first = first + 1
end

let index = 0
while index < 8
  let hold_ns = holds[index] * 1e9
  set label = "$&index"
  echo "hold_dth{$label}_ns = $&hold_ns"
  let index = index + 1
end
let span_ns           = span * 1e9
let gap_min_ns        = gap_min * 1e9
let hold_repeat_ns    = repeat * 1e9
let kick_mv           = kick_max * 1e3
let rst_at_change_mv  = rst_max * 1e3
let hold_at_change_mv = change_v * 1e3
let change_after_ns   = early * 1e9
let charged_pct       = charged * 100
echo "span_ns = $&span_ns"
echo "weight1 = $&weight1"
echo "weight2 = $&weight2"
echo "gap_min_ns = $&gap_min_ns"
echo "hold_repeat_ns = $&hold_repeat_ns"
echo "kick_mv = $&kick_mv"
echo "rst_at_change_mv = $&rst_at_change_mv"
echo "hold_at_change_mv = $&hold_at_change_mv"
echo "change_after_ns = $&change_after_ns"
echo "charged_pct = $&charged_pct"

* Every hold must be measured, and every code must change after RST has
* fallen, on a charged hold node.
if vecmin(holds) le 0 or vecmin(thirds) le 0
  echo "a hold was not measured"
  quit 1
end
if early lt 50n
  echo "a code change came within 50 ns of an RST fall"
  quit 1
end
if charged lt 0.98
  echo "hold node not charged when the latch cleared"
  quit 1
end
.endc

.end
