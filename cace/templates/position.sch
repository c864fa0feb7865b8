v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* position.sch   position error of eight blocks on the charge-division chain
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {anode_preamp.sym} 600 0 0 0 {name=x1}
N 480 -60 440 -60 {lab=IN1}
C {devices/lab_pin.sym} 440 -60 0 0 {name=p1 sig_type=std_logic lab=IN1}
N 720 -60 760 -60 {lab=N1}
C {devices/lab_pin.sym} 760 -60 0 1 {name=p2 sig_type=std_logic lab=N1}
N 480 0 440 0 {lab=G0}
C {devices/lab_pin.sym} 440 0 0 0 {name=p3 sig_type=std_logic lab=G0}
N 480 20 440 20 {lab=G1}
C {devices/lab_pin.sym} 440 20 0 0 {name=p4 sig_type=std_logic lab=G1}
N 480 40 440 40 {lab=G2}
C {devices/lab_pin.sym} 440 40 0 0 {name=p5 sig_type=std_logic lab=G2}
N 480 60 440 60 {lab=G3}
C {devices/lab_pin.sym} 440 60 0 0 {name=p6 sig_type=std_logic lab=G3}
N 600 -120 600 -160 {lab=VDD}
C {devices/lab_pin.sym} 600 -160 0 0 {name=p7 sig_type=std_logic lab=VDD}
N 600 120 600 160 {lab=GND}
C {devices/gnd.sym} 600 160 0 0 {name=l8 lab=GND}
C {anode_preamp.sym} 1200 0 0 0 {name=x2}
N 1080 -60 1040 -60 {lab=IN2}
C {devices/lab_pin.sym} 1040 -60 0 0 {name=p9 sig_type=std_logic lab=IN2}
N 1320 -60 1360 -60 {lab=N2}
C {devices/lab_pin.sym} 1360 -60 0 1 {name=p10 sig_type=std_logic lab=N2}
N 1080 0 1040 0 {lab=G0}
C {devices/lab_pin.sym} 1040 0 0 0 {name=p11 sig_type=std_logic lab=G0}
N 1080 20 1040 20 {lab=G1}
C {devices/lab_pin.sym} 1040 20 0 0 {name=p12 sig_type=std_logic lab=G1}
N 1080 40 1040 40 {lab=G2}
C {devices/lab_pin.sym} 1040 40 0 0 {name=p13 sig_type=std_logic lab=G2}
N 1080 60 1040 60 {lab=G3}
C {devices/lab_pin.sym} 1040 60 0 0 {name=p14 sig_type=std_logic lab=G3}
N 1200 -120 1200 -160 {lab=VDD}
C {devices/lab_pin.sym} 1200 -160 0 0 {name=p15 sig_type=std_logic lab=VDD}
N 1200 120 1200 160 {lab=GND}
C {devices/gnd.sym} 1200 160 0 0 {name=l16 lab=GND}
C {anode_preamp.sym} 1800 0 0 0 {name=x3}
N 1680 -60 1640 -60 {lab=IN3}
C {devices/lab_pin.sym} 1640 -60 0 0 {name=p17 sig_type=std_logic lab=IN3}
N 1920 -60 1960 -60 {lab=N3}
C {devices/lab_pin.sym} 1960 -60 0 1 {name=p18 sig_type=std_logic lab=N3}
N 1680 0 1640 0 {lab=G0}
C {devices/lab_pin.sym} 1640 0 0 0 {name=p19 sig_type=std_logic lab=G0}
N 1680 20 1640 20 {lab=G1}
C {devices/lab_pin.sym} 1640 20 0 0 {name=p20 sig_type=std_logic lab=G1}
N 1680 40 1640 40 {lab=G2}
C {devices/lab_pin.sym} 1640 40 0 0 {name=p21 sig_type=std_logic lab=G2}
N 1680 60 1640 60 {lab=G3}
C {devices/lab_pin.sym} 1640 60 0 0 {name=p22 sig_type=std_logic lab=G3}
N 1800 -120 1800 -160 {lab=VDD}
C {devices/lab_pin.sym} 1800 -160 0 0 {name=p23 sig_type=std_logic lab=VDD}
N 1800 120 1800 160 {lab=GND}
C {devices/gnd.sym} 1800 160 0 0 {name=l24 lab=GND}
C {anode_preamp.sym} 2400 0 0 0 {name=x4}
N 2280 -60 2240 -60 {lab=IN4}
C {devices/lab_pin.sym} 2240 -60 0 0 {name=p25 sig_type=std_logic lab=IN4}
N 2520 -60 2560 -60 {lab=N4}
C {devices/lab_pin.sym} 2560 -60 0 1 {name=p26 sig_type=std_logic lab=N4}
N 2280 0 2240 0 {lab=G0}
C {devices/lab_pin.sym} 2240 0 0 0 {name=p27 sig_type=std_logic lab=G0}
N 2280 20 2240 20 {lab=G1}
C {devices/lab_pin.sym} 2240 20 0 0 {name=p28 sig_type=std_logic lab=G1}
N 2280 40 2240 40 {lab=G2}
C {devices/lab_pin.sym} 2240 40 0 0 {name=p29 sig_type=std_logic lab=G2}
N 2280 60 2240 60 {lab=G3}
C {devices/lab_pin.sym} 2240 60 0 0 {name=p30 sig_type=std_logic lab=G3}
N 2400 -120 2400 -160 {lab=VDD}
C {devices/lab_pin.sym} 2400 -160 0 0 {name=p31 sig_type=std_logic lab=VDD}
N 2400 120 2400 160 {lab=GND}
C {devices/gnd.sym} 2400 160 0 0 {name=l32 lab=GND}
C {anode_preamp.sym} 3000 0 0 0 {name=x5}
N 2880 -60 2840 -60 {lab=IN5}
C {devices/lab_pin.sym} 2840 -60 0 0 {name=p33 sig_type=std_logic lab=IN5}
N 3120 -60 3160 -60 {lab=N5}
C {devices/lab_pin.sym} 3160 -60 0 1 {name=p34 sig_type=std_logic lab=N5}
N 2880 0 2840 0 {lab=G0}
C {devices/lab_pin.sym} 2840 0 0 0 {name=p35 sig_type=std_logic lab=G0}
N 2880 20 2840 20 {lab=G1}
C {devices/lab_pin.sym} 2840 20 0 0 {name=p36 sig_type=std_logic lab=G1}
N 2880 40 2840 40 {lab=G2}
C {devices/lab_pin.sym} 2840 40 0 0 {name=p37 sig_type=std_logic lab=G2}
N 2880 60 2840 60 {lab=G3}
C {devices/lab_pin.sym} 2840 60 0 0 {name=p38 sig_type=std_logic lab=G3}
N 3000 -120 3000 -160 {lab=VDD}
C {devices/lab_pin.sym} 3000 -160 0 0 {name=p39 sig_type=std_logic lab=VDD}
N 3000 120 3000 160 {lab=GND}
C {devices/gnd.sym} 3000 160 0 0 {name=l40 lab=GND}
C {anode_preamp.sym} 3600 0 0 0 {name=x6}
N 3480 -60 3440 -60 {lab=IN6}
C {devices/lab_pin.sym} 3440 -60 0 0 {name=p41 sig_type=std_logic lab=IN6}
N 3720 -60 3760 -60 {lab=N6}
C {devices/lab_pin.sym} 3760 -60 0 1 {name=p42 sig_type=std_logic lab=N6}
N 3480 0 3440 0 {lab=G0}
C {devices/lab_pin.sym} 3440 0 0 0 {name=p43 sig_type=std_logic lab=G0}
N 3480 20 3440 20 {lab=G1}
C {devices/lab_pin.sym} 3440 20 0 0 {name=p44 sig_type=std_logic lab=G1}
N 3480 40 3440 40 {lab=G2}
C {devices/lab_pin.sym} 3440 40 0 0 {name=p45 sig_type=std_logic lab=G2}
N 3480 60 3440 60 {lab=G3}
C {devices/lab_pin.sym} 3440 60 0 0 {name=p46 sig_type=std_logic lab=G3}
N 3600 -120 3600 -160 {lab=VDD}
C {devices/lab_pin.sym} 3600 -160 0 0 {name=p47 sig_type=std_logic lab=VDD}
N 3600 120 3600 160 {lab=GND}
C {devices/gnd.sym} 3600 160 0 0 {name=l48 lab=GND}
C {anode_preamp.sym} 4200 0 0 0 {name=x7}
N 4080 -60 4040 -60 {lab=IN7}
C {devices/lab_pin.sym} 4040 -60 0 0 {name=p49 sig_type=std_logic lab=IN7}
N 4320 -60 4360 -60 {lab=N7}
C {devices/lab_pin.sym} 4360 -60 0 1 {name=p50 sig_type=std_logic lab=N7}
N 4080 0 4040 0 {lab=G0}
C {devices/lab_pin.sym} 4040 0 0 0 {name=p51 sig_type=std_logic lab=G0}
N 4080 20 4040 20 {lab=G1}
C {devices/lab_pin.sym} 4040 20 0 0 {name=p52 sig_type=std_logic lab=G1}
N 4080 40 4040 40 {lab=G2}
C {devices/lab_pin.sym} 4040 40 0 0 {name=p53 sig_type=std_logic lab=G2}
N 4080 60 4040 60 {lab=G3}
C {devices/lab_pin.sym} 4040 60 0 0 {name=p54 sig_type=std_logic lab=G3}
N 4200 -120 4200 -160 {lab=VDD}
C {devices/lab_pin.sym} 4200 -160 0 0 {name=p55 sig_type=std_logic lab=VDD}
N 4200 120 4200 160 {lab=GND}
C {devices/gnd.sym} 4200 160 0 0 {name=l56 lab=GND}
C {anode_preamp.sym} 4800 0 0 0 {name=x8}
N 4680 -60 4640 -60 {lab=IN8}
C {devices/lab_pin.sym} 4640 -60 0 0 {name=p57 sig_type=std_logic lab=IN8}
N 4920 -60 4960 -60 {lab=N8}
C {devices/lab_pin.sym} 4960 -60 0 1 {name=p58 sig_type=std_logic lab=N8}
N 4680 0 4640 0 {lab=G0}
C {devices/lab_pin.sym} 4640 0 0 0 {name=p59 sig_type=std_logic lab=G0}
N 4680 20 4640 20 {lab=G1}
C {devices/lab_pin.sym} 4640 20 0 0 {name=p60 sig_type=std_logic lab=G1}
N 4680 40 4640 40 {lab=G2}
C {devices/lab_pin.sym} 4640 40 0 0 {name=p61 sig_type=std_logic lab=G2}
N 4680 60 4640 60 {lab=G3}
C {devices/lab_pin.sym} 4640 60 0 0 {name=p62 sig_type=std_logic lab=G3}
N 4800 -120 4800 -160 {lab=VDD}
C {devices/lab_pin.sym} 4800 -160 0 0 {name=p63 sig_type=std_logic lab=VDD}
N 4800 120 4800 160 {lab=GND}
C {devices/gnd.sym} 4800 160 0 0 {name=l64 lab=GND}
C {devices/vsource.sym} -600 -500 0 0 {name=Vdd value="CACE\{vdd\}"}
N -600 -530 -600 -550 {lab=VDD}
C {devices/lab_pin.sym} -600 -550 0 0 {name=p65 sig_type=std_logic lab=VDD}
N -600 -470 -600 -450 {lab=GND}
C {devices/gnd.sym} -600 -450 0 0 {name=l66 lab=GND}
C {devices/vsource.sym} -440 -500 0 0 {name=Vg0 value="\{CACE\{vdd\}*(floor(code) - 2*floor(code/2))\}"}
N -440 -530 -440 -550 {lab=G0}
C {devices/lab_pin.sym} -440 -550 0 0 {name=p67 sig_type=std_logic lab=G0}
N -440 -470 -440 -450 {lab=GND}
C {devices/gnd.sym} -440 -450 0 0 {name=l68 lab=GND}
C {devices/vsource.sym} -320 -500 0 0 {name=Vg1 value="\{CACE\{vdd\}*(floor(code/2) - 2*floor(code/4))\}"}
N -320 -530 -320 -550 {lab=G1}
C {devices/lab_pin.sym} -320 -550 0 0 {name=p69 sig_type=std_logic lab=G1}
N -320 -470 -320 -450 {lab=GND}
C {devices/gnd.sym} -320 -450 0 0 {name=l70 lab=GND}
C {devices/vsource.sym} -200 -500 0 0 {name=Vg2 value="\{CACE\{vdd\}*(floor(code/4) - 2*floor(code/8))\}"}
N -200 -530 -200 -550 {lab=G2}
C {devices/lab_pin.sym} -200 -550 0 0 {name=p71 sig_type=std_logic lab=G2}
N -200 -470 -200 -450 {lab=GND}
C {devices/gnd.sym} -200 -450 0 0 {name=l72 lab=GND}
C {devices/vsource.sym} -80 -500 0 0 {name=Vg3 value="\{CACE\{vdd\}*(floor(code/8) - 2*floor(code/16))\}"}
N -80 -530 -80 -550 {lab=G3}
C {devices/lab_pin.sym} -80 -550 0 0 {name=p73 sig_type=std_logic lab=G3}
N -80 -470 -80 -450 {lab=GND}
C {devices/gnd.sym} -80 -450 0 0 {name=l74 lab=GND}
C {devices/vsource.sym} 120 -500 0 0 {name=Vcm value="CACE\{vout_cm\}"}
N 120 -530 120 -550 {lab=CM}
C {devices/lab_pin.sym} 120 -550 0 0 {name=p75 sig_type=std_logic lab=CM}
N 120 -470 120 -450 {lab=GND}
C {devices/gnd.sym} 120 -450 0 0 {name=l76 lab=GND}
C {devices/vsource.sym} 280 -500 0 0 {name=Vsteps value="pwl(0 0 26n 0 30n 0 32n 0 34n 0 36n 0 38n 0 40n 0 42n 0 44n 0 45n 0 46n 0 47n 0 48n 0 49n 0 50n 0 51n 0 52n 0 53n 0 54n 0 55n 0 56n 0 57n 0 58n 0 59n 0 60n 0 62n 0 64n 0 66n 0 68n 0 70n 0 72n 0 74n 0 76n 0 78n 0 80n 0 85n 0 90n 0 100n 0 115n 0 130n 0 150n 0 \{spacing\} 0) r=0 td=\{first - lead\}"}
N 280 -530 280 -550 {lab=STEPS}
C {devices/lab_pin.sym} 280 -550 0 0 {name=p77 sig_type=std_logic lab=STEPS}
N 280 -470 280 -450 {lab=GND}
C {devices/gnd.sym} 280 -450 0 0 {name=l78 lab=GND}
C {devices/vsource.sym} 400 -500 0 0 {name=Vend_a value="0"}
N 400 -530 400 -550 {lab=ENDA}
C {devices/lab_pin.sym} 400 -550 0 0 {name=p79 sig_type=std_logic lab=ENDA}
N 400 -470 400 -450 {lab=CM}
C {devices/lab_pin.sym} 400 -450 0 0 {name=p80 sig_type=std_logic lab=CM}
C {devices/res.sym} 640 -500 0 0 {name=Rchain1 value="CACE\{chain_r\}" m=1}
N 640 -530 640 -550 {lab=ENDA}
C {devices/lab_pin.sym} 640 -550 0 0 {name=p81 sig_type=std_logic lab=ENDA}
N 640 -470 640 -450 {lab=N1}
C {devices/lab_pin.sym} 640 -450 0 0 {name=p82 sig_type=std_logic lab=N1}
C {devices/res.sym} 880 -500 0 0 {name=Rchain2 value="CACE\{chain_r\}" m=1}
N 880 -530 880 -550 {lab=N1}
C {devices/lab_pin.sym} 880 -550 0 0 {name=p83 sig_type=std_logic lab=N1}
N 880 -470 880 -450 {lab=N2}
C {devices/lab_pin.sym} 880 -450 0 0 {name=p84 sig_type=std_logic lab=N2}
C {devices/res.sym} 1120 -500 0 0 {name=Rchain3 value="CACE\{chain_r\}" m=1}
N 1120 -530 1120 -550 {lab=N2}
C {devices/lab_pin.sym} 1120 -550 0 0 {name=p85 sig_type=std_logic lab=N2}
N 1120 -470 1120 -450 {lab=N3}
C {devices/lab_pin.sym} 1120 -450 0 0 {name=p86 sig_type=std_logic lab=N3}
C {devices/res.sym} 1360 -500 0 0 {name=Rchain4 value="CACE\{chain_r\}" m=1}
N 1360 -530 1360 -550 {lab=N3}
C {devices/lab_pin.sym} 1360 -550 0 0 {name=p87 sig_type=std_logic lab=N3}
N 1360 -470 1360 -450 {lab=N4}
C {devices/lab_pin.sym} 1360 -450 0 0 {name=p88 sig_type=std_logic lab=N4}
C {devices/res.sym} 1600 -500 0 0 {name=Rchain5 value="CACE\{chain_r\}" m=1}
N 1600 -530 1600 -550 {lab=N4}
C {devices/lab_pin.sym} 1600 -550 0 0 {name=p89 sig_type=std_logic lab=N4}
N 1600 -470 1600 -450 {lab=N5}
C {devices/lab_pin.sym} 1600 -450 0 0 {name=p90 sig_type=std_logic lab=N5}
C {devices/res.sym} 1840 -500 0 0 {name=Rchain6 value="CACE\{chain_r\}" m=1}
N 1840 -530 1840 -550 {lab=N5}
C {devices/lab_pin.sym} 1840 -550 0 0 {name=p91 sig_type=std_logic lab=N5}
N 1840 -470 1840 -450 {lab=N6}
C {devices/lab_pin.sym} 1840 -450 0 0 {name=p92 sig_type=std_logic lab=N6}
C {devices/res.sym} 2080 -500 0 0 {name=Rchain7 value="CACE\{chain_r\}" m=1}
N 2080 -530 2080 -550 {lab=N6}
C {devices/lab_pin.sym} 2080 -550 0 0 {name=p93 sig_type=std_logic lab=N6}
N 2080 -470 2080 -450 {lab=N7}
C {devices/lab_pin.sym} 2080 -450 0 0 {name=p94 sig_type=std_logic lab=N7}
C {devices/res.sym} 2320 -500 0 0 {name=Rchain8 value="CACE\{chain_r\}" m=1}
N 2320 -530 2320 -550 {lab=N7}
C {devices/lab_pin.sym} 2320 -550 0 0 {name=p95 sig_type=std_logic lab=N7}
N 2320 -470 2320 -450 {lab=N8}
C {devices/lab_pin.sym} 2320 -450 0 0 {name=p96 sig_type=std_logic lab=N8}
C {devices/res.sym} 2560 -500 0 0 {name=Rchain9 value="CACE\{chain_r\}" m=1}
N 2560 -530 2560 -550 {lab=N8}
C {devices/lab_pin.sym} 2560 -550 0 0 {name=p97 sig_type=std_logic lab=N8}
N 2560 -470 2560 -450 {lab=ENDB}
C {devices/lab_pin.sym} 2560 -450 0 0 {name=p98 sig_type=std_logic lab=ENDB}
C {devices/vsource.sym} 2800 -500 0 0 {name=Vend_b value="0"}
N 2800 -530 2800 -550 {lab=ENDB}
C {devices/lab_pin.sym} 2800 -550 0 0 {name=p99 sig_type=std_logic lab=ENDB}
N 2800 -470 2800 -450 {lab=CM}
C {devices/lab_pin.sym} 2800 -450 0 0 {name=p100 sig_type=std_logic lab=CM}
C {devices/capa.sym} 760 -800 0 0 {name=Cnode1 value="CACE\{chain_c\}" m=1}
N 760 -830 760 -850 {lab=N1}
C {devices/lab_pin.sym} 760 -850 0 0 {name=p101 sig_type=std_logic lab=N1}
N 760 -770 760 -750 {lab=GND}
C {devices/gnd.sym} 760 -750 0 0 {name=l102 lab=GND}
C {devices/capa.sym} 1000 -800 0 0 {name=Cnode2 value="CACE\{chain_c\}" m=1}
N 1000 -830 1000 -850 {lab=N2}
C {devices/lab_pin.sym} 1000 -850 0 0 {name=p103 sig_type=std_logic lab=N2}
N 1000 -770 1000 -750 {lab=GND}
C {devices/gnd.sym} 1000 -750 0 0 {name=l104 lab=GND}
C {devices/capa.sym} 1240 -800 0 0 {name=Cnode3 value="CACE\{chain_c\}" m=1}
N 1240 -830 1240 -850 {lab=N3}
C {devices/lab_pin.sym} 1240 -850 0 0 {name=p105 sig_type=std_logic lab=N3}
N 1240 -770 1240 -750 {lab=GND}
C {devices/gnd.sym} 1240 -750 0 0 {name=l106 lab=GND}
C {devices/capa.sym} 1480 -800 0 0 {name=Cnode4 value="CACE\{chain_c\}" m=1}
N 1480 -830 1480 -850 {lab=N4}
C {devices/lab_pin.sym} 1480 -850 0 0 {name=p107 sig_type=std_logic lab=N4}
N 1480 -770 1480 -750 {lab=GND}
C {devices/gnd.sym} 1480 -750 0 0 {name=l108 lab=GND}
C {devices/capa.sym} 1720 -800 0 0 {name=Cnode5 value="CACE\{chain_c\}" m=1}
N 1720 -830 1720 -850 {lab=N5}
C {devices/lab_pin.sym} 1720 -850 0 0 {name=p109 sig_type=std_logic lab=N5}
N 1720 -770 1720 -750 {lab=GND}
C {devices/gnd.sym} 1720 -750 0 0 {name=l110 lab=GND}
C {devices/capa.sym} 1960 -800 0 0 {name=Cnode6 value="CACE\{chain_c\}" m=1}
N 1960 -830 1960 -850 {lab=N6}
C {devices/lab_pin.sym} 1960 -850 0 0 {name=p111 sig_type=std_logic lab=N6}
N 1960 -770 1960 -750 {lab=GND}
C {devices/gnd.sym} 1960 -750 0 0 {name=l112 lab=GND}
C {devices/capa.sym} 2200 -800 0 0 {name=Cnode7 value="CACE\{chain_c\}" m=1}
N 2200 -830 2200 -850 {lab=N7}
C {devices/lab_pin.sym} 2200 -850 0 0 {name=p113 sig_type=std_logic lab=N7}
N 2200 -770 2200 -750 {lab=GND}
C {devices/gnd.sym} 2200 -750 0 0 {name=l114 lab=GND}
C {devices/capa.sym} 2440 -800 0 0 {name=Cnode8 value="CACE\{chain_c\}" m=1}
N 2440 -830 2440 -850 {lab=N8}
C {devices/lab_pin.sym} 2440 -850 0 0 {name=p115 sig_type=std_logic lab=N8}
N 2440 -770 2440 -750 {lab=GND}
C {devices/gnd.sym} 2440 -750 0 0 {name=l116 lab=GND}
C {devices/vsource.sym} 360 400 0 0 {name=Vin1 value="0"}
N 360 370 360 350 {lab=IN1}
C {devices/lab_pin.sym} 360 350 0 0 {name=p117 sig_type=std_logic lab=IN1}
N 360 430 360 450 {lab=SRC1}
C {devices/lab_pin.sym} 360 450 0 0 {name=p118 sig_type=std_logic lab=SRC1}
C {devices/bsource.sym} 480 400 0 0 {name=Banode1 VAR=I FUNC="CACE\{anode_peak\}*(time < \{at1\} ? exp(-0.5*((time - \{at1\})/\{pulse_sigma\})^2) : exp(-(time - \{at1\})/CACE\{pulse_decay\}))" m=1}
N 480 370 480 350 {lab=SRC1}
C {devices/lab_pin.sym} 480 350 0 0 {name=p119 sig_type=std_logic lab=SRC1}
N 480 430 480 450 {lab=GND}
C {devices/gnd.sym} 480 450 0 0 {name=l120 lab=GND}
C {devices/capa.sym} 600 400 0 0 {name=Cin1 value="CACE\{cin\}" m=1}
N 600 370 600 350 {lab=IN1}
C {devices/lab_pin.sym} 600 350 0 0 {name=p121 sig_type=std_logic lab=IN1}
N 600 430 600 450 {lab=GND}
C {devices/gnd.sym} 600 450 0 0 {name=l122 lab=GND}
C {devices/vsource.sym} 960 400 0 0 {name=Vin2 value="0"}
N 960 370 960 350 {lab=IN2}
C {devices/lab_pin.sym} 960 350 0 0 {name=p123 sig_type=std_logic lab=IN2}
N 960 430 960 450 {lab=SRC2}
C {devices/lab_pin.sym} 960 450 0 0 {name=p124 sig_type=std_logic lab=SRC2}
C {devices/bsource.sym} 1080 400 0 0 {name=Banode2 VAR=I FUNC="CACE\{anode_peak\}*(time < \{at2\} ? exp(-0.5*((time - \{at2\})/\{pulse_sigma\})^2) : exp(-(time - \{at2\})/CACE\{pulse_decay\}))" m=1}
N 1080 370 1080 350 {lab=SRC2}
C {devices/lab_pin.sym} 1080 350 0 0 {name=p125 sig_type=std_logic lab=SRC2}
N 1080 430 1080 450 {lab=GND}
C {devices/gnd.sym} 1080 450 0 0 {name=l126 lab=GND}
C {devices/capa.sym} 1200 400 0 0 {name=Cin2 value="CACE\{cin\}" m=1}
N 1200 370 1200 350 {lab=IN2}
C {devices/lab_pin.sym} 1200 350 0 0 {name=p127 sig_type=std_logic lab=IN2}
N 1200 430 1200 450 {lab=GND}
C {devices/gnd.sym} 1200 450 0 0 {name=l128 lab=GND}
C {devices/vsource.sym} 1560 400 0 0 {name=Vin3 value="0"}
N 1560 370 1560 350 {lab=IN3}
C {devices/lab_pin.sym} 1560 350 0 0 {name=p129 sig_type=std_logic lab=IN3}
N 1560 430 1560 450 {lab=SRC3}
C {devices/lab_pin.sym} 1560 450 0 0 {name=p130 sig_type=std_logic lab=SRC3}
C {devices/bsource.sym} 1680 400 0 0 {name=Banode3 VAR=I FUNC="CACE\{anode_peak\}*(time < \{at3\} ? exp(-0.5*((time - \{at3\})/\{pulse_sigma\})^2) : exp(-(time - \{at3\})/CACE\{pulse_decay\}))" m=1}
N 1680 370 1680 350 {lab=SRC3}
C {devices/lab_pin.sym} 1680 350 0 0 {name=p131 sig_type=std_logic lab=SRC3}
N 1680 430 1680 450 {lab=GND}
C {devices/gnd.sym} 1680 450 0 0 {name=l132 lab=GND}
C {devices/capa.sym} 1800 400 0 0 {name=Cin3 value="CACE\{cin\}" m=1}
N 1800 370 1800 350 {lab=IN3}
C {devices/lab_pin.sym} 1800 350 0 0 {name=p133 sig_type=std_logic lab=IN3}
N 1800 430 1800 450 {lab=GND}
C {devices/gnd.sym} 1800 450 0 0 {name=l134 lab=GND}
C {devices/vsource.sym} 2160 400 0 0 {name=Vin4 value="0"}
N 2160 370 2160 350 {lab=IN4}
C {devices/lab_pin.sym} 2160 350 0 0 {name=p135 sig_type=std_logic lab=IN4}
N 2160 430 2160 450 {lab=SRC4}
C {devices/lab_pin.sym} 2160 450 0 0 {name=p136 sig_type=std_logic lab=SRC4}
C {devices/bsource.sym} 2280 400 0 0 {name=Banode4 VAR=I FUNC="CACE\{anode_peak\}*(time < \{at4\} ? exp(-0.5*((time - \{at4\})/\{pulse_sigma\})^2) : exp(-(time - \{at4\})/CACE\{pulse_decay\}))" m=1}
N 2280 370 2280 350 {lab=SRC4}
C {devices/lab_pin.sym} 2280 350 0 0 {name=p137 sig_type=std_logic lab=SRC4}
N 2280 430 2280 450 {lab=GND}
C {devices/gnd.sym} 2280 450 0 0 {name=l138 lab=GND}
C {devices/capa.sym} 2400 400 0 0 {name=Cin4 value="CACE\{cin\}" m=1}
N 2400 370 2400 350 {lab=IN4}
C {devices/lab_pin.sym} 2400 350 0 0 {name=p139 sig_type=std_logic lab=IN4}
N 2400 430 2400 450 {lab=GND}
C {devices/gnd.sym} 2400 450 0 0 {name=l140 lab=GND}
C {devices/vsource.sym} 2760 400 0 0 {name=Vin5 value="0"}
N 2760 370 2760 350 {lab=IN5}
C {devices/lab_pin.sym} 2760 350 0 0 {name=p141 sig_type=std_logic lab=IN5}
N 2760 430 2760 450 {lab=SRC5}
C {devices/lab_pin.sym} 2760 450 0 0 {name=p142 sig_type=std_logic lab=SRC5}
C {devices/bsource.sym} 2880 400 0 0 {name=Banode5 VAR=I FUNC="CACE\{anode_peak\}*(time < \{at5\} ? exp(-0.5*((time - \{at5\})/\{pulse_sigma\})^2) : exp(-(time - \{at5\})/CACE\{pulse_decay\}))" m=1}
N 2880 370 2880 350 {lab=SRC5}
C {devices/lab_pin.sym} 2880 350 0 0 {name=p143 sig_type=std_logic lab=SRC5}
N 2880 430 2880 450 {lab=GND}
C {devices/gnd.sym} 2880 450 0 0 {name=l144 lab=GND}
C {devices/capa.sym} 3000 400 0 0 {name=Cin5 value="CACE\{cin\}" m=1}
N 3000 370 3000 350 {lab=IN5}
C {devices/lab_pin.sym} 3000 350 0 0 {name=p145 sig_type=std_logic lab=IN5}
N 3000 430 3000 450 {lab=GND}
C {devices/gnd.sym} 3000 450 0 0 {name=l146 lab=GND}
C {devices/vsource.sym} 3360 400 0 0 {name=Vin6 value="0"}
N 3360 370 3360 350 {lab=IN6}
C {devices/lab_pin.sym} 3360 350 0 0 {name=p147 sig_type=std_logic lab=IN6}
N 3360 430 3360 450 {lab=SRC6}
C {devices/lab_pin.sym} 3360 450 0 0 {name=p148 sig_type=std_logic lab=SRC6}
C {devices/bsource.sym} 3480 400 0 0 {name=Banode6 VAR=I FUNC="CACE\{anode_peak\}*(time < \{at6\} ? exp(-0.5*((time - \{at6\})/\{pulse_sigma\})^2) : exp(-(time - \{at6\})/CACE\{pulse_decay\}))" m=1}
N 3480 370 3480 350 {lab=SRC6}
C {devices/lab_pin.sym} 3480 350 0 0 {name=p149 sig_type=std_logic lab=SRC6}
N 3480 430 3480 450 {lab=GND}
C {devices/gnd.sym} 3480 450 0 0 {name=l150 lab=GND}
C {devices/capa.sym} 3600 400 0 0 {name=Cin6 value="CACE\{cin\}" m=1}
N 3600 370 3600 350 {lab=IN6}
C {devices/lab_pin.sym} 3600 350 0 0 {name=p151 sig_type=std_logic lab=IN6}
N 3600 430 3600 450 {lab=GND}
C {devices/gnd.sym} 3600 450 0 0 {name=l152 lab=GND}
C {devices/vsource.sym} 3960 400 0 0 {name=Vin7 value="0"}
N 3960 370 3960 350 {lab=IN7}
C {devices/lab_pin.sym} 3960 350 0 0 {name=p153 sig_type=std_logic lab=IN7}
N 3960 430 3960 450 {lab=SRC7}
C {devices/lab_pin.sym} 3960 450 0 0 {name=p154 sig_type=std_logic lab=SRC7}
C {devices/bsource.sym} 4080 400 0 0 {name=Banode7 VAR=I FUNC="CACE\{anode_peak\}*(time < \{at7\} ? exp(-0.5*((time - \{at7\})/\{pulse_sigma\})^2) : exp(-(time - \{at7\})/CACE\{pulse_decay\}))" m=1}
N 4080 370 4080 350 {lab=SRC7}
C {devices/lab_pin.sym} 4080 350 0 0 {name=p155 sig_type=std_logic lab=SRC7}
N 4080 430 4080 450 {lab=GND}
C {devices/gnd.sym} 4080 450 0 0 {name=l156 lab=GND}
C {devices/capa.sym} 4200 400 0 0 {name=Cin7 value="CACE\{cin\}" m=1}
N 4200 370 4200 350 {lab=IN7}
C {devices/lab_pin.sym} 4200 350 0 0 {name=p157 sig_type=std_logic lab=IN7}
N 4200 430 4200 450 {lab=GND}
C {devices/gnd.sym} 4200 450 0 0 {name=l158 lab=GND}
C {devices/vsource.sym} 4560 400 0 0 {name=Vin8 value="0"}
N 4560 370 4560 350 {lab=IN8}
C {devices/lab_pin.sym} 4560 350 0 0 {name=p159 sig_type=std_logic lab=IN8}
N 4560 430 4560 450 {lab=SRC8}
C {devices/lab_pin.sym} 4560 450 0 0 {name=p160 sig_type=std_logic lab=SRC8}
C {devices/bsource.sym} 4680 400 0 0 {name=Banode8 VAR=I FUNC="CACE\{anode_peak\}*(time < \{at8\} ? exp(-0.5*((time - \{at8\})/\{pulse_sigma\})^2) : exp(-(time - \{at8\})/CACE\{pulse_decay\}))" m=1}
N 4680 370 4680 350 {lab=SRC8}
C {devices/lab_pin.sym} 4680 350 0 0 {name=p161 sig_type=std_logic lab=SRC8}
N 4680 430 4680 450 {lab=GND}
C {devices/gnd.sym} 4680 450 0 0 {name=l162 lab=GND}
C {devices/capa.sym} 4800 400 0 0 {name=Cin8 value="CACE\{cin\}" m=1}
N 4800 370 4800 350 {lab=IN8}
C {devices/lab_pin.sym} 4800 350 0 0 {name=p163 sig_type=std_logic lab=IN8}
N 4800 430 4800 450 {lab=GND}
C {devices/gnd.sym} 4800 450 0 0 {name=l164 lab=GND}
C {devices/code_shown.sym} -640 900 0 0 {name=control only_toplevel=false value="
* Bin each device on its finger width W/nf, as in the extracted netlist.
.option wnflag=1
.option noinit
.param code = 8

* Gaussian rise to each peak and exponential decay after it, as in the pulse
* bench. Input k peaks at first + (k - 1) spacing.
.param pulse_sigma = \{CACE\{pulse_rise\}/(sqrt(2*ln(10)) - sqrt(2*ln(10/9)))\}
.param first   = 100n
.param spacing = 1u
.param lead    = 50n
.param at1     = \{first\}
.param at2     = \{first + 1*spacing\}
.param at3     = \{first + 2*spacing\}
.param at4     = \{first + 3*spacing\}
.param at5     = \{first + 4*spacing\}
.param at6     = \{first + 5*spacing\}
.param at7     = \{first + 6*spacing\}
.param at8     = \{first + 7*spacing\}

* The spread event: inputs 3, 4 and 5 peak together at first, the outer two
* at half the current. Its sources stay at m = 0 until the second pass, which
* turns the eight single pulses off and these on by alter. A reset after
* a changed parameter would parse the eight extracted blocks again, which
* took 66 s of the 221 s of the deck at tt.
Bspread3 SRC3 GND I = 0.5*CACE\{anode_peak\}*(time < \{first\} ? exp(-0.5*((time - \{first\})/\{pulse_sigma\})^2) : exp(-(time - \{first\})/CACE\{pulse_decay\})) m=0
Bspread4 SRC4 GND I = CACE\{anode_peak\}*(time < \{first\} ? exp(-0.5*((time - \{first\})/\{pulse_sigma\})^2) : exp(-(time - \{first\})/CACE\{pulse_decay\})) m=0
Bspread5 SRC5 GND I = 0.5*CACE\{anode_peak\}*(time < \{first\} ? exp(-0.5*((time - \{first\})/\{pulse_sigma\})^2) : exp(-(time - \{first\})/CACE\{pulse_decay\})) m=0

* The B-source pulses set no breakpoints. Vsteps repeats a zero-volt PWL
* every spacing from lead ahead of each peak. Its corners are 1 ns apart from
* 5 ns ahead of the peak to 10 ns after it and 2 ns apart from 20 ns ahead to
* 30 ns after, which holds the step below 0.5 ns and 1 ns there, while the
* step grows to 50 ns between pulses. A uniform step of 0.5 ns gives the same
* figures within 0.01 % of pitch with eight times the time points.

* Eight blocks without a guess take about 3.5 times as long to find their
* operating point, so each gets the guesses of sim/nodeset.spice.
.nodeset v(x1.nrs)=0.09 v(x1.x)=1.05 v(x1.d1)=1.1 v(in1)=0.45
.nodeset v(x1.vbnf)=0.72 v(x1.vbl)=0.68 v(x1.vbb)=0.82
.nodeset v(x2.nrs)=0.09 v(x2.x)=1.05 v(x2.d1)=1.1 v(in2)=0.45
.nodeset v(x2.vbnf)=0.72 v(x2.vbl)=0.68 v(x2.vbb)=0.82
.nodeset v(x3.nrs)=0.09 v(x3.x)=1.05 v(x3.d1)=1.1 v(in3)=0.45
.nodeset v(x3.vbnf)=0.72 v(x3.vbl)=0.68 v(x3.vbb)=0.82
.nodeset v(x4.nrs)=0.09 v(x4.x)=1.05 v(x4.d1)=1.1 v(in4)=0.45
.nodeset v(x4.vbnf)=0.72 v(x4.vbl)=0.68 v(x4.vbb)=0.82
.nodeset v(x5.nrs)=0.09 v(x5.x)=1.05 v(x5.d1)=1.1 v(in5)=0.45
.nodeset v(x5.vbnf)=0.72 v(x5.vbl)=0.68 v(x5.vbb)=0.82
.nodeset v(x6.nrs)=0.09 v(x6.x)=1.05 v(x6.d1)=1.1 v(in6)=0.45
.nodeset v(x6.vbnf)=0.72 v(x6.vbl)=0.68 v(x6.vbb)=0.82
.nodeset v(x7.nrs)=0.09 v(x7.x)=1.05 v(x7.d1)=1.1 v(in7)=0.45
.nodeset v(x7.vbnf)=0.72 v(x7.vbl)=0.68 v(x7.vbb)=0.82
.nodeset v(x8.nrs)=0.09 v(x8.x)=1.05 v(x8.d1)=1.1 v(in8)=0.45
.nodeset v(x8.vbnf)=0.72 v(x8.vbl)=0.68 v(x8.vbb)=0.82

.csparam first   = \{first\}
.csparam spacing = \{spacing\}
.csparam lead    = \{lead\}
.csparam low     = \{CACE\{out_low\}\}
.csparam high    = \{CACE\{out_high\}\}
.control
set num_threads=1

save i(vend_a) i(vend_b) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8)
set op_blocks = ( x1 x2 x3 x4 x5 x6 x7 x8 )
set op_ports = ( in1 in2 in3 in4 in5 in6 in7 in8 n1 n2 n3 n4 n5 n6 n7 n8 g0 g1 g2 g3 vdd )
set op_tran
* Every point starts by dynamic gmin stepping (op_gmin_first in
* benches/op_check.spice). The deck stays on KLU, since a copy of it at tt
* cut short to its operating points ran longer on the sparse solver (stopped
* after 280 s) than on KLU (245 s), and KLU's plain Newton run from the fixed
* guesses fails at every corner. Gmin stepping on KLU can reach the
* res_xhigh_po overflow that voids the run (pending row
* design:op:res-xhigh-solutions).
set op_gmin_first
setplot const
let pitch = 2/9
let pass = 1
while pass < 3

