v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=IBIAS}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=DIS}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=BDRIVE}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=BFEED}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=BSENSE}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=B1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=E1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/rsil.sym} 20 120 0 0 {name=RE1 w=2u l=3.6u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=E1}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/rppd.sym} -60 -160 0 0 {name=RF1 w=2u l=2.05u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -60 -190 0 0 {name=l7 lab=BFEED}
C {devices/lab_pin.sym} -60 -130 0 0 {name=l8 lab=B1}
C {sg13g2_pr/rppd.sym} -120 -160 0 0 {name=RB1 w=10u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -120 -190 0 0 {name=l9 lab=IN}
C {devices/lab_pin.sym} -120 -130 0 0 {name=l10 lab=B1}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 180 0 0 0 {name=l12 lab=B2}
C {devices/lab_pin.sym} 220 30 0 1 {name=l13 lab=E2}
C {devices/lab_pin.sym} 220 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/rsil.sym} 220 120 0 0 {name=RE2 w=2u l=3.6u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 90 0 0 {name=l15 lab=E2}
C {devices/lab_pin.sym} 220 150 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 140 -160 0 0 {name=RF2 w=2u l=2.05u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 -190 0 0 {name=l17 lab=BFEED}
C {devices/lab_pin.sym} 140 -130 0 0 {name=l18 lab=B2}
C {sg13g2_pr/rppd.sym} 80 -160 0 0 {name=RB2 w=10u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 80 -190 0 0 {name=l19 lab=IN}
C {devices/lab_pin.sym} 80 -130 0 0 {name=l20 lab=B2}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=B3}
C {devices/lab_pin.sym} 420 30 0 1 {name=l23 lab=E3}
C {devices/lab_pin.sym} 420 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/rsil.sym} 420 120 0 0 {name=RE3 w=2u l=3.6u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 90 0 0 {name=l25 lab=E3}
C {devices/lab_pin.sym} 420 150 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/rppd.sym} 340 -160 0 0 {name=RF3 w=2u l=2.05u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 -190 0 0 {name=l27 lab=BFEED}
C {devices/lab_pin.sym} 340 -130 0 0 {name=l28 lab=B3}
C {sg13g2_pr/rppd.sym} 280 -160 0 0 {name=RB3 w=10u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 -190 0 0 {name=l29 lab=IN}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l30 lab=B3}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l32 lab=B4}
C {devices/lab_pin.sym} 620 30 0 1 {name=l33 lab=E4}
C {devices/lab_pin.sym} 620 0 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/rsil.sym} 620 120 0 0 {name=RE4 w=2u l=3.6u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 90 0 0 {name=l35 lab=E4}
C {devices/lab_pin.sym} 620 150 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/rppd.sym} 540 -160 0 0 {name=RF4 w=2u l=2.05u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 -190 0 0 {name=l37 lab=BFEED}
C {devices/lab_pin.sym} 540 -130 0 0 {name=l38 lab=B4}
C {sg13g2_pr/rppd.sym} 480 -160 0 0 {name=RB4 w=10u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 -190 0 0 {name=l39 lab=IN}
C {devices/lab_pin.sym} 480 -130 0 0 {name=l40 lab=B4}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 lab=B5}
C {devices/lab_pin.sym} 820 30 0 1 {name=l43 lab=E5}
C {devices/lab_pin.sym} 820 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/rsil.sym} 820 120 0 0 {name=RE5 w=2u l=3.6u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 90 0 0 {name=l45 lab=E5}
C {devices/lab_pin.sym} 820 150 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/rppd.sym} 740 -160 0 0 {name=RF5 w=2u l=2.05u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 -190 0 0 {name=l47 lab=BFEED}
C {devices/lab_pin.sym} 740 -130 0 0 {name=l48 lab=B5}
C {sg13g2_pr/rppd.sym} 680 -160 0 0 {name=RB5 w=10u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 680 -190 0 0 {name=l49 lab=IN}
C {devices/lab_pin.sym} 680 -130 0 0 {name=l50 lab=B5}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l51 lab=OUT}
C {devices/lab_pin.sym} 980 0 0 0 {name=l52 lab=B6}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l53 lab=E6}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/rsil.sym} 1020 120 0 0 {name=RE6 w=2u l=3.6u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l55 lab=E6}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/rppd.sym} 940 -160 0 0 {name=RF6 w=2u l=2.05u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 -190 0 0 {name=l57 lab=BFEED}
C {devices/lab_pin.sym} 940 -130 0 0 {name=l58 lab=B6}
C {sg13g2_pr/rppd.sym} 880 -160 0 0 {name=RB6 w=10u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 880 -190 0 0 {name=l59 lab=IN}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l60 lab=B6}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l61 lab=OUT}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l62 lab=B7}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l63 lab=E7}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/rsil.sym} 1220 120 0 0 {name=RE7 w=2u l=3.6u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l65 lab=E7}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/rppd.sym} 1140 -160 0 0 {name=RF7 w=2u l=2.05u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 -190 0 0 {name=l67 lab=BFEED}
C {devices/lab_pin.sym} 1140 -130 0 0 {name=l68 lab=B7}
C {sg13g2_pr/rppd.sym} 1080 -160 0 0 {name=RB7 w=10u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -190 0 0 {name=l69 lab=IN}
C {devices/lab_pin.sym} 1080 -130 0 0 {name=l70 lab=B7}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l71 lab=OUT}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l72 lab=B8}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l73 lab=E8}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/rsil.sym} 1420 120 0 0 {name=RE8 w=2u l=3.6u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l75 lab=E8}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/rppd.sym} 1340 -160 0 0 {name=RF8 w=2u l=2.05u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 -190 0 0 {name=l77 lab=BFEED}
C {devices/lab_pin.sym} 1340 -130 0 0 {name=l78 lab=B8}
C {sg13g2_pr/rppd.sym} 1280 -160 0 0 {name=RB8 w=10u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 -190 0 0 {name=l79 lab=IN}
C {devices/lab_pin.sym} 1280 -130 0 0 {name=l80 lab=B8}
T {eight Nx=10 devices, 80 units: fast_hot peak under 0.8 ikf. 16.9 ohm rsil ballast each with its contacts, about 100 mV at idle, so one device's 10% area draw moves the halves' current ratio by about 0.3%} 0 180 0 0 0.2 0.2 {}
T {300 ohm feeds keep BVcer near 2.8 V; the 6 nH rail choke outside isolates them at RF. 111 ohm series base resistors} 0 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 300 0 0 {name=RFB w=2u l=2.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 270 0 0 {name=l81 lab=OUT}
C {devices/lab_pin.sym} -300 330 0 0 {name=l82 lab=FB}
C {sg13g2_pr/cap_cmim.sym} -200 300 0 0 {name=CFB model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 270 0 0 {name=l83 lab=FB}
C {devices/lab_pin.sym} -200 330 0 0 {name=l84 lab=IN}
T {384 ohm feedback (with contacts) sets the output resistance and the gain; 2.0 pF DC block} -340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1000 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l201 lab=IBIAS}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l202 lab=BR}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l203 lab=ER1}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/rsil.sym} 1820 1120 0 0 {name=RR1 w=1u l=103u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 1090 0 0 {name=l205 lab=ER1}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 1000 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l207 lab=IBIAS}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l208 lab=BR}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l209 lab=ER2}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/rsil.sym} 1940 1120 0 0 {name=RR2 w=1u l=103u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1940 1090 0 0 {name=l211 lab=ER2}
C {devices/lab_pin.sym} 1940 1150 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2040 1000 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2060 970 0 1 {name=l213 lab=IBIAS}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l214 lab=BR}
C {devices/lab_pin.sym} 2060 1030 0 1 {name=l215 lab=ER3}
C {devices/lab_pin.sym} 2060 1000 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/rsil.sym} 2060 1120 0 0 {name=RR3 w=1u l=103u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2060 1090 0 0 {name=l217 lab=ER3}
C {devices/lab_pin.sym} 2060 1150 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2160 1000 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2180 970 0 1 {name=l219 lab=IBIAS}
C {devices/lab_pin.sym} 2140 1000 0 0 {name=l220 lab=BR}
C {devices/lab_pin.sym} 2180 1030 0 1 {name=l221 lab=ER4}
C {devices/lab_pin.sym} 2180 1000 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/rsil.sym} 2180 1120 0 0 {name=RR4 w=1u l=103u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2180 1090 0 0 {name=l223 lab=ER4}
C {devices/lab_pin.sym} 2180 1150 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2280 1000 0 0 {name=QR5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2300 970 0 1 {name=l225 lab=IBIAS}
C {devices/lab_pin.sym} 2260 1000 0 0 {name=l226 lab=BR}
C {devices/lab_pin.sym} 2300 1030 0 1 {name=l227 lab=ER5}
C {devices/lab_pin.sym} 2300 1000 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/rsil.sym} 2300 1120 0 0 {name=RR5 w=1u l=103u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 1090 0 0 {name=l229 lab=ER5}
C {devices/lab_pin.sym} 2300 1150 0 0 {name=l230 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 1000 0 0 {name=QR6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l231 lab=IBIAS}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l232 lab=BR}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l233 lab=ER6}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/rsil.sym} 2420 1120 0 0 {name=RR6 w=1u l=103u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2420 1090 0 0 {name=l235 lab=ER6}
C {devices/lab_pin.sym} 2420 1150 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2520 1000 0 0 {name=QR7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2540 970 0 1 {name=l237 lab=IBIAS}
C {devices/lab_pin.sym} 2500 1000 0 0 {name=l238 lab=BR}
C {devices/lab_pin.sym} 2540 1030 0 1 {name=l239 lab=ER7}
C {devices/lab_pin.sym} 2540 1000 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/rsil.sym} 2540 1120 0 0 {name=RR7 w=1u l=103u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2540 1090 0 0 {name=l241 lab=ER7}
C {devices/lab_pin.sym} 2540 1150 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2640 1000 0 0 {name=QR8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2660 970 0 1 {name=l243 lab=IBIAS}
C {devices/lab_pin.sym} 2620 1000 0 0 {name=l244 lab=BR}
C {devices/lab_pin.sym} 2660 1030 0 1 {name=l245 lab=ER8}
C {devices/lab_pin.sym} 2660 1000 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/rsil.sym} 2660 1120 0 0 {name=RR8 w=1u l=103u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2660 1090 0 0 {name=l247 lab=ER8}
C {devices/lab_pin.sym} 2660 1150 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2760 1000 0 0 {name=QR9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2780 970 0 1 {name=l249 lab=IBIAS}
C {devices/lab_pin.sym} 2740 1000 0 0 {name=l250 lab=BR}
C {devices/lab_pin.sym} 2780 1030 0 1 {name=l251 lab=ER9}
C {devices/lab_pin.sym} 2780 1000 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/rsil.sym} 2780 1120 0 0 {name=RR9 w=1u l=103u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2780 1090 0 0 {name=l253 lab=ER9}
C {devices/lab_pin.sym} 2780 1150 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2880 1000 0 0 {name=QR10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2900 970 0 1 {name=l255 lab=IBIAS}
C {devices/lab_pin.sym} 2860 1000 0 0 {name=l256 lab=BR}
C {devices/lab_pin.sym} 2900 1030 0 1 {name=l257 lab=ER10}
C {devices/lab_pin.sym} 2900 1000 0 1 {name=l258 lab=VSS}
C {sg13g2_pr/rsil.sym} 2900 1120 0 0 {name=RR10 w=1u l=103u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2900 1090 0 0 {name=l259 lab=ER10}
C {devices/lab_pin.sym} 2900 1150 0 0 {name=l260 lab=VSS}
T {replica: ten Nx=1 units at 0.2 mA each, each drawn on its own, since the kit draws each instance's area apart and the rail moves with their mean} 1800 1180 0 0 0.2 0.2 {}
T {RR1 to RR10 716 ohm each: the array's 100 mV ballast drop at 0.2 mA, plus the density and self-heating offset to the array} 1800 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 200 0 0 {name=RFR w=5u l=17.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l95 lab=BSENSE}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l96 lab=BR}
T {RFR hangs from BSENSE, which the top level joins to BDRIVE, the RF ground behind the rail capacitor. From BFEED it took the bases' RF through the feeds, rectified it and pulled the rail down. As a port of its own it lets the loop bench break the loop on the replica's side} 1500 120 0 0 0.2 0.2 {}
T {MN1 one 10 um finger} 2060 360 0 0 0.2 0.2 {}
C {symbols/lv_nmos.sym} 2100 300 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l97 lab=PG}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l99 lab=IBIAS}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l100 lab=VSS}
C {symbols/lv_pmos.sym} 2300 100 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=75u l=0.3u ng=2 as=14.25p ad=14.25p ps=75.76u pd=75.76u}
C {devices/lab_pin.sym} 2320 70 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l102 lab=PG}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l103 lab=PG}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l104 lab=VDD}
C {symbols/lv_pmos.sym} 2500 100 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=300u l=0.3u ng=8 as=68.25p ad=57p ps=378.64u pd=303.04u}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l106 lab=DRV}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l107 lab=PG}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l108 lab=VDD}
T {MP2 at four times MP1, wide enough to source the 1.5 mA sink and the base current with 0.2 V at slow_cold} 2300 20 0 0 0.2 0.2 {}
T {MP1 and MP2 drawn as 2 and 8 fingers of 37.5 um, the PG pair centred among the DRV fingers} 2300 -10 0 0 0.2 0.2 {}
T {Every drawn MOS finger is its own instance after extraction, so the bias devices have few wide fingers} 2300 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 500 0 0 {name=RZ w=10u l=7.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l109 lab=IBIAS}
C {devices/lab_pin.sym} 2100 530 0 0 {name=l110 lab=ZC}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=CZ1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l111 lab=ZC}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CZ2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l301 lab=ZC}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l302 lab=VSS}
T {R-C on the replica collector: integrator at DC, resistive near the crossover. The ten-unit replica has ten times the one unit's transconductance, so the R-C is scaled by ten as well (200 ohm, 10 pF in two plates)} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 100 0 0 {name=RSB w=3.5u l=24.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 70 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 2700 130 0 0 {name=l114 lab=SB}
C {symbols/lv_nmos.sym} 2700 300 0 0 {name=MSB model=sg13_lv_nmos spiceprefix=X w=14u l=1u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l115 lab=SB}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l117 lab=SB}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l118 lab=VSS}
C {symbols/lv_nmos.sym} 2900 300 0 0 {name=MSK model=sg13_lv_nmos spiceprefix=X w=70u l=1u ng=5 as=15.4p ad=15.4p ps=86.2u pd=86.2u}
C {devices/lab_pin.sym} 2920 270 0 1 {name=l119 lab=BDRIVE}
C {devices/lab_pin.sym} 2920 330 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l121 lab=SB}
C {devices/lab_pin.sym} 2920 300 0 1 {name=l122 lab=VSS}
T {standing sink of 1.35 to 2.22 mA over the corners, about twice the reversed base current at the top step of fast_hot} 2700 380 0 0 0.2 0.2 {}
T {MSK five fingers of MSB's 14 um, so the 1:5 ratio holds} 2700 410 0 0 0.2 0.2 {}
T {RSB 3.5 um wide, since MSB carries a fifth of the sink} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 300 0 0 {name=CR1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 270 0 0 {name=l123 lab=BDRIVE}
C {devices/lab_pin.sym} 3100 330 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3200 300 0 0 {name=CR2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 270 0 0 {name=l125 lab=BDRIVE}
C {devices/lab_pin.sym} 3200 330 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3300 300 0 0 {name=CR3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 270 0 0 {name=l127 lab=BDRIVE}
C {devices/lab_pin.sym} 3300 330 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3400 300 0 0 {name=CR4 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 270 0 0 {name=l129 lab=BDRIVE}
C {devices/lab_pin.sym} 3400 330 0 0 {name=l130 lab=VSS}
T {20 pF on BDRIVE: dominant pole of the base loop, off the bases at RF behind the rail choke} 3100 360 0 0 0.2 0.2 {}
C {symbols/lv_nmos.sym} 3600 300 0 0 {name=MD1 model=sg13_lv_nmos spiceprefix=X w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u}
C {devices/lab_pin.sym} 3620 270 0 1 {name=l131 lab=IBIAS}
C {devices/lab_pin.sym} 3620 330 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l133 lab=DIS}
C {devices/lab_pin.sym} 3620 300 0 1 {name=l134 lab=VSS}
C {symbols/lv_nmos.sym} 3800 300 0 0 {name=MD2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 3820 270 0 1 {name=l135 lab=BDRIVE}
C {devices/lab_pin.sym} 3820 330 0 1 {name=l136 lab=VSS}
C {devices/lab_pin.sym} 3780 300 0 0 {name=l137 lab=DIS}
C {devices/lab_pin.sym} 3820 300 0 1 {name=l138 lab=VSS}
C {symbols/lv_nmos.sym} 4000 300 0 0 {name=MPD model=sg13_lv_nmos spiceprefix=X w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l139 lab=DIS}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l142 lab=VSS}
T {DIS high diverts IBIAS, starves the driver and grounds the rail; MPD is the weak pull-down} 3600 380 0 0 0.2 0.2 {}
T {MD2 one 4 um finger} 3780 410 0 0 0.2 0.2 {}
T {MD1 two 10 um fingers, wide enough to take the 2 mA IBIAS well below the replica's collector voltage} 3600 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2600 200 0 0 {name=RSNS w=4u l=2u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 170 0 0 {name=l143 lab=DRV}
C {devices/lab_pin.sym} 2600 230 0 0 {name=l144 lab=BDRIVE}
T {5.7 ohm sense in the driver output: its drop gives the driver current from labelled nets after extraction} 2640 200 0 0 0.2 0.2 {}
