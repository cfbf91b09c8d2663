v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {five 8u fingers, near weak inversion} -330 -400 0 0 0.2 0.2 {}
T {six fingers, trips 7.75 mV high} 310 -480 0 0 0.2 0.2 {}
T {copy of bias diode} -230 -270 0 0 0.2 0.2 {}
T {wide, little drop} -230 -150 0 0 0.2 0.2 {}
T {large area for matching} -260 -650 0 0 0.2 0.2 {}
T {large area for matching} 640 100 0 0 0.2 0.2 {}
T {large area for matching} 1120 -560 0 0 0.2 0.2 {}
T {parks cmp high when off} 860 -560 0 0 0.2 0.2 {}
T {long, limits crowbar} 1400 50 0 0 0.2 0.2 {}
T {INPUT PAIR AND TAIL} -700 320 0 0 0.3 0.3 {}
T {MINN has one finger more than MINP, so the trip point sits half an LSB (7.75 mV) above INN.
The pair runs close to weak inversion, where that offset follows kT/q and hardly moves with process.} -700 360 0 0 0.2 0.2 {}
T {LOADS AND MIRRORS ON VDDH} -700 440 0 0 0.3 0.3 {}
T {DOWN-SHIFT TO VDD} 400 320 0 0 0.3 0.3 {}
T {Both branch currents are mirrored to VSS before they reach the VDD side, so no node that swings
from VSS to VDDH drives an hv gate.} 400 360 0 0 0.2 0.2 {}
T {OUTPUT AND DISABLE} 1300 320 0 0 0.3 0.3 {}
T {OUT pulses high for about 250 ns after EN rises, because the pull-down path is one mirror shorter
than the pull-up path. Ignore OUT until 1 us after enable.} 1300 360 0 0 0.2 0.2 {}
T {EN inverted for the clamps} -500 120 0 0 0.2 0.2 {}
T {clamps mirror gate while disabled} 340 150 0 0 0.2 0.2 {}
T {clamps mirror gate while disabled} 620 150 0 0 0.2 0.2 {}
T {parks VDD mirror off while disabled} 960 -440 0 0 0.2 0.2 {}
T {4 nA trickle, holds pair and loads while disabled} -460 -200 0 0 0.2 0.2 {}
N 0 -740 0 -690 {}
N -20 -660 0 -660 {}
N -20 -740 -20 -660 {}
N 240 -740 240 -690 {}
N 220 -660 240 -660 {}
N 220 -740 220 -660 {}
N 40 -660 80 -660 {}
N 80 -660 80 -600 {}
N 0 -600 80 -600 {}
N 0 -630 0 -600 {}
N 0 -600 0 -560 {}
N 0 -560 0 -450 {}
N 240 -630 240 -600 {}
N 240 -600 240 -450 {}
N -500 -420 -40 -420 {}
N 0 -390 0 -320 {}
N 0 -320 120 -320 {}
N 120 -320 240 -320 {}
N 240 -390 240 -320 {}
N 0 -420 20 -420 {}
N 20 -420 20 -370 {}
N 20 -370 140 -370 {}
N 140 -370 220 -370 {}
N 220 -420 220 -370 {}
N 220 -420 240 -420 {}
N 140 -370 140 -240 {}
N 140 -240 140 -120 {}
N 140 -120 140 -60 {}
N 120 -60 140 -60 {}
N 120 -240 140 -240 {}
N 120 -120 140 -120 {}
N 120 -320 120 -270 {}
N 120 -210 120 -150 {}
N 120 -90 120 -60 {}
N 120 -60 120 240 {}
N -500 -240 80 -240 {}
N -700 -120 -620 -120 {}
N -620 -120 80 -120 {}
N -500 -20 300 -20 {}
N 300 -420 300 -20 {}
N 280 -420 300 -420 {}
N 440 -740 440 -690 {}
N 440 -660 460 -660 {}
N 460 -740 460 -660 {}
N 720 -740 720 -690 {}
N 720 -660 740 -660 {}
N 740 -740 740 -660 {}
N 280 -660 320 -660 {}
N 320 -660 400 -660 {}
N 320 -660 320 -600 {}
N 240 -600 320 -600 {}
N 0 -560 680 -560 {}
N 680 -660 680 -560 {}
N 440 -630 440 -20 {}
N 440 -20 440 10 {}
N 480 40 500 40 {}
N 500 40 520 40 {}
N 500 -20 500 40 {}
N 440 -20 500 -20 {}
N 440 70 440 240 {}
N 420 40 440 40 {}
N 420 40 420 240 {}
N 560 70 560 240 {}
N 560 40 580 40 {}
N 580 40 580 240 {}
N 720 -630 720 -20 {}
N 720 -20 720 10 {}
N 760 40 780 40 {}
N 780 40 800 40 {}
N 780 -20 780 40 {}
N 720 -20 780 -20 {}
N 720 70 720 240 {}
N 700 40 720 40 {}
N 700 40 700 240 {}
N 840 70 840 240 {}
N 840 40 860 40 {}
N 860 40 860 240 {}
N 920 -820 920 -690 {}
N 920 -660 940 -660 {}
N 940 -820 940 -660 {}
N 1100 -820 1100 -690 {}
N 1080 -660 1100 -660 {}
N 1080 -820 1080 -660 {}
N 1260 -820 1260 -690 {}
N 1260 -660 1280 -660 {}
N 1280 -820 1280 -660 {}
N 1140 -660 1180 -660 {}
N 1180 -660 1220 -660 {}
N 1180 -660 1180 -600 {}
N 1100 -600 1180 -600 {}
N 1100 -630 1100 -600 {}
N 1100 -600 1100 -260 {}
N 560 -260 1100 -260 {}
N 560 -260 560 10 {}
N 1260 -630 1260 -80 {}
N 840 -80 840 10 {}
N 840 -80 920 -80 {}
N 920 -80 1260 -80 {}
N 920 -630 920 -80 {}
N -620 -780 -620 -120 {}
N -620 -780 860 -780 {}
N 860 -780 860 -660 {}
N 860 -660 880 -660 {}
N 1460 -820 1460 -190 {}
N 1460 -160 1480 -160 {}
N 1480 -820 1480 -160 {}
N 1460 30 1460 240 {}
N 1460 0 1480 0 {}
N 1480 0 1480 240 {}
N 1420 -160 1420 -80 {}
N 1420 -80 1420 0 {}
N 1260 -80 1420 -80 {}
N 1460 -130 1460 -80 {}
N 1460 -80 1460 -30 {}
N 1660 -820 1660 -190 {}
N 1660 -160 1680 -160 {}
N 1680 -820 1680 -160 {}
N 1660 30 1660 240 {}
N 1660 0 1680 0 {}
N 1680 0 1680 240 {}
N 1620 -160 1620 -80 {}
N 1620 -80 1620 0 {}
N 1460 -80 1620 -80 {}
N 1660 -130 1660 -80 {}
N 1660 -80 1660 -30 {}
N 1860 -820 1860 -190 {}
N 1860 -160 1880 -160 {}
N 1880 -820 1880 -160 {}
N 1860 30 1860 240 {}
N 1860 0 1880 0 {}
N 1880 0 1880 240 {}
N 1820 -160 1820 -80 {}
N 1820 -80 1820 0 {}
N 1660 -80 1820 -80 {}
N 1860 -130 1860 -80 {}
N 1860 -80 1860 -30 {}
N 1860 -80 2000 -80 {}
N -700 -740 -20 -740 {}
N -20 -740 0 -740 {}
N 0 -740 220 -740 {}
N 220 -740 240 -740 {}
N 240 -740 440 -740 {}
N 440 -740 460 -740 {}
N 460 -740 720 -740 {}
N 720 -740 740 -740 {}
N -700 -820 920 -820 {}
N 920 -820 940 -820 {}
N 940 -820 1080 -820 {}
N 1080 -820 1100 -820 {}
N 1100 -820 1260 -820 {}
N 1260 -820 1280 -820 {}
N 1280 -820 1460 -820 {}
N 1460 -820 1480 -820 {}
N 1480 -820 1660 -820 {}
N 1660 -820 1680 -820 {}
N 1680 -820 1860 -820 {}
N 1860 -820 1880 -820 {}
N -700 240 120 240 {}
N 120 240 420 240 {}
N 420 240 440 240 {}
N 440 240 560 240 {}
N 560 240 580 240 {}
N 580 240 700 240 {}
N 700 240 720 240 {}
N 720 240 840 240 {}
N 840 240 860 240 {}
N 860 240 1460 240 {}
N 1460 240 1480 240 {}
N 1480 240 1660 240 {}
N 1660 240 1680 240 {}
N 1680 240 1860 240 {}
N 1860 240 1880 240 {}
N -620 -120 -620 60 {}
N -620 60 -620 160 {}
N -620 60 -600 60 {}
N -620 160 -600 160 {}
N -560 60 -540 60 {}
N -540 60 -540 30 {}
N -540 30 -560 30 {}
N -560 30 -560 -820 {}
N -560 90 -560 130 {}
N -560 190 -560 240 {}
N -560 160 -540 160 {}
N -540 160 -540 190 {}
N -540 190 -560 190 {}
N -560 110 -520 110 {}
N -520 110 -520 200 {}
N -520 200 460 200 {}
N 460 200 460 110 {}
N 460 200 740 200 {}
N 740 200 740 110 {}
N 500 80 500 40 {}
N 500 140 500 240 {}
N 500 110 520 110 {}
N 520 110 520 140 {}
N 520 140 500 140 {}
N 780 80 780 40 {}
N 780 140 780 240 {}
N 780 110 800 110 {}
N 800 110 800 140 {}
N 800 140 780 140 {}
N 1060 -530 1060 -820 {}
N 1060 -470 1100 -470 {}
N 1060 -500 1080 -500 {}
N 1080 -500 1080 -530 {}
N 1080 -530 1060 -530 {}
N 860 -660 860 -500 {}
N 860 -500 1020 -500 {}
N -220 -180 -220 -240 {}
N -180 -210 120 -210 {}
N -180 -150 -180 -60 {}
N -180 -60 120 -60 {}
N -180 -180 -160 -180 {}
N -160 -180 -160 -150 {}
N -160 -150 -180 -150 {}
C {iopin.sym} -700 -820 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -700 -740 0 1 {name=p2 lab=VDDH sim_pinnumber=2}
C {iopin.sym} -700 240 0 1 {name=p3 lab=VSS sim_pinnumber=3}
C {ipin.sym} -500 -240 0 0 {name=p4 lab=NBIAS sim_pinnumber=4}
C {ipin.sym} -500 -420 0 0 {name=p5 lab=INP sim_pinnumber=5}
C {ipin.sym} -500 -20 0 0 {name=p6 lab=INN sim_pinnumber=6}
C {ipin.sym} -700 -120 0 0 {name=p7 lab=EN sim_pinnumber=7}
C {opin.sym} 2000 -80 0 0 {name=p8 lab=OUT sim_pinnumber=8}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -420 0 0 {name=MINP l=1.7u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -420 0 1 {name=MINN l=1.7u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -240 0 0 {name=MTAIL l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=MENT l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -660 0 1 {name=MLDL l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -660 0 1 {name=MLDR l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -660 0 0 {name=MMRL l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -660 0 0 {name=MMRR l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 40 0 1 {name=MDNL l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 40 0 0 {name=MSNL l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 40 0 1 {name=MDNR l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 40 0 0 {name=MSNR l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -660 0 1 {name=MUPD l=4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -660 0 0 {name=MUPM l=4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -660 0 0 {name=MHOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -160 0 0 {name=MI1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MI1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -160 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 0 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -160 0 0 {name=MI3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 0 0 0 {name=MI3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 60 0 0 {name=MENBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 160 0 0 {name=MENBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 110 0 0 {name=MCLR l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 110 0 0 {name=MCLL l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -500 0 0 {name=MCLU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -180 0 0 {name=MTRK l=150u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
