* DAC levels and vcm of the amplify-state benches from the stage's own ladder

* references and ladder, code 7 selected (taps 15 and 1)
* The select gates sit on vdd and 0 as the decode drives them, so the supply reaches the DAC levels
* through their gates and bodies as in the stage.
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 20
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 20
xladder vrefp vrefn t2 t4 t6 t8 t10 t12 t14 calp caln 0 vdd 0 vdd 0 vdd vdd 0 dach dacl vdd 0
+ navmdac_ladder
.include ladder_wires.inc
