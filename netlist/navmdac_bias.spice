* navmdac_bias: constant-gm reference, start-up and 4-bit amplifier current trim

.subckt navmdac_bias trim3 trim2 trim1 trim0 ibn ibp icomp vdd vss

* constant-gm core, K = 4
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ gm/ID 15, 10 uA
xmn2a vbp vbn src vss sky130_fd_pr__nfet_01v8 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ gm/ID 20, 2.5 uA a copy
xmn2b vbp vbn src vss sky130_fd_pr__nfet_01v8 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ gm/ID 20, 2.5 uA a copy
xmn2c vbp vbn src vss sky130_fd_pr__nfet_01v8 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ gm/ID 20, 2.5 uA a copy
xmn2d vbp vbn src vss sky130_fd_pr__nfet_01v8 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ gm/ID 20, 2.5 uA a copy
xrs src vss vss sky130_fd_pr__res_high_po w=1.41 l=25.2
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 $ gm/ID 10, 10 uA as 15 units of 0.67 uA
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 $ gm/ID 10, 10 uA

* start-up
xms1 vbp kick vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector, off once vbn is up
xms2 kick vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, nA once vbn is up
xms3 kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down, outruns xms2 by 100x

* cascode gate bias
* Each trim bit that turns on connects its cascode gate line, parked at a rail with about 60 fF of drawn
* wire, to vcasn or vcasp. At 2.5 uA these lines took 150 ns to recover, through the next cycle's test, so
* they run at ten times that.
xmbp1 vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 $ diode sets the mirror Vsd near 0.25 V, 23 uA
xmbp2 vcasp vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=10 $ gm/ID 15, 23 uA
xmbn1 vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 $ gm/ID 10, 27 uA
xmbn2 vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 $ diode sets the mirror Vds near 0.25 V at 60 uA, 27 uA

* nmos reference, 15 units
xmr1 rp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=30 $ gm/ID 10, 20 uA
xmr2 nref vcasp rp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=30 $ cascode, gm/ID 12, 20 uA
xmr3 nref vcasn rn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 $ cascode, gm/ID 15, 20 uA
xmr4 rn nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 $ gm/ID 12, 20 uA

* trim switches, per bit
xti0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xti0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xtp0u cgp0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, parks the cascode gate at vdd
xtp0s cgp0 trim0 vcasp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, passes vcasp
xtn0d cgn0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, parks the cascode gate at vss
xtn0s cgn0 trim0 vcasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, passes vcasn
xtn0t cgn0 trimb0 vcasn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, passes vcasn

xti1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xti1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xtp1u cgp1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xtp1s cgp1 trim1 vcasp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xtn1d cgn1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xtn1s cgn1 trim1 vcasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xtn1t cgn1 trimb1 vcasn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch

xti2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xti2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xtp2u cgp2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xtp2s cgp2 trim2 vcasp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xtn2d cgn2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xtn2s cgn2 trim2 vcasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xtn2t cgn2 trimb2 vcasn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch

xti3p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xti3n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xtp3u cgp3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xtp3s cgp3 trim3 vcasp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xtn3d cgn3 trimb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xtn3s cgn3 trim3 vcasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xtn3t cgn3 trimb3 vcasn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch

* ibn source, 15 units plus 2, 4, 8, 16
xpa base_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=30 $ gm/ID 10, 20 uA
xpc ibn vcasp base_p vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=30 $ cascode, gm/ID 12, 20 uA
xpa0 leg_p0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 $ gm/ID 10, 2.7 uA
xpc0 ibn cgp0 leg_p0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 $ cascode and switch, gm/ID 12, 2.7 uA
xpa1 leg_p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 $ gm/ID 10, 5.3 uA
xpc1 ibn cgp1 leg_p1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 $ cascode and switch, gm/ID 12, 5.3 uA
xpa2 leg_p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 $ gm/ID 10, 10.7 uA
xpc2 ibn cgp2 leg_p2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 $ cascode and switch, gm/ID 12, 10.7 uA
xpa3 leg_p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 $ gm/ID 10, 21.3 uA
xpc3 ibn cgp3 leg_p3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 $ cascode and switch, gm/ID 12, 21.3 uA

* ibp sink, 15 units plus 2, 4, 8, 16
xna base_n nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 $ gm/ID 12, 20 uA
xnc ibp vcasn base_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 $ cascode, gm/ID 15, 20 uA
xna0 leg_n0 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 $ gm/ID 12, 2.7 uA
xnc0 ibp cgn0 leg_n0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 $ cascode and switch, gm/ID 15, 2.7 uA
xna1 leg_n1 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 $ gm/ID 12, 5.3 uA
xnc1 ibp cgn1 leg_n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 $ cascode and switch, gm/ID 15, 5.3 uA
xna2 leg_n2 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 $ gm/ID 12, 10.7 uA
xnc2 ibp cgn2 leg_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 $ cascode and switch, gm/ID 15, 10.7 uA
xna3 leg_n3 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 $ gm/ID 12, 21.3 uA
xnc3 ibp cgn3 leg_n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 $ cascode and switch, gm/ID 15, 21.3 uA

* comparator tail reference, 10 uA
xcp icomp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 $ gm/ID 10, 10 uA
xcn icomp icomp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode the comparator tails mirror, 10 uA

.ends navmdac_bias
