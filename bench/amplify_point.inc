* Amplify state at trim code_value with the output difference at target, in one operating point

* scalars live in the const plot, so they survive the operating points below
setplot const
let supply_level = @vsupply[dc]
let trim3_level = floor(code_value/8)*supply_level
let trim2_level = (floor(code_value/4) - 2*floor(code_value/8))*supply_level
let trim1_level = (floor(code_value/2) - 2*floor(code_value/4))*supply_level
let trim0_level = (code_value - 2*floor(code_value/2))*supply_level
let idm = 0
let icm = 0
let cm_offset = 0
let cm_error = 0
let dm_error = 0
let op_good = 1

* The trim bits go straight onto their sources, so the circuit needs no reload.
alter vtrim3 dc = $&trim3_level
alter vtrim2 dc = $&trim2_level
alter vtrim1 dc = $&trim1_level
alter vtrim0 dc = $&trim0_level
alter vtarget dc = $&target
destroy all
op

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
