* navmdac_clkbuf: clock phase buffers with matched true and complement outputs

.subckt navmdac_clkbuf p1 p1e p2 p2e cal_strobe cal ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b track_in track_in_b track_cal track_cal_b strobe cal_buf cal_buf_b vdd vss

* ph1 and ph1_b
xmn_p1_a p1_a p1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ input stage, drives the wide second stage
xmp_p1_a p1_a p1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ input stage, drives the wide second stage
xmn_p1_b p1_n p1_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives the predriver and the complement driver
xmp_p1_b p1_n p1_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ drives the predriver and the complement driver
xmn_p1_c p1_c p1_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ predriver, fanout 4
xmp_p1_c p1_c p1_n vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ predriver, fanout 4
xmn_p1_t p1_t vdd p1_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ always on, matches the predriver delay
xmp_p1_t p1_t vss p1_n vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ always on, matches the predriver delay
xmn_p1_d ph1 p1_c vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ driver, 0.3 ns edges into 0.5 pF at slow_cold
xmp_p1_d ph1 p1_c vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ driver, 0.3 ns edges into 0.5 pF at slow_cold
xmn_p1_e ph1_b p1_t vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ driver, 0.3 ns edges into 0.55 pF at slow_cold
xmp_p1_e ph1_b p1_t vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ driver, 0.3 ns edges into 0.55 pF at slow_cold

* ph1e and ph1e_b
xmn_p1e_a p1e_a p1e vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ input stage, drives the wide second stage
xmp_p1e_a p1e_a p1e vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ input stage, drives the wide second stage
xmn_p1e_b p1e_n p1e_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives the predriver and the complement driver
xmp_p1e_b p1e_n p1e_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ drives the predriver and the complement driver
xmn_p1e_c p1e_c p1e_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ predriver, fanout 4
xmp_p1e_c p1e_c p1e_n vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ predriver, fanout 4
xmn_p1e_t p1e_t vdd p1e_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ always on, matches the predriver delay
xmp_p1e_t p1e_t vss p1e_n vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ always on, matches the predriver delay
xmn_p1e_d ph1e p1e_c vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ driver, as for ph1, so the early phase keeps its lead
xmp_p1e_d ph1e p1e_c vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ driver, as for ph1, so the early phase keeps its lead
xmn_p1e_e ph1e_b p1e_t vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ driver, as for ph1, so the early phase keeps its lead
xmp_p1e_e ph1e_b p1e_t vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ driver, as for ph1, so the early phase keeps its lead

* ph2 and ph2_b
xmn_p2_a p2_a p2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ input stage, drives the wide second stage
xmp_p2_a p2_a p2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ input stage, drives the wide second stage
xmn_p2_b p2_n p2_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives the predriver and the complement driver
xmp_p2_b p2_n p2_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ drives the predriver and the complement driver
xmn_p2_c p2_c p2_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ predriver, fanout 4
xmp_p2_c p2_c p2_n vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ predriver, fanout 4
xmn_p2_t p2_t vdd p2_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ always on, matches the predriver delay
xmp_p2_t p2_t vss p2_n vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ always on, matches the predriver delay
xmn_p2_d ph2 p2_c vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ driver, 0.3 ns edges into 0.65 pF at slow_cold
xmp_p2_d ph2 p2_c vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ driver, 0.3 ns edges into 0.65 pF at slow_cold
xmn_p2_e ph2_b p2_t vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ driver, 0.3 ns edges into 0.55 pF at slow_cold
xmp_p2_e ph2_b p2_t vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ driver, 0.3 ns edges into 0.55 pF at slow_cold

* ph2e and ph2e_b
xmn_p2e_a p2e_a p2e vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ input stage, drives the wide second stage
xmp_p2e_a p2e_a p2e vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ input stage, drives the wide second stage
xmn_p2e_b p2e_n p2e_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives the predriver and the complement driver
xmp_p2e_b p2e_n p2e_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ drives the predriver and the complement driver
xmn_p2e_c p2e_c p2e_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ predriver, fanout 4
xmp_p2e_c p2e_c p2e_n vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ predriver, fanout 4
xmn_p2e_t p2e_t vdd p2e_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ always on, matches the predriver delay
xmp_p2e_t p2e_t vss p2e_n vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ always on, matches the predriver delay
xmn_p2e_d ph2e p2e_c vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ driver, as for ph2, so the early phase keeps its lead
xmp_p2e_d ph2e p2e_c vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ driver, as for ph2, so the early phase keeps its lead
xmn_p2e_e ph2e_b p2e_t vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ driver, as for ph2, so the early phase keeps its lead
xmp_p2e_e ph2e_b p2e_t vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ driver, as for ph2, so the early phase keeps its lead

