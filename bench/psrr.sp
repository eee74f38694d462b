navmdac core differential supply rejection in the amplify state at 1 MHz, trim codes 0, 7 and 15, outputs at 0 and +-0.76 V
.include amplify.inc
.include dac_ladder.inc

.param vdd=1.8 vrefp=1.3 vrefn=0.5 cload=1.1p

* Tighter than the default 1e-3, so that the operating point resolves the top plates' offset at the
* microvolt scale of the amplifier's open-loop gain.
.option klu reltol=1e-4
.control
set num_threads=1
alter vsupply ac = 1
let worst = 1000
let code_value = 0
let target = 0
let offset = 0
let rejection = 0
let offset_mv = 0
let cm_mv = 0

* The worst of codes 0, 7 and 15 came within 0.11 dB of the worst of all sixteen in each of ten
* mismatch samples (extracted core, tt), so the ends and the middle stand for the rest. The outputs
* are taken at rest and at the ends of the residue's swing, +-0.76 V, where the output stage has the
* least headroom.
foreach code_now 0 7 15
  foreach target_now 0 0.76 -0.76
    let code_value = $code_now
    let target = $target_now
    .include amplify_point.inc

    let rejection = -999
    ac lin 1 1meg 1meg
    let rejection = db(mag(v(vdd))/mag(v(voutp) - v(voutn)))

    * a wrong operating point voids the point
    if op_good < 1
      let rejection = -999
    end
    let offset_mv = offset*1000
    let cm_mv = cm_offset*1000
    echo "code $code_now, output $target_now V: rejection $&rejection dB, top plates $&offset_mv mV apart, common mode $&cm_mv mV"
    if rejection < worst
      let worst = rejection
    end
  end
end

let rejection_db = worst
print rejection_db
.endc
.end