* one input at a time at code 8, then the spread event at code 15
  if pass = 1
    let count = 8
    let stop = first + 7*spacing + 400e-9
  else
    alter @banode1[m] = 0
    alter @banode2[m] = 0
    alter @banode3[m] = 0
    alter @banode4[m] = 0
    alter @banode5[m] = 0
    alter @banode6[m] = 0
    alter @banode7[m] = 0
    alter @banode8[m] = 0
    alter @bspread3[m] = 1
    alter @bspread4[m] = 1
    alter @bspread5[m] = 1
    let supply = @vdd[dc]
    let code = 15
    let level = supply*(code - 2*floor(code/2))
    alter vg0 dc = $&level
    let level = supply*(floor(code/2) - 2*floor(code/4))
    alter vg1 dc = $&level
    let level = supply*(floor(code/4) - 2*floor(code/8))
    alter vg2 dc = $&level
    let level = supply*(floor(code/8) - 2*floor(code/16))
    alter vg3 dc = $&level
    let count = 1
    let stop = first + 400e-9
  end
  set op_sweep = ( 0.1n $&stop 0 50n )
.include CACE\{root\}/benches/op_check.spice
  if $op_valid > 0
    let t = time
    let n = length(t)

    let k = 1
    let j = 0
    while k <= count

