* navmdac_comp: switched-capacitor comparator with auto-zeroed preamplifier and StrongARM latch

.subckt navmdac_comp inp inn rp rn altp altn cal cal_b ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b
+ strobe ib outp outn vdd vss

* phase select by cal
* cal is static for a whole conversion, so pass gates are enough to steer the clocks. With cal low the
* reference is sampled in ph2 and the latch fires as ph1e falls. With cal high the phases swap and the
* latch follows strobe.
xmr1 gref cal_b ph2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clock pass gate, minimum
xmr2 gref cal ph2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, minimum
xmr3 gref cal ph1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clock pass gate, minimum
xmr4 gref cal_b ph1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, minimum
xmr5 gref_b cal_b ph2_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clock pass gate, minimum
xmr6 gref_b cal ph2_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, minimum
xmr7 gref_b cal ph1_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clock pass gate, minimum
xmr8 gref_b cal_b ph1_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, minimum

xmz1 grst cal_b ph2e vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clock pass gate, minimum
xmz2 grst cal ph2e vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, minimum
xmz3 grst cal ph1e vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clock pass gate, minimum
xmz4 grst cal_b ph1e vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, minimum
xmz5 grst_b cal_b ph2e_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clock pass gate, minimum
xmz6 grst_b cal ph2e_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, minimum
xmz7 grst_b cal ph1e_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clock pass gate, minimum
xmz8 grst_b cal_b ph1e_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, minimum

xmi1 gin cal_b ph1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clock pass gate, minimum
xmi2 gin cal ph1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, minimum
xmi3 gin cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clock pass gate, minimum
xmi4 gin_b cal_b ph1_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clock pass gate, minimum
xmi5 gin_b cal ph1_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, minimum
xmi6 gin_b cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, minimum

xma1 galt cal ph2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clock pass gate, minimum
xma2 galt cal_b ph2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, minimum
xma3 galt cal_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clock pass gate, minimum
xma4 galt_b cal ph2_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clock pass gate, minimum
xma5 galt_b cal_b ph2_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, minimum
xma6 galt_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, minimum

xml1 glat cal_b ph1e_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, drives the latch clock
xml2 glat cal ph1e_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clock pass gate, drives the latch clock
xml3 glat cal strobe vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pass gate, drives the latch clock
xml4 glat cal_b strobe vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clock pass gate, drives the latch clock
xml5 glat_b glat vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; inverter, minimum
xml6 glat_b glat vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter, minimum

* input switches
* lvt pairs keep every switch on across 0.5 to 1.3 V at 1.71 V. Each is about 8 kohm at slow_cold,
* which settles the 40 fF plate in well under a nanosecond.
xsrp bp gref rp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, 8 kohm at slow_cold
xsrp2 bp gref_b rp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch, 8 kohm at slow_cold
xsip bp gin inp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, 8 kohm at slow_cold
xsip2 bp gin_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch, 8 kohm at slow_cold
xsap bp galt altp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, 8 kohm at slow_cold
xsap2 bp galt_b altp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch, 8 kohm at slow_cold
xsrn bn gref rn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, 8 kohm at slow_cold
xsrn2 bn gref_b rn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch, 8 kohm at slow_cold
xsin bn gin inn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, 8 kohm at slow_cold
xsin2 bn gin_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch, 8 kohm at slow_cold
xsan bn galt altn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, 8 kohm at slow_cold
xsan2 bn galt_b altn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch, 8 kohm at slow_cold

* sampling capacitors
xcp tp bp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcn tn bn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* auto-zero
* Each top plate is tied to the preamplifier drain of its own input device, so the preamplifier
* offset is stored on the capacitors. Small gates keep the charge injected on release near 1 mV.
xstp tp grst dn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset switch, small for low injection
xstp2 tp grst_b dn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset switch, small for low injection
xstn tn grst dp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset switch, small for low injection
xstn2 tn grst_b dp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset switch, small for low injection

* preamplifier
* In calibration the latch fires while the residue is still rising, so dp and dn must follow it through
* the drawn wire on them. 20 uA a side into 25 kohm gives a time constant that the wire can afford.
xpip dn tp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 16, 10 uA
xpip2 dn tp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 16, 10 uA
xpin dp tn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 16, 10 uA
xpin2 dp tn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 16, 10 uA
xpt1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of icomp diode, 10 uA
xpt2 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of icomp diode, 10 uA
xpt3 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of icomp diode, 10 uA
xpt4 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of icomp diode, 10 uA
* 25 kohm loads give a gain near 8 and keep the drains 0.5 V below vdd
* Each load is two strips in series, so the layout can place them in common centroid. Two 11.57 um
* strips give 24.95 kohm at tt, heads included.
xrlp1 vdd dpr vss sky130_fd_pr__res_high_po w=0.35 l=11.57
xrlp2 dpr dp vss sky130_fd_pr__res_high_po w=0.35 l=11.57
xrln1 vdd dnr vss sky130_fd_pr__res_high_po w=0.35 l=11.57
xrln2 dnr dn vss sky130_fd_pr__res_high_po w=0.35 l=11.57

* latch
xlap xa dp ltail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matching, offset divided by preamp gain
xlan xb dn ltail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matching, offset divided by preamp gain
xlt ltail glat vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clocked tail
xlna la lb xa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration
xlnb lb la xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration
* lvt pull-ups so the latch still regenerates at 1.71 V and -40 C
xlpa la lb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration
xlpb lb la vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration
xlr1 la glat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge
xlr2 lb glat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge
xlr3 xa glat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge
xlr4 xb glat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge

* clocked output buffers
* Both latch nodes drive one identical NOR gate, so they see equal loads. The outputs are low
* while the latch is in precharge and follow the decision while it holds.
xbp1 bpm glat_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; buffer, drives decode input and wire
xbp2 outp la bpm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; buffer, drives decode input and wire
xbp3 outp la vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; buffer, drives decode input and wire
xbp4 outp glat_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; buffer, drives decode input and wire
xbn1 bnm glat_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; buffer, drives decode input and wire
xbn2 outn lb bnm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; buffer, drives decode input and wire
xbn3 outn lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; buffer, drives decode input and wire
xbn4 outn glat_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; buffer, drives decode input and wire

.ends navmdac_comp
