* pwcdc merged unit netlists mismatch testbench, tt
* ============================================================================
* merged_mc.sp        channel mismatch of merged and repeated units
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param vdd = 1.8
.option reltol=1e-5 itl1=500
.include merged_fixture.spice

.control
set num_threads=1
set noaskquit
setplot const
let samples  = 30
let merged   = vector(samples)
let repeated = vector(samples)
let ic_merged   = vector(samples)
let ic_repeated = vector(samples)
let assist = vector(samples)
let sample = 0

* ----------------------------------------------------------------------------
* Samples
* ----------------------------------------------------------------------------
* setseed reseeds the draws before mc_source reads the deck again, so each
* sample is fixed by its seed. Setting rndseed alone reseeds nothing. The two
* chains in one sample draw independently of each other.
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  setseed $seed
  mc_source
  op
  let m1 = i(vmerged1)
  let m2 = i(vmerged2)
  let r1 = i(vrepeated1)
  let r2 = i(vrepeated2)
  let const.merged[sample]      = 200 * (m1 - m2) / (m1 + m2)
  let const.repeated[sample]    = 200 * (r1 - r2) / (r1 + r2)
  let const.ic_merged[sample]   = (m1 + m2) / 2
  let const.ic_repeated[sample] = (r1 + r2) / 2
  let const.assist[sample] = max(v(xmerged.xbias.assist), v(xrepeated.xbias.assist))
  let merged_pct   = const.merged[sample]
  let repeated_pct = const.repeated[sample]
  echo "seed $seed  merged_pct $&merged_pct  repeated_pct $&repeated_pct"
  let sample = sample + 1
end

* ----------------------------------------------------------------------------
* Sigma of (IC1 - IC2) / IC, merged against repeated
* ----------------------------------------------------------------------------
* Two-sided F-test on the variances at 5 %. The 97.5 % point of F for 29
* and 29 degrees of freedom is 2.101, so the sigma ratio must lie within
* 0.690 to 1.449.
setplot const
let f_limit = 2.101
let sigma_merged_pct   = stddev(merged)
let sigma_repeated_pct = stddev(repeated)
let sigma_ratio = sigma_merged_pct / sigma_repeated_pct
let f_ratio = sigma_ratio * sigma_ratio
let sigma_equal = (f_ratio lt f_limit) * (f_ratio gt 1 / f_limit)
let mean_merged_pct   = mean(merged)
let mean_repeated_pct = mean(repeated)
echo "sigma_merged_pct = $&sigma_merged_pct"
echo "sigma_repeated_pct = $&sigma_repeated_pct"
echo "sigma_ratio = $&sigma_ratio"
echo "f_ratio = $&f_ratio"
echo "sigma_equal = $&sigma_equal"
echo "mean_merged_pct = $&mean_merged_pct"
echo "mean_repeated_pct = $&mean_repeated_pct"

* ----------------------------------------------------------------------------
* Sigma of IC, merged against repeated
* ----------------------------------------------------------------------------
let ic_sigma_merged_pct   = 100 * stddev(ic_merged) / mean(ic_merged)
let ic_sigma_repeated_pct = 100 * stddev(ic_repeated) / mean(ic_repeated)
let ic_sigma_ratio = ic_sigma_merged_pct / ic_sigma_repeated_pct
let ic_f_ratio = ic_sigma_ratio * ic_sigma_ratio
let ic_sigma_equal = (ic_f_ratio lt f_limit) * (ic_f_ratio gt 1 / f_limit)
let assist_max_v = vecmax(assist)
echo "ic_sigma_merged_pct = $&ic_sigma_merged_pct"
echo "ic_sigma_repeated_pct = $&ic_sigma_repeated_pct"
echo "ic_sigma_ratio = $&ic_sigma_ratio"
echo "ic_sigma_equal = $&ic_sigma_equal"
echo "assist_max_v = $&assist_max_v"

if sigma_equal eq 0
  echo "channel mismatch sigma of the merged netlist fails the F-test"
  quit 1
end
if assist_max_v gt 0.1
  echo "start-up assist still on"
  quit 1
end
.endc

.end