* window from lead ahead of the peak to lead ahead of the next one
      let from = first + (k - 1)*spacing - lead
      while j < n - 1 & t[j] < from
        let j = j + 1
      end
      let base = j
      let last = n - 1
      if k < count
        let last = base
        while last < n - 1 & t[last + 1] < from + spacing
          let last = last + 1
        end
      end

* largest excursion of each end current from its baseline, at the vertex of
* the parabola through the extreme sample and its neighbours
      let ends = vector(2)
      let found = 1
      let w = 0
      while w < 2
        if w = 0
          let wave = i(vend_a)
        else
          let wave = i(vend_b)
        end
        if last - base < 2
          let found = 0
          break
        end
        let span = t[base,last]
        let part = wave[base,last] - wave[base]
        let sense = 1
        if abs(vecmin(part)) > vecmax(part)
          let sense = -1
          let part = -part
        end
        let top = vecmax(part)
        let m = 0
        while part[m] < top
          let m = m + 1
        end
        let peak = top
        if m > 0 & m < length(part) - 1
          let d01 = (part[m] - part[m-1])/(span[m] - span[m-1])
          let d12 = (part[m+1] - part[m])/(span[m+1] - span[m])
          let curve = (d12 - d01)/(span[m+1] - span[m-1])
          if curve < 0
            let at = (span[m-1] + span[m])/2 - d01/(2*curve)
            let peak = part[m-1] + d01*(at - span[m-1]) + curve*(at - span[m-1])*(at - span[m])
          end
        end
        let ends[w] = sense*peak
        let w = w + 1
      end

