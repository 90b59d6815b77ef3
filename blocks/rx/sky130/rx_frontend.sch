v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=pd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=pd_ref}
C {iopin.sym} -200 80 0 0 {name=p3 lab=dout}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd_rx}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss_rx}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MF
L=0.5
W=120
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MF_d sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} -20 0 0 0 {name=l_MF_g sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 20 -30 0 0 {name=l_MF_s sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 20 0 0 0 {name=l_MF_b sig_type=std_logic lab=vdd_rx}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MC
L=10
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l_MC_d sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 220 0 0 0 {name=l_MC_g sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} 260 30 0 0 {name=l_MC_s sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 260 0 0 0 {name=l_MC_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=ML
L=0.5
W=10
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l_ML_d sig_type=std_logic lab=pd}
C {lab_pin.sym} 460 0 0 0 {name=l_ML_g sig_type=std_logic lab=vgl}
C {lab_pin.sym} 500 -30 0 0 {name=l_ML_s sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} 500 0 0 0 {name=l_ML_b sig_type=std_logic lab=vdd_f}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=ML_ref
L=0.5
W=10
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l_ML_ref_d sig_type=std_logic lab=pd_ref}
C {lab_pin.sym} 700 0 0 0 {name=l_ML_ref_g sig_type=std_logic lab=vgl}
C {lab_pin.sym} 740 -30 0 0 {name=l_ML_ref_s sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} 740 0 0 0 {name=l_ML_ref_b sig_type=std_logic lab=vdd_f}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MLB
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l_MLB_d sig_type=std_logic lab=vgl}
C {lab_pin.sym} 940 0 0 0 {name=l_MLB_g sig_type=std_logic lab=vgl}
C {lab_pin.sym} 980 -30 0 0 {name=l_MLB_s sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} 980 0 0 0 {name=l_MLB_b sig_type=std_logic lab=vdd_f}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MLS
L=4
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MLS_d sig_type=std_logic lab=vgl}
C {lab_pin.sym} 1180 0 0 0 {name=l_MLS_g sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 30 0 0 {name=l_MLS_s sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 1220 0 0 0 {name=l_MLS_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=ITH
L=4
W=5.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l_ITH_d sig_type=std_logic lab=pd_ref}
C {lab_pin.sym} 1420 0 0 0 {name=l_ITH_g sig_type=std_logic lab=nb}
C {lab_pin.sym} 1460 30 0 0 {name=l_ITH_s sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 1460 0 0 0 {name=l_ITH_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M1A
L=0.5
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l_M1A_d sig_type=std_logic lab=o1a}
C {lab_pin.sym} 1660 0 0 0 {name=l_M1A_g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1700 30 0 0 {name=l_M1A_s sig_type=std_logic lab=t1}
C {lab_pin.sym} 1700 0 0 0 {name=l_M1A_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1B
L=0.5
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l_M1B_d sig_type=std_logic lab=o1b}
C {lab_pin.sym} -20 200 0 0 {name=l_M1B_g sig_type=std_logic lab=pd_ref}
C {lab_pin.sym} 20 230 0 0 {name=l_M1B_s sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 200 0 0 {name=l_M1B_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 200 0 0 {name=R1A
L=31
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 170 0 0 {name=l_R1A_p sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} 240 230 0 0 {name=l_R1A_m sig_type=std_logic lab=o1a}
C {lab_pin.sym} 220 200 0 0 {name=l_R1A_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 200 0 0 {name=R1B
L=31
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 170 0 0 {name=l_R1B_p sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} 480 230 0 0 {name=l_R1B_m sig_type=std_logic lab=o1b}
C {lab_pin.sym} 460 200 0 0 {name=l_R1B_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MT1
L=2
W=120
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l_MT1_d sig_type=std_logic lab=t1}
C {lab_pin.sym} 700 200 0 0 {name=l_MT1_g sig_type=std_logic lab=nt}
C {lab_pin.sym} 740 230 0 0 {name=l_MT1_s sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 740 200 0 0 {name=l_MT1_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M2A
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l_M2A_d sig_type=std_logic lab=o2a}
C {lab_pin.sym} 940 200 0 0 {name=l_M2A_g sig_type=std_logic lab=o1a}
C {lab_pin.sym} 980 230 0 0 {name=l_M2A_s sig_type=std_logic lab=t2a}
C {lab_pin.sym} 980 200 0 0 {name=l_M2A_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M2B
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l_M2B_d sig_type=std_logic lab=o2b}
C {lab_pin.sym} 1180 200 0 0 {name=l_M2B_g sig_type=std_logic lab=o1b}
C {lab_pin.sym} 1220 230 0 0 {name=l_M2B_s sig_type=std_logic lab=t2b}
C {lab_pin.sym} 1220 200 0 0 {name=l_M2B_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 200 0 0 {name=R2A
L=11.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 170 0 0 {name=l_R2A_p sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} 1440 230 0 0 {name=l_R2A_m sig_type=std_logic lab=o2a}
C {lab_pin.sym} 1420 200 0 0 {name=l_R2A_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 200 0 0 {name=R2B
L=11.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 170 0 0 {name=l_R2B_p sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} 1680 230 0 0 {name=l_R2B_m sig_type=std_logic lab=o2b}
C {lab_pin.sym} 1660 200 0 0 {name=l_R2B_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 400 0 0 {name=RS
L=7
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l_RS_p sig_type=std_logic lab=t2a}
C {lab_pin.sym} 0 430 0 0 {name=l_RS_m sig_type=std_logic lab=t2b}
C {lab_pin.sym} -20 400 0 0 {name=l_RS_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=CSA
L=5
W=15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l_CSA_d sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 220 400 0 0 {name=l_CSA_g sig_type=std_logic lab=t2a}
C {lab_pin.sym} 260 430 0 0 {name=l_CSA_s sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 260 400 0 0 {name=l_CSA_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=CSB
L=5
W=15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l_CSB_d sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 460 400 0 0 {name=l_CSB_g sig_type=std_logic lab=t2b}
C {lab_pin.sym} 500 430 0 0 {name=l_CSB_s sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 500 400 0 0 {name=l_CSB_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MT2A
L=2
W=25
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l_MT2A_d sig_type=std_logic lab=t2a}
C {lab_pin.sym} 700 400 0 0 {name=l_MT2A_g sig_type=std_logic lab=nt}
C {lab_pin.sym} 740 430 0 0 {name=l_MT2A_s sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 740 400 0 0 {name=l_MT2A_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MT2B
L=2
W=25
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l_MT2B_d sig_type=std_logic lab=t2b}
C {lab_pin.sym} 940 400 0 0 {name=l_MT2B_g sig_type=std_logic lab=nt}
C {lab_pin.sym} 980 430 0 0 {name=l_MT2B_s sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 980 400 0 0 {name=l_MT2B_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M3A
L=0.5
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l_M3A_d sig_type=std_logic lab=ma}
C {lab_pin.sym} 1180 400 0 0 {name=l_M3A_g sig_type=std_logic lab=o2b}
C {lab_pin.sym} 1220 430 0 0 {name=l_M3A_s sig_type=std_logic lab=t3}
C {lab_pin.sym} 1220 400 0 0 {name=l_M3A_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=M3B
L=0.5
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l_M3B_d sig_type=std_logic lab=x2}
C {lab_pin.sym} 1420 400 0 0 {name=l_M3B_g sig_type=std_logic lab=o2a}
C {lab_pin.sym} 1460 430 0 0 {name=l_M3B_s sig_type=std_logic lab=t3}
C {lab_pin.sym} 1460 400 0 0 {name=l_M3B_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/pfet_01v8.sym} 1680 400 0 0 {name=MPA
L=0.15
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1700 430 0 0 {name=l_MPA_d sig_type=std_logic lab=ma}
C {lab_pin.sym} 1660 400 0 0 {name=l_MPA_g sig_type=std_logic lab=ma}
C {lab_pin.sym} 1700 370 0 0 {name=l_MPA_s sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} 1700 400 0 0 {name=l_MPA_b sig_type=std_logic lab=vdd_f}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPB
L=0.15
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l_MPB_d sig_type=std_logic lab=x2}
C {lab_pin.sym} -20 600 0 0 {name=l_MPB_g sig_type=std_logic lab=ma}
C {lab_pin.sym} 20 570 0 0 {name=l_MPB_s sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} 20 600 0 0 {name=l_MPB_b sig_type=std_logic lab=vdd_f}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=MT3
L=2
W=80
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l_MT3_d sig_type=std_logic lab=t3}
C {lab_pin.sym} 220 600 0 0 {name=l_MT3_g sig_type=std_logic lab=nt}
C {lab_pin.sym} 260 630 0 0 {name=l_MT3_s sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 260 600 0 0 {name=l_MT3_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=MI1N
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l_MI1N_d sig_type=std_logic lab=x3}
C {lab_pin.sym} 460 600 0 0 {name=l_MI1N_g sig_type=std_logic lab=x2}
C {lab_pin.sym} 500 630 0 0 {name=l_MI1N_s sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 500 600 0 0 {name=l_MI1N_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MI1P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l_MI1P_d sig_type=std_logic lab=x3}
C {lab_pin.sym} 700 600 0 0 {name=l_MI1P_g sig_type=std_logic lab=x2}
C {lab_pin.sym} 740 570 0 0 {name=l_MI1P_s sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 740 600 0 0 {name=l_MI1P_b sig_type=std_logic lab=vdd_rx}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=M7
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l_M7_d sig_type=std_logic lab=dout}
C {lab_pin.sym} 940 600 0 0 {name=l_M7_g sig_type=std_logic lab=x3}
C {lab_pin.sym} 980 630 0 0 {name=l_M7_s sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 980 600 0 0 {name=l_M7_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M8
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l_M8_d sig_type=std_logic lab=dout}
C {lab_pin.sym} 1180 600 0 0 {name=l_M8_g sig_type=std_logic lab=x3}
C {lab_pin.sym} 1220 570 0 0 {name=l_M8_s sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 1220 600 0 0 {name=l_M8_b sig_type=std_logic lab=vdd_rx}
C {sky130_fd_pr/pfet_01v8.sym} 1440 600 0 0 {name=MB5
L=4
W=32
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 630 0 0 {name=l_MB5_d sig_type=std_logic lab=nt}
C {lab_pin.sym} 1420 600 0 0 {name=l_MB5_g sig_type=std_logic lab=bz}
C {lab_pin.sym} 1460 570 0 0 {name=l_MB5_s sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} 1460 600 0 0 {name=l_MB5_b sig_type=std_logic lab=vdd_f}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=MBT
L=2
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l_MBT_d sig_type=std_logic lab=nt}
C {lab_pin.sym} 1660 600 0 0 {name=l_MBT_g sig_type=std_logic lab=nt}
C {lab_pin.sym} 1700 630 0 0 {name=l_MBT_s sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 1700 600 0 0 {name=l_MBT_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MB1
L=4
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l_MB1_d sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 800 0 0 {name=l_MB1_g sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 830 0 0 {name=l_MB1_s sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 20 800 0 0 {name=l_MB1_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 240 800 0 0 {name=MB2
L=4
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l_MB2_d sig_type=std_logic lab=bz}
C {lab_pin.sym} 220 800 0 0 {name=l_MB2_g sig_type=std_logic lab=nb}
C {lab_pin.sym} 260 830 0 0 {name=l_MB2_s sig_type=std_logic lab=bs}
C {lab_pin.sym} 260 800 0 0 {name=l_MB2_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 800 0 0 {name=RB
L=10.3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 770 0 0 {name=l_RB_p sig_type=std_logic lab=bs}
C {lab_pin.sym} 480 830 0 0 {name=l_RB_m sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 460 800 0 0 {name=l_RB_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=MB3
L=4
W=32
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 830 0 0 {name=l_MB3_d sig_type=std_logic lab=bz}
C {lab_pin.sym} 700 800 0 0 {name=l_MB3_g sig_type=std_logic lab=bz}
C {lab_pin.sym} 740 770 0 0 {name=l_MB3_s sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} 740 800 0 0 {name=l_MB3_b sig_type=std_logic lab=vdd_f}
C {sky130_fd_pr/pfet_01v8.sym} 960 800 0 0 {name=MB4
L=4
W=32
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 830 0 0 {name=l_MB4_d sig_type=std_logic lab=nb}
C {lab_pin.sym} 940 800 0 0 {name=l_MB4_g sig_type=std_logic lab=bz}
C {lab_pin.sym} 980 770 0 0 {name=l_MB4_s sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} 980 800 0 0 {name=l_MB4_b sig_type=std_logic lab=vdd_f}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MSP
L=4
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l_MSP_d sig_type=std_logic lab=bq}
C {lab_pin.sym} 1180 800 0 0 {name=l_MSP_g sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 1220 770 0 0 {name=l_MSP_s sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} 1220 800 0 0 {name=l_MSP_b sig_type=std_logic lab=vdd_f}
C {sky130_fd_pr/nfet_01v8.sym} 1440 800 0 0 {name=MSN
L=2
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l_MSN_d sig_type=std_logic lab=bq}
C {lab_pin.sym} 1420 800 0 0 {name=l_MSN_g sig_type=std_logic lab=nb}
C {lab_pin.sym} 1460 830 0 0 {name=l_MSN_s sig_type=std_logic lab=vss_rx}
C {lab_pin.sym} 1460 800 0 0 {name=l_MSN_b sig_type=std_logic lab=vss_rx}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=MSS
L=1
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l_MSS_d sig_type=std_logic lab=vdd_f}
C {lab_pin.sym} 1660 800 0 0 {name=l_MSS_g sig_type=std_logic lab=bq}
C {lab_pin.sym} 1700 830 0 0 {name=l_MSS_s sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 800 0 0 {name=l_MSS_b sig_type=std_logic lab=vss_rx}
