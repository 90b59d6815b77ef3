v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=pd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=pd_ref}
C {iopin.sym} -300 80 0 0 {name=p3 lab=dout}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd_rx}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss_rx}
C {rx_frontend.sym} 0 0 0 0 {name=xrx_frontend}
C {lab_pin.sym} -80 0 0 0 {name=l0 sig_type=std_logic lab=pd}
C {lab_pin.sym} -80 40 0 0 {name=l1 sig_type=std_logic lab=pd_ref}
C {lab_pin.sym} -80 80 0 0 {name=l2 sig_type=std_logic lab=dout}
C {lab_pin.sym} -80 120 0 0 {name=l3 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} -80 160 0 0 {name=l4 sig_type=std_logic lab=vss_rx}
