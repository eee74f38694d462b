* Guards of an amplify-state operating point: a point that fails one is void

* a failed operating point leaves these and voids the point
let offset = 1
let cm_offset = 1
let dm_error = 1
let idm = 1
let icm = 1
let offset = v(top_p_level) - v(top_n_level)
let cm_offset = (v(voutp) + v(voutn))/2 - v(t8)
let cm_error = abs(cm_offset)
let dm_error = abs(v(voutp) - v(voutn) - target)
let idm = i(ltopp) - i(ltopn)
let icm = i(lrefreshcp) + i(lrefreshcn)
* The common-mode loop is closed at DC here, so the output common mode is the amplifier's own
* balance, which mismatch moves by about 7 mV (sigma, schematic, 30 samples at slow_cold). It leaves
* out the charge error that the switched loop adds on the sense caps, so a railed loop, hundreds of
* millivolts off, is what the guard is for.
if cm_error > 0.1
  let op_good = 0
end
* Near balance some samples have two operating points a few millivolts apart in the output
* difference (one tt sample: -2.8 and +3.7 mV at the same offset to 0.1 nV), so the guard takes
* the outputs within 50 mV of their target, inside the amplifier's linear range.
if dm_error > 0.05
  let op_good = 0
end
if abs(offset) > 0.05
  let op_good = 0
end
* no DC current into a floating plate
if abs(idm) > 2e-8
  let op_good = 0
end
if abs(icm) > 2e-7
  let op_good = 0
end
