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

.include amplify_guard.inc
