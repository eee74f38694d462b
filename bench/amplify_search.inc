* Top-plate offset search of the amplify state at trim code_value with the plates' loop open, for the noise
* bench's solver: output difference to target, from about offset

* scalars live in the const plot, so they survive the operating points below
setplot const
let supply_level = @vsupply[dc]
let trim3_level = floor(code_value/8)*supply_level
let trim2_level = (floor(code_value/4) - 2*floor(code_value/8))*supply_level
let trim1_level = (floor(code_value/2) - 2*floor(code_value/4))*supply_level
let trim0_level = (code_value - 2*floor(code_value/2))*supply_level
let step = 0
let bracketed = 0
let low = 0
let high = 0
let dm_low = 0
let dm_high = 0
let next = 0
let dm_next = 0
let best_error = 10
let best_offset = offset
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
alter vloop dc = 0

* The output difference against the top plates' offset is a saturating curve a few hundred
* microvolts wide, so a slope taken outside it is flat. The search brackets the offset where the
* outputs reach the target and closes in by false position, halving the value at an end that stays
* (Illinois). It starts at the given offset and looks for the other end on the side that the first
* point leaves open, 50 uV, 0.3 mV and 3 mV from the given offset and then 50 mV from zero. The output
* difference falls as the offset grows, since topp drives the amplifier's inverting input, so an end
* above the target is the low end.
* The 3 mV end comes before the 50 mV one. Points 10 to 50 mV out put the outputs deep in the rails,
* where some operating points settled with cmc and cmref 0.6 to 0.85 V below ground and others fell
* back to source stepping.
let have_low = 0
let have_high = 0
let reach = 0
while step < 26
  if bracketed = 0
    let next = offset
    if step > 0
      let reach = 5e-5
      if step = 2
        let reach = 3e-4
      end
      if step = 3
        let reach = 3e-3
      end
      let next = offset + reach
      if have_high > 0
        let next = offset - reach
      end
    end
    if step = 4
      let next = 0.05
      if have_high > 0
        let next = -0.05
      end
    end
  else
    let next = high - dm_high*(high - low)/(dm_high - dm_low)
  end

  alter vspread dc = $&next
  destroy all
  op
  let dm_next = v(voutp) - v(voutn) - target
  if abs(dm_next) < best_error
    let best_error = abs(dm_next)
    let best_offset = next
  end

  if bracketed = 0
    if dm_next >= 0
      if have_low = 0
        let low = next
        let dm_low = dm_next
      end
      if next > low
        let low = next
        let dm_low = dm_next
      end
      let have_low = 1
    else
      if have_high = 0
        let high = next
        let dm_high = dm_next
      end
      if next < high
        let high = next
        let dm_high = dm_next
      end
      let have_high = 1
    end
    if have_low*have_high > 0
      let bracketed = 1
    end
    if abs(dm_next) < 0.005
      let step = 26
    end
    if step = 4
      if bracketed = 0
        let step = 26
      end
    end
  else
    if dm_next*dm_high < 0
      let low = high
      let dm_low = dm_high
    else
      let dm_low = dm_low/2
    end
    let high = next
    let dm_high = dm_next
    * Done within 5 mV of the target, a tenth of the guard below, or where the bracket has closed
    * on a jump between two operating points. In ten tt samples the rejection moved by 0.03 dB at
    * most against a search to 10 uV.
    if abs(dm_next) < 0.005
      let step = 26
    end
    if abs(high - low) < 1e-8
      let step = 26
    end
  end
  let step = step + 1
end

* the search ends at its best point, where its last operating point mostly is already
let offset = best_offset
if best_offset <> next
  alter vspread dc = $&offset
  destroy all
  op
end

.include amplify_guard.inc
