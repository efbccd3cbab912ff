v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: StrongARM latch + inverter buffers + hold latch with a push-pull overwrite} -40 -560 0 0 0.6 0.6 {}
T {StrongARM latch (M0A/M0B..M10; the tail is split in two, one each side of the input pair): clk low = reset xp/xn (M7/M8) and the drain nodes dn/dp (M9/M10) to VDD, so no node of the latch carries the last input into the next decision; clk high = evaluate/regenerate.} -40 -500 0 0 0.35 0.35 {}
T {MD1/MD2 are dummies of the input pair (all terminals on VSS), for layout matching only.} -40 -470 0 0 0.35 0.35 {}
T {Inverters M11..M14 isolate the StrongARM nodes xp/xn from the state-dependent input load of the hold latch;} -40 -440 0 0 0.35 0.35 {}
T {without them the latch state loads xp/xn unequally and the comparator gets memory/hysteresis.} -40 -410 0 0 0.35 0.35 {}
T {Hold latch: cross-coupled inverters M15..M18 (keepers) hold outp/outn through the precharge phase; M19/M20 (gates sn/sp) pull the losing output down while M25/M26 (gates snb/spb, inverted by M21..M24) pull the other up, in the same step.} -40 -380 0 0 0.35 0.35 {}
T {StrongARM latch} -40 -300 0 0 0.5 0.5 {}
T {Inverters} 1460 -300 0 0 0.5 0.5 {}
T {Hold latch} 1460 540 0 0 0.5 0.5 {}
T {Input-pair dummies} 1060 540 0 0 0.5 0.5 {}
C {ipin.sym} -200 -220 0 0 {name=p_inp lab=inp}
N -200 -220 -160 -220 {lab=inp}
C {lab_pin.sym} -160 -220 0 1 {name=l_inp sig_type=std_logic lab=inp}
C {ipin.sym} -200 -180 0 0 {name=p_inn lab=inn}
N -200 -180 -160 -180 {lab=inn}
C {lab_pin.sym} -160 -180 0 1 {name=l_inn sig_type=std_logic lab=inn}
C {ipin.sym} -200 -140 0 0 {name=p_clk lab=clk}
N -200 -140 -160 -140 {lab=clk}
C {lab_pin.sym} -160 -140 0 1 {name=l_clk sig_type=std_logic lab=clk}
C {opin.sym} -200 -100 0 0 {name=p_outp lab=outp}
N -220 -100 -260 -100 {lab=outp}
C {lab_pin.sym} -260 -100 0 0 {name=l_outp sig_type=std_logic lab=outp}
C {opin.sym} -200 -60 0 0 {name=p_outn lab=outn}
N -220 -60 -260 -60 {lab=outn}
C {lab_pin.sym} -260 -60 0 0 {name=l_outn sig_type=std_logic lab=outn}
C {iopin.sym} -200 -20 0 0 {name=p_VDD lab=VDD}
N -220 -20 -260 -20 {lab=VDD}
C {lab_pin.sym} -260 -20 0 0 {name=l_VDD sig_type=std_logic lab=VDD}
C {iopin.sym} -200 20 0 0 {name=p_VSS lab=VSS}
N -220 20 -260 20 {lab=VSS}
C {lab_pin.sym} -260 20 0 0 {name=l_VSS sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 760 0 0 {name=M0A
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 520 730 520 700 {lab=tail}
C {lab_pin.sym} 520 700 3 1 {name=l0 sig_type=std_logic lab=tail}
N 520 790 520 820 {lab=VSS}
C {lab_pin.sym} 520 820 1 1 {name=l1 sig_type=std_logic lab=VSS}
N 480 760 450 760 {lab=clk}
C {lab_pin.sym} 450 760 0 0 {name=l2 sig_type=std_logic lab=clk}
N 520 760 550 760 {lab=VSS}
C {lab_pin.sym} 550 760 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 760 0 0 {name=M0B
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 720 730 720 700 {lab=tail}
C {lab_pin.sym} 720 700 3 1 {name=l4 sig_type=std_logic lab=tail}
N 720 790 720 820 {lab=VSS}
C {lab_pin.sym} 720 820 1 1 {name=l5 sig_type=std_logic lab=VSS}
N 680 760 650 760 {lab=clk}
C {lab_pin.sym} 650 760 0 0 {name=l6 sig_type=std_logic lab=clk}
N 720 760 750 760 {lab=VSS}
C {lab_pin.sym} 750 760 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=M1A
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 120 490 120 460 {lab=dn}
C {lab_pin.sym} 120 460 3 1 {name=l8 sig_type=std_logic lab=dn}
N 120 550 120 580 {lab=tail}
C {lab_pin.sym} 120 580 1 1 {name=l9 sig_type=std_logic lab=tail}
N 80 520 50 520 {lab=inp}
C {lab_pin.sym} 50 520 0 0 {name=l10 sig_type=std_logic lab=inp}
N 120 520 150 520 {lab=VSS}
C {lab_pin.sym} 150 520 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M1B
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 490 320 460 {lab=dn}
C {lab_pin.sym} 320 460 3 1 {name=l12 sig_type=std_logic lab=dn}
N 320 550 320 580 {lab=tail}
C {lab_pin.sym} 320 580 1 1 {name=l13 sig_type=std_logic lab=tail}
N 280 520 250 520 {lab=inp}
C {lab_pin.sym} 250 520 0 0 {name=l14 sig_type=std_logic lab=inp}
N 320 520 350 520 {lab=VSS}
C {lab_pin.sym} 350 520 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=M2A
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 720 490 720 460 {lab=dp}
C {lab_pin.sym} 720 460 3 1 {name=l16 sig_type=std_logic lab=dp}
N 720 550 720 580 {lab=tail}
C {lab_pin.sym} 720 580 1 1 {name=l17 sig_type=std_logic lab=tail}
N 680 520 650 520 {lab=inn}
C {lab_pin.sym} 650 520 0 0 {name=l18 sig_type=std_logic lab=inn}
N 720 520 750 520 {lab=VSS}
C {lab_pin.sym} 750 520 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=M2B
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 920 490 920 460 {lab=dp}
C {lab_pin.sym} 920 460 3 1 {name=l20 sig_type=std_logic lab=dp}
N 920 550 920 580 {lab=tail}
C {lab_pin.sym} 920 580 1 1 {name=l21 sig_type=std_logic lab=tail}
N 880 520 850 520 {lab=inn}
C {lab_pin.sym} 850 520 0 0 {name=l22 sig_type=std_logic lab=inn}
N 920 520 950 520 {lab=VSS}
C {lab_pin.sym} 950 520 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MD1
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1120 670 1120 640 {lab=VSS}
C {lab_pin.sym} 1120 640 3 1 {name=l24 sig_type=std_logic lab=VSS}
N 1120 730 1120 760 {lab=VSS}
C {lab_pin.sym} 1120 760 1 1 {name=l25 sig_type=std_logic lab=VSS}
N 1080 700 1050 700 {lab=VSS}
C {lab_pin.sym} 1050 700 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 1120 700 1150 700 {lab=VSS}
C {lab_pin.sym} 1150 700 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MD2
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 670 1320 640 {lab=VSS}
C {lab_pin.sym} 1320 640 3 1 {name=l28 sig_type=std_logic lab=VSS}
N 1320 730 1320 760 {lab=VSS}
C {lab_pin.sym} 1320 760 1 1 {name=l29 sig_type=std_logic lab=VSS}
N 1280 700 1250 700 {lab=VSS}
C {lab_pin.sym} 1250 700 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 1320 700 1350 700 {lab=VSS}
C {lab_pin.sym} 1350 700 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=M3
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 250 320 220 {lab=xn}
C {lab_pin.sym} 320 220 3 1 {name=l32 sig_type=std_logic lab=xn}
N 320 310 320 340 {lab=dn}
C {lab_pin.sym} 320 340 1 1 {name=l33 sig_type=std_logic lab=dn}
N 280 280 250 280 {lab=xp}
C {lab_pin.sym} 250 280 0 0 {name=l34 sig_type=std_logic lab=xp}
N 320 280 350 280 {lab=VSS}
C {lab_pin.sym} 350 280 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 280 0 0 {name=M4
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 720 250 720 220 {lab=xp}
C {lab_pin.sym} 720 220 3 1 {name=l36 sig_type=std_logic lab=xp}
N 720 310 720 340 {lab=dp}
C {lab_pin.sym} 720 340 1 1 {name=l37 sig_type=std_logic lab=dp}
N 680 280 650 280 {lab=xn}
C {lab_pin.sym} 650 280 0 0 {name=l38 sig_type=std_logic lab=xn}
N 720 280 750 280 {lab=VSS}
C {lab_pin.sym} 750 280 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=M5
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 320 -190 320 -220 {lab=VDD}
C {lab_pin.sym} 320 -220 3 1 {name=l40 sig_type=std_logic lab=VDD}
N 320 -130 320 -100 {lab=xn}
C {lab_pin.sym} 320 -100 1 1 {name=l41 sig_type=std_logic lab=xn}
N 280 -160 250 -160 {lab=xp}
C {lab_pin.sym} 250 -160 0 0 {name=l42 sig_type=std_logic lab=xp}
N 320 -160 350 -160 {lab=VDD}
C {lab_pin.sym} 350 -160 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=M6
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 720 -190 720 -220 {lab=VDD}
C {lab_pin.sym} 720 -220 3 1 {name=l44 sig_type=std_logic lab=VDD}
N 720 -130 720 -100 {lab=xp}
C {lab_pin.sym} 720 -100 1 1 {name=l45 sig_type=std_logic lab=xp}
N 680 -160 650 -160 {lab=xn}
C {lab_pin.sym} 650 -160 0 0 {name=l46 sig_type=std_logic lab=xn}
N 720 -160 750 -160 {lab=VDD}
C {lab_pin.sym} 750 -160 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 0 {name=M7
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -190 120 -220 {lab=VDD}
C {lab_pin.sym} 120 -220 3 1 {name=l48 sig_type=std_logic lab=VDD}
N 120 -130 120 -100 {lab=xn}
C {lab_pin.sym} 120 -100 1 1 {name=l49 sig_type=std_logic lab=xn}
N 80 -160 50 -160 {lab=clk}
C {lab_pin.sym} 50 -160 0 0 {name=l50 sig_type=std_logic lab=clk}
N 120 -160 150 -160 {lab=VDD}
C {lab_pin.sym} 150 -160 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=M8
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 920 -190 920 -220 {lab=VDD}
C {lab_pin.sym} 920 -220 3 1 {name=l52 sig_type=std_logic lab=VDD}
N 920 -130 920 -100 {lab=xp}
C {lab_pin.sym} 920 -100 1 1 {name=l53 sig_type=std_logic lab=xp}
N 880 -160 850 -160 {lab=clk}
C {lab_pin.sym} 850 -160 0 0 {name=l54 sig_type=std_logic lab=clk}
N 920 -160 950 -160 {lab=VDD}
C {lab_pin.sym} 950 -160 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 280 0 0 {name=M9
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 250 120 220 {lab=VDD}
C {lab_pin.sym} 120 220 3 1 {name=l_m9_s sig_type=std_logic lab=VDD}
N 120 310 120 340 {lab=dn}
C {lab_pin.sym} 120 340 1 1 {name=l_m9_d sig_type=std_logic lab=dn}
N 80 280 50 280 {lab=clk}
C {lab_pin.sym} 50 280 0 0 {name=l_m9_g sig_type=std_logic lab=clk}
N 120 280 150 280 {lab=VDD}
C {lab_pin.sym} 150 280 0 1 {name=l_m9_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 280 0 0 {name=M10
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 920 250 920 220 {lab=VDD}
C {lab_pin.sym} 920 220 3 1 {name=l_m10_s sig_type=std_logic lab=VDD}
N 920 310 920 340 {lab=dp}
C {lab_pin.sym} 920 340 1 1 {name=l_m10_d sig_type=std_logic lab=dp}
N 880 280 850 280 {lab=clk}
C {lab_pin.sym} 850 280 0 0 {name=l_m10_g sig_type=std_logic lab=clk}
N 920 280 950 280 {lab=VDD}
C {lab_pin.sym} 950 280 0 1 {name=l_m10_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -160 0 0 {name=M11
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1520 -190 1520 -220 {lab=VDD}
C {lab_pin.sym} 1520 -220 3 1 {name=l64 sig_type=std_logic lab=VDD}
N 1520 -130 1520 -100 {lab=sn}
C {lab_pin.sym} 1520 -100 1 1 {name=l65 sig_type=std_logic lab=sn}
N 1480 -160 1450 -160 {lab=xn}
C {lab_pin.sym} 1450 -160 0 0 {name=l66 sig_type=std_logic lab=xn}
N 1520 -160 1550 -160 {lab=VDD}
C {lab_pin.sym} 1550 -160 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=M12
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1520 30 1520 0 {lab=sn}
C {lab_pin.sym} 1520 0 3 1 {name=l68 sig_type=std_logic lab=sn}
N 1520 90 1520 120 {lab=VSS}
C {lab_pin.sym} 1520 120 1 1 {name=l69 sig_type=std_logic lab=VSS}
N 1480 60 1450 60 {lab=xn}
C {lab_pin.sym} 1450 60 0 0 {name=l70 sig_type=std_logic lab=xn}
N 1520 60 1550 60 {lab=VSS}
C {lab_pin.sym} 1550 60 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -160 0 0 {name=M13
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1820 -190 1820 -220 {lab=VDD}
C {lab_pin.sym} 1820 -220 3 1 {name=l72 sig_type=std_logic lab=VDD}
N 1820 -130 1820 -100 {lab=sp}
C {lab_pin.sym} 1820 -100 1 1 {name=l73 sig_type=std_logic lab=sp}
N 1780 -160 1750 -160 {lab=xp}
C {lab_pin.sym} 1750 -160 0 0 {name=l74 sig_type=std_logic lab=xp}
N 1820 -160 1850 -160 {lab=VDD}
C {lab_pin.sym} 1850 -160 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=M14
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1820 30 1820 0 {lab=sp}
C {lab_pin.sym} 1820 0 3 1 {name=l76 sig_type=std_logic lab=sp}
N 1820 90 1820 120 {lab=VSS}
C {lab_pin.sym} 1820 120 1 1 {name=l77 sig_type=std_logic lab=VSS}
N 1780 60 1750 60 {lab=xp}
C {lab_pin.sym} 1750 60 0 0 {name=l78 sig_type=std_logic lab=xp}
N 1820 60 1850 60 {lab=VSS}
C {lab_pin.sym} 1850 60 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 640 0 0 {name=M15
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1520 610 1520 580 {lab=VDD}
C {lab_pin.sym} 1520 580 3 1 {name=l80 sig_type=std_logic lab=VDD}
N 1520 670 1520 700 {lab=outp}
C {lab_pin.sym} 1520 700 1 1 {name=l81 sig_type=std_logic lab=outp}
N 1480 640 1450 640 {lab=outn}
C {lab_pin.sym} 1450 640 0 0 {name=l82 sig_type=std_logic lab=outn}
N 1520 640 1550 640 {lab=VDD}
C {lab_pin.sym} 1550 640 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 640 0 0 {name=M16
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1920 610 1920 580 {lab=VDD}
C {lab_pin.sym} 1920 580 3 1 {name=l84 sig_type=std_logic lab=VDD}
N 1920 670 1920 700 {lab=outn}
C {lab_pin.sym} 1920 700 1 1 {name=l85 sig_type=std_logic lab=outn}
N 1880 640 1850 640 {lab=outp}
C {lab_pin.sym} 1850 640 0 0 {name=l86 sig_type=std_logic lab=outp}
N 1920 640 1950 640 {lab=VDD}
C {lab_pin.sym} 1950 640 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 860 0 0 {name=M17
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1520 830 1520 800 {lab=outp}
C {lab_pin.sym} 1520 800 3 1 {name=l88 sig_type=std_logic lab=outp}
N 1520 890 1520 920 {lab=VSS}
C {lab_pin.sym} 1520 920 1 1 {name=l89 sig_type=std_logic lab=VSS}
N 1480 860 1450 860 {lab=outn}
C {lab_pin.sym} 1450 860 0 0 {name=l90 sig_type=std_logic lab=outn}
N 1520 860 1550 860 {lab=VSS}
C {lab_pin.sym} 1550 860 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 860 0 0 {name=M18
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1920 830 1920 800 {lab=outn}
C {lab_pin.sym} 1920 800 3 1 {name=l92 sig_type=std_logic lab=outn}
N 1920 890 1920 920 {lab=VSS}
C {lab_pin.sym} 1920 920 1 1 {name=l93 sig_type=std_logic lab=VSS}
N 1880 860 1850 860 {lab=outp}
C {lab_pin.sym} 1850 860 0 0 {name=l94 sig_type=std_logic lab=outp}
N 1920 860 1950 860 {lab=VSS}
C {lab_pin.sym} 1950 860 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1080 0 0 {name=M19
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1420 1050 1420 1020 {lab=outn}
C {lab_pin.sym} 1420 1020 3 1 {name=l96 sig_type=std_logic lab=outn}
N 1420 1110 1420 1140 {lab=VSS}
C {lab_pin.sym} 1420 1140 1 1 {name=l97 sig_type=std_logic lab=VSS}
N 1380 1080 1350 1080 {lab=sn}
C {lab_pin.sym} 1350 1080 0 0 {name=l98 sig_type=std_logic lab=sn}
N 1420 1080 1450 1080 {lab=VSS}
C {lab_pin.sym} 1450 1080 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1080 0 0 {name=M20
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2020 1050 2020 1020 {lab=outp}
C {lab_pin.sym} 2020 1020 3 1 {name=l100 sig_type=std_logic lab=outp}
N 2020 1110 2020 1140 {lab=VSS}
C {lab_pin.sym} 2020 1140 1 1 {name=l101 sig_type=std_logic lab=VSS}
N 1980 1080 1950 1080 {lab=sp}
C {lab_pin.sym} 1950 1080 0 0 {name=l102 sig_type=std_logic lab=sp}
N 2020 1080 2050 1080 {lab=VSS}
C {lab_pin.sym} 2050 1080 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M21
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2420 -170 2420 -140 {lab=snb}
C {lab_pin.sym} 2420 -140 1 1 {name=l_M21_d sig_type=std_logic lab=snb}
N 2420 -230 2420 -260 {lab=VDD}
C {lab_pin.sym} 2420 -260 3 1 {name=l_M21_s sig_type=std_logic lab=VDD}
N 2380 -200 2350 -200 {lab=sn}
C {lab_pin.sym} 2350 -200 0 0 {name=l_M21_g sig_type=std_logic lab=sn}
N 2420 -200 2450 -200 {lab=VDD}
C {lab_pin.sym} 2450 -200 0 1 {name=l_M21_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M22
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2420 -30 2420 -60 {lab=snb}
C {lab_pin.sym} 2420 -60 3 1 {name=l_M22_d sig_type=std_logic lab=snb}
N 2420 30 2420 60 {lab=VSS}
C {lab_pin.sym} 2420 60 1 1 {name=l_M22_s sig_type=std_logic lab=VSS}
N 2380 0 2350 0 {lab=sn}
C {lab_pin.sym} 2350 0 0 0 {name=l_M22_g sig_type=std_logic lab=sn}
N 2420 0 2450 0 {lab=VSS}
C {lab_pin.sym} 2450 0 0 1 {name=l_M22_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=M23
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2720 -170 2720 -140 {lab=spb}
C {lab_pin.sym} 2720 -140 1 1 {name=l_M23_d sig_type=std_logic lab=spb}
N 2720 -230 2720 -260 {lab=VDD}
C {lab_pin.sym} 2720 -260 3 1 {name=l_M23_s sig_type=std_logic lab=VDD}
N 2680 -200 2650 -200 {lab=sp}
C {lab_pin.sym} 2650 -200 0 0 {name=l_M23_g sig_type=std_logic lab=sp}
N 2720 -200 2750 -200 {lab=VDD}
C {lab_pin.sym} 2750 -200 0 1 {name=l_M23_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M24
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2720 -30 2720 -60 {lab=spb}
C {lab_pin.sym} 2720 -60 3 1 {name=l_M24_d sig_type=std_logic lab=spb}
N 2720 30 2720 60 {lab=VSS}
C {lab_pin.sym} 2720 60 1 1 {name=l_M24_s sig_type=std_logic lab=VSS}
N 2680 0 2650 0 {lab=sp}
C {lab_pin.sym} 2650 0 0 0 {name=l_M24_g sig_type=std_logic lab=sp}
N 2720 0 2750 0 {lab=VSS}
C {lab_pin.sym} 2750 0 0 1 {name=l_M24_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=M25
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2420 430 2420 460 {lab=outp}
C {lab_pin.sym} 2420 460 1 1 {name=l_M25_d sig_type=std_logic lab=outp}
N 2420 370 2420 340 {lab=VDD}
C {lab_pin.sym} 2420 340 3 1 {name=l_M25_s sig_type=std_logic lab=VDD}
N 2380 400 2350 400 {lab=snb}
C {lab_pin.sym} 2350 400 0 0 {name=l_M25_g sig_type=std_logic lab=snb}
N 2420 400 2450 400 {lab=VDD}
C {lab_pin.sym} 2450 400 0 1 {name=l_M25_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 400 0 0 {name=M26
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2720 430 2720 460 {lab=outn}
C {lab_pin.sym} 2720 460 1 1 {name=l_M26_d sig_type=std_logic lab=outn}
N 2720 370 2720 340 {lab=VDD}
C {lab_pin.sym} 2720 340 3 1 {name=l_M26_s sig_type=std_logic lab=VDD}
N 2680 400 2650 400 {lab=spb}
C {lab_pin.sym} 2650 400 0 0 {name=l_M26_g sig_type=std_logic lab=spb}
N 2720 400 2750 400 {lab=VDD}
C {lab_pin.sym} 2750 400 0 1 {name=l_M26_b sig_type=std_logic lab=VDD}
