* Amplify state of navmdac_core with its bias, shared by the psrr, loop and noise benches; the DAC levels
* and vcm (t8) come from dac_ladder.inc

* supply and bias with its trim
vsupply supply 0 dc {vdd} ac 0
rsupply supply vdd 1
vtrim3 trim3_in 0 0
vtrim2 trim2_in 0 0
vtrim1 trim1_in 0 0
vtrim0 trim0_in 0 0
xbuf3 trim3_in 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 trim2_in 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 trim1_in 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 trim0_in 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbias trim3 trim2 trim1 trim0 ibn ibp icomp vdd 0 navmdac_bias
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
cwibn ibn 0 8f
cwibp ibp 0 8f

* core held in p2 with the straight crossing, vcm from the ladder midpoint
xcore t8 t8 dach dacl calp caln t8 voutp voutn sensep sensen 0 vdd 0 vdd vdd 0 vdd 0
+ 0 vdd 0 vdd vdd 0 0 vdd ibn ibp vdd 0 navmdac_core

* floating plates
* The inductors hold the floating plates at DC and are open from 1 kHz up, and a floating plate
* carries no DC current. In p2 the refresh caps sit between the outputs and cmc and hold the charge
* that p1 leaves on them, vcm - cmref, so their inner plates follow the output common mode less that
* charge. That closes the common-mode loop at DC as the refresh does over many cycles, and the
* outputs are free. The top plates are held at two levels whose difference follows the output
* difference's error from its target a thousand times over (loop_level), a loop closed at DC only, so
* the outputs sit within a few microvolts of the target in one operating point. The tanh bounds the loop's
* part to 100 mV, since an unbounded loop let Newton settle with the plates tens of volts apart. The
* noise bench keeps its own solver, on which that loop found no operating point, so it opens the loop
* and searches the plates' spread instead (amplify_search.inc). Plates held at the p1 levels would take
* the amplifier's offset current (17 uA in one mismatch sample), and the supply would modulate that
* current into the output.
vtarget target_level 0 0
vloop loop_level 0 1000
vspread spread_level 0 0
btopp top_p_level 0 v = 0.9 + v(spread_level)/2 + 0.05*tanh(v(loop_level)*(v(voutp) - v(voutn) - v(target_level)))
btopn top_n_level 0 v = 0.9 - v(spread_level)/2 - 0.05*tanh(v(loop_level)*(v(voutp) - v(voutn) - v(target_level)))
bcmref cmref_level 0 v = (v(voutp) + v(voutn))/2 - v(t8) + v(xcore.cmref)
ltopp xcore.topp top_p_level 1g
ltopn xcore.topn top_n_level 1g
lrefreshcp xcore.refreshcp cmref_level 1g
lrefreshcn xcore.refreshcn cmref_level 1g

* sense pins through the loop probes, network side first
vprobep sensep voutp dc 0 ac 0
vproben sensen voutn dc 0 ac 0
iprobep 0 sensep dc 0 ac 0
iproben 0 sensen dc 0 ac 0

* next stage and wiring
cloadp voutp 0 {cload}
cloadn voutn 0 {cload}
cwoutp voutp 0 30f
cwoutn voutn 0 30f
