* ------------------------------------------------------------------------------
* rstring.sp               Resistor string worst tap error
* ------------------------------------------------------------------------------
* Tap k of eight equal segments should sit at k/8 of the span from BOT to TOP.
* The figure is the error of largest magnitude over taps 1 to 7, with its
* sign, in percent of the span, and each tap's error is printed beside it.
* The taps carry no load. The kit's segment loses body resistance as its
* terminal r1 rises above the substrate, about 0.05 % per volt, so bare kit
* segments with r1 at the upper end read +0.012 % at tap 4.

vstring_top       string_top       0  {vdd}
vstring_bottom    string_bottom    0  0
xstring           string_top string_tap1 string_tap2 string_tap3 string_tap4
+                 string_tap5 string_tap6 string_tap7 string_bottom 0  rstring

* ==== Measurement =============================================================
* The string must carry more than 1 uA at both ends, some 15 times below the
* least expected (15.5 uA at ss_hot_rchi), and every tap must lie strictly
* between the two ends, or the deck stops before printing any figure. An open
* segment thus voids the run rather than reading a large error. The taps are
* counted inside rather than outside because ngspice drops a tap that nothing
* in the cell touches, and a comparison with the missing vector reads false.
* The test is written so that a missing current or a NaN also fails it.

.control
set num_threads=1
op

let span              = v(string_top) - v(string_bottom)
let top_current_ua    = -i(vstring_top)   * 1e6
let bottom_current_ua =  i(vstring_bottom) * 1e6
let least_current_ua  = 1

let taps_inside = 0
foreach tap 1 2 3 4 5 6 7
  if v(string_tap$tap) > v(string_bottom) & v(string_tap$tap) < v(string_top)
    let taps_inside = taps_inside + 1
  end
end

if top_current_ua > least_current_ua & bottom_current_ua > least_current_ua & taps_inside = 7
  let tap_error_pct = 0
  let worst_tap     = 0
  foreach tap 1 2 3 4 5 6 7
    let error_pct = (v(string_tap$tap) - v(string_bottom) - $tap / 8 * span) / span * 100
    let error_pct_tap$tap = error_pct
    if abs(error_pct) > abs(tap_error_pct)
      let tap_error_pct = error_pct
      let worst_tap     = $tap
    end
  end
  let string_current_ua = top_current_ua
  print tap_error_pct
  print worst_tap string_current_ua
  print error_pct_tap1 error_pct_tap2 error_pct_tap3 error_pct_tap4
  print error_pct_tap5 error_pct_tap6 error_pct_tap7
else
  echo Error: the string carries under 1 uA or a tap is missing or outside its ends
  quit 1
end
.endc

.end
