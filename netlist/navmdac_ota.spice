* navmdac Castello-Gray class-AB amplifier

* cmref is an extra port: the CMFB reference, the gate voltage of a replica of the common-mode devices
.subckt navmdac_ota inp inn outp outn cmc cmref ibn ibp vdd vss

* bias diodes
* gm/ID 15, 5 x 12 uA at code 15
xnb1 ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xnb2 ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xnb3 ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xnb4 ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xnb5 ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
* gm/ID 8, 5 x 12 uA at code 15
xpb1 bb ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb2 bb ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb3 bb ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb4 bb ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb5 bb ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the pmos diodes sit under a cascode like the output sources, so their Vsd match and the mirrors stay accurate
xpbk ibp vcp bb vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* cascode gate voltages
* nmos cascode gate: diode at high density, 12 uA
xpvcn vcn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* pmos cascode gate sits near 0.2 V at slow_cold, so its sink runs in weak inversion
xnvcp vcp ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xpvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* CMFB reference replica, 12 uA in two fingers, half of each common-mode side
xpref rp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprk cmref vcp rp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnrk cmref vcn rn vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
xnref rn cmref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref2 rn cmref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level-shift followers, flipped so their current stays fixed
* Each follower runs at twice the input device's current in twice its width, so the quad's bias ratio
* holds and the followers' share of the amplifier noise halves.
* 4 x 12 uA
xpfp1 xp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfp2 xp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfp3 xp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfp4 xp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfn1 xn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfn2 xn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfn3 xn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfn4 xn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 15, 2 x 24 uA
xmfp xp inp sp vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmfp2 xp inp sp vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmfp3 xp inp sp vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmfp4 xp inp sp vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmfn xn inn sn vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmfn2 xn inn sn vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmfn3 xn inn sn vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmfn4 xn inn sn vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
* gm/ID 15, 72 uA
xmbp sp xp vss vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
xmbn sn xn vss vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58

* cross-coupled input devices
* gm/ID 15, 24 uA
xmip dp inp sn vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmip2 dp inp sn vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmin dn inn sp vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmin2 dn inn sp vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98

* current mirrors
* 24 uA in two fingers of the first cut's size, for the common centroid and a lower overdrive: over
* thirty draws the output common mode spread half as much and the supply rejection rose (design notes)
xpdp ddp dp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpdp2 ddp dp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpdn ddn dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpdn2 ddn dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcp dcp dp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcp2 dcp dp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcn dcn dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcn2 dcn dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cascodes at the output density, 24 uA
xpdkp dp vcp ddp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpdkn dn vcp ddn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpckp ep vcp dcp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpckn en vcp dcn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnekp ep vcn dep vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38
xnekp2 ep vcn dep vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38
xnekn en vcn den vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38
xnekn2 en vcn den vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38
* gm/ID 12, 24 uA
xnep dep ep vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnep2 dep ep vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnen den en vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnen2 den en vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output, positive side
* pull-up 4 x 12 uA, source 2 x 12 uA
xpop1 up dp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpop3 up dp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpop2 up dp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpop4 up dp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpmp up ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmp2 up ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 72 uA
xpkp outp vcp up vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 72 uA
xnkp outp vcn wp vss sky130_fd_pr__nfet_01v8_lvt w=8.5 l=0.35 ad=2.465 as=2.465 pd=17.58 ps=17.58
* pull-down 2 x 24 uA, common-mode control 4 x 6 uA
* The common-mode devices carry twice the replica's current, so that at code 0 their range covers the
* pull-ups' and pull-downs' mismatch: with 12 uA one draw in thirty sat 237 mV low (design notes).
xnop1 wp en vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnop3 wp en vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnop2 wp en vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnop4 wp en vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncp wp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncp2 wp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncp3 wp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncp4 wp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output, negative side
xpon1 un dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpon3 un dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpon2 un dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpon4 un dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpmn un ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmn2 un ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpkn outn vcp un vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnkn outn vcn wn vss sky130_fd_pr__nfet_01v8_lvt w=8.5 l=0.35 ad=2.465 as=2.465 pd=17.58 ps=17.58
xnon1 wn ep vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnon3 wn ep vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnon2 wn ep vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnon4 wn ep vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncn wn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncn2 wn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncn3 wn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncn4 wn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends navmdac_ota
