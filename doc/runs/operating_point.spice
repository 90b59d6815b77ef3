* operating_point: bias and small-signal figures of rx_frontend at tt, 1.8 V, 27 C, at the threshold
* run from the project root: python3 -m lacrxsizer.schematic blocks/rx/sky130/sizes.json blocks/rx/sky130 --fingers build/sky130/netlist/rx_frontend_fingers.spice; ngspice -b doc/runs/operating_point.spice
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.temp 27
.include build/sky130/netlist/rx_frontend_fingers.spice
vsup vdd_rx 0 1.8
xfe pd pd_ref dout vdd_rx 0 rx_frontend
iph pd 0 0
.control
* balance: pd equal to pd_ref
op
let ith = @m.xfe.xith_0.msky130_fd_pr__nfet_01v8[id]
print ith
alter iph dc = $&ith
op
let i_ref = @m.xfe.xmb1_0.msky130_fd_pr__nfet_01v8[id]
let g_load = 10 * @m.xfe.xml_0.msky130_fd_pr__pfet_01v8[gds]
let gm1 = 6 * @m.xfe.xm1a_0.msky130_fd_pr__nfet_01v8[gm]
let cgg1 = 6 * @m.xfe.xm1a_0.msky130_fd_pr__nfet_01v8[cgg]
let cgd1 = 6 * @m.xfe.xm1a_0.msky130_fd_pr__nfet_01v8[cgd]
let drop1 = v(xfe.vdd_f) - v(xfe.o1a)
let r1 = drop1 / (6 * @m.xfe.xm1a_0.msky130_fd_pr__nfet_01v8[id])
let gain1 = gm1 * r1
let gm2 = 4 * @m.xfe.xm2a_0.msky130_fd_pr__nfet_01v8[gm]
let drop2 = v(xfe.vdd_f) - v(xfe.o2a)
let r2 = drop2 / (4 * @m.xfe.xm2a_0.msky130_fd_pr__nfet_01v8[id])
let rs = (v(xfe.t2a) - v(xfe.t2b)) / (5 * @m.xfe.xmt2a_0.msky130_fd_pr__nfet_01v8[id] - 4 * @m.xfe.xm2a_0.msky130_fd_pr__nfet_01v8[id] + 1e-30)
let cs = 3 * @m.xfe.xcsa_0.msky130_fd_pr__nfet_01v8[cgg]
let gm3 = 2 * @m.xfe.xm3a_0.msky130_fd_pr__nfet_01v8[gm]
let i_t1 = 12 * @m.xfe.xmt1_0.msky130_fd_pr__nfet_01v8[id]
let i_t2 = 5 * @m.xfe.xmt2a_0.msky130_fd_pr__nfet_01v8[id] + 5 * @m.xfe.xmt2b_0.msky130_fd_pr__nfet_01v8[id]
let i_t3 = 8 * @m.xfe.xmt3_0.msky130_fd_pr__nfet_01v8[id]
let i_front = 12 * @m.xfe.xmf_0.msky130_fd_pr__pfet_01v8[id]
let i_supply = -i(vsup)
print i_ref g_load gm1 cgg1 cgd1 drop1 r1 gain1 gm2 drop2 r2 cs gm3 i_t1 i_t2 i_t3 i_front i_supply
print v(xfe.vdd_f) v(pd) v(xfe.t1) v(xfe.o1a) v(xfe.t2a) v(xfe.o2a) v(xfe.t3) v(xfe.ma) v(xfe.x2) v(xfe.x3) v(dout)
.endc
.end