* cal_buf and cal_buf_b
xmn_cal_a cal_a cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input stage
xmp_cal_a cal_a cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage
xmn_cal_b cal_n cal_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 4
xmp_cal_b cal_n cal_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fanout 4
xmn_cal_c cal_c cal_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ predriver, fanout 4
xmp_cal_c cal_c cal_n vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16 $ predriver, fanout 4
xmn_cal_t cal_t vdd cal_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always on, matches the predriver delay
xmp_cal_t cal_t vss cal_n vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16 $ always on, matches the predriver delay
xmn_cal_d cal_buf cal_c vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ driver, 0.2 pF, static through a conversion
xmp_cal_d cal_buf cal_c vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ driver, 0.2 pF, static through a conversion
xmn_cal_e cal_buf_b cal_t vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ driver, 0.37 pF, static through a conversion
xmp_cal_e cal_buf_b cal_t vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ driver, 0.37 pF, static through a conversion

* track_in = p1 and not cal, track_cal = p1 and cal
* The NAND replaces the input inverter, so both keep the phase delay of ph1.
xmn_trin_a1 trin_a p1 trin_a_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input NAND, drives the second stage
xmn_trin_a2 trin_a_s cal_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input NAND, drives the second stage
xmp_trin_a1 trin_a p1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input NAND, drives the second stage
xmp_trin_a2 trin_a cal_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input NAND, drives the second stage
xmn_trin_b trin_n trin_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the predriver and the complement driver
xmp_trin_b trin_n trin_a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ drives the predriver and the complement driver
xmn_trin_c trin_c trin_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ predriver
xmp_trin_c trin_c trin_n vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16 $ predriver
xmn_trin_t trin_t vdd trin_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ always on, sized with the complement driver
xmp_trin_t trin_t vss trin_n vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ always on, sized with the complement driver
xmn_trin_d track_in trin_c vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ driver, 0.11 pF, timed as ph1
xmp_trin_d track_in trin_c vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ driver, 0.11 pF, timed as ph1
xmn_trin_e track_in_b trin_t vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ driver, 0.26 pF, timed as ph1
xmp_trin_e track_in_b trin_t vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ driver, 0.26 pF, timed as ph1

* track_cal and track_cal_b
xmn_trcal_a1 trcal_a p1 trcal_a_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input NAND, drives the second stage
xmn_trcal_a2 trcal_a_s cal_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input NAND, drives the second stage
xmp_trcal_a1 trcal_a p1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input NAND, drives the second stage
xmp_trcal_a2 trcal_a cal_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input NAND, drives the second stage
xmn_trcal_b trcal_n trcal_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the predriver and the complement driver
xmp_trcal_b trcal_n trcal_a vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16 $ drives the predriver and the complement driver
xmn_trcal_c trcal_c trcal_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver
xmp_trcal_c trcal_c trcal_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ predriver
xmn_trcal_t trcal_t vdd trcal_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, sized with the complement driver
xmp_trcal_t trcal_t vss trcal_n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ always on, sized with the complement driver
xmn_trcal_d track_cal trcal_c vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ driver, 70 fF, timed as ph1
xmp_trcal_d track_cal trcal_c vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ driver, 70 fF, timed as ph1
xmn_trcal_e track_cal_b trcal_t vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ driver, 0.16 pF, timed as ph1
xmp_trcal_e track_cal_b trcal_t vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ driver, 0.16 pF, timed as ph1

* strobe
* Low fanout for a 50 fF line, so the strobe keeps its schematic delay from cal_strobe (0.27 ns at
* slow_cold), which the strobe time was set with.
xmn_st_a st_a cal_strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input stage
xmp_st_a st_a cal_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ input stage
xmn_st_b st_n st_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 2
xmp_st_b st_n st_a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ fanout 2
xmn_st_c st_c st_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout 2
xmp_st_c st_c st_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ fanout 2
xmn_st_d strobe st_c vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ driver, 50 fF
xmp_st_d strobe st_c vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ driver, 50 fF

.ends navmdac_clkbuf