* position against the ideal place, node 1 nearest end A
      set error = failed
      if found = 1 & ends[0] + ends[1] <> 0
        let position = (ends[0] - ends[1])/(ends[0] + ends[1])
        if pass = 1
          let ideal = (9 - 2*k)/9
        else
* weights of the spread sources
          let weight = vector(8)*0
          let weight[2] = 0.5
          let weight[3] = 1
          let weight[4] = 0.5
          let total = mean(weight)*8
          let moment = 7*weight[0] + 5*weight[1] + 3*weight[2] + weight[3] - weight[4] - 3*weight[5] - 5*weight[6] - 7*weight[7]
          let ideal = moment/(9*total)
        end
        let offset = (position - ideal)/pitch*100
        set error = $&offset
      end
      if pass = 1
        echo err_pct_pitch = $error
        echo $error >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
      else
        echo centroid_err_pct_pitch = $error
        echo \\\"\\\\\\\"\\\\\\\"\\\" $error >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
      end
      let k = k + 1
    end

* least distance of any network node from the output range, none when the
* transient stopped
    if pass = 2
      set room = failed
      let least = high - low
      foreach node n1 n2 n3 n4 n5 n6 n7 n8
        let level = v($node)
        let margin = vecmin(level) - low
        if high - vecmax(level) < margin
          let margin = high - vecmax(level)
        end
        if margin < least
          let least = margin
        end
      end
      if n > 2
        let least = least*1000
        set room = $&least
      end
      echo headroom_mv = $room
      echo \\\"\\\\\\\"\\\\\\\"\\\" \\\"\\\\\\\"\\\\\\\"\\\" $room >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    end
  else
    if pass = 1
      let k = 1
      while k <= count
        echo err_pct_pitch = failed
        echo failed >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
        let k = k + 1
      end
    else
      echo centroid_err_pct_pitch = failed
      echo \\\"\\\\\\\"\\\\\\\"\\\" failed >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
      echo headroom_mv = failed
      echo \\\"\\\\\\\"\\\\\\\"\\\" \\\"\\\\\\\"\\\\\\\"\\\" failed >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    end
  end
  destroy all
  let pass = pass + 1
end
.endc
"}
C {devices/code_shown.sym} -640 -1100 0 0 {name=cace only_toplevel=false value="* Result lines mark an empty column of CACE\{filename\}_CACE\{N\}.data with escaped quotes, as echo drops bare ones.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.include CACE\{root\}/sim/nodeset.spice
.temp CACE\{temperature\}"}
