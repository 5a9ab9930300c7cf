* pwcdc merged unit netlists block testbench, ss_cold
* ============================================================================
* merged_ss_cold.sp   merged against repeated units at ss_cold
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd = 1.71
.option reltol=1e-5 itl1=500
.include merged_fixture.spice

.control
set num_threads=1
set noaskquit

* ----------------------------------------------------------------------------
* Merged against repeated
* ----------------------------------------------------------------------------
op
let ic1_merged_ua   = 1e6 * i(vmerged1)
let ic2_merged_ua   = 1e6 * i(vmerged2)
let ic1_repeated_ua = 1e6 * i(vrepeated1)
let ic2_repeated_ua = 1e6 * i(vrepeated2)
let ic1_deviation_pct = 100 * (ic1_merged_ua / ic1_repeated_ua - 1)
let ic2_deviation_pct = 100 * (ic2_merged_ua / ic2_repeated_ua - 1)
let deviation_max_pct = max(abs(ic1_deviation_pct), abs(ic2_deviation_pct))
let assist_max_v = max(v(xmerged.xbias.assist), v(xrepeated.xbias.assist))
echo "ic1_merged_ua = $&ic1_merged_ua"
echo "ic1_repeated_ua = $&ic1_repeated_ua"
echo "ic2_merged_ua = $&ic2_merged_ua"
echo "ic2_repeated_ua = $&ic2_repeated_ua"
echo "ic1_deviation_pct = $&ic1_deviation_pct"
echo "ic2_deviation_pct = $&ic2_deviation_pct"
echo "deviation_max_pct = $&deviation_max_pct"
echo "assist_max_v = $&assist_max_v"

* The netlists must agree within 0.1 %, with the start-up assist released.
if deviation_max_pct gt 0.1
  echo "merged and repeated netlists differ by more than 0.1 %"
  quit 1
end
if assist_max_v gt 0.1
  echo "start-up assist still on"
  quit 1
end
.endc

.end
