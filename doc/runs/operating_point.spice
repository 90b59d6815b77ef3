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
vout dout 0 0.9
.control
* balance: pd equal to pd_ref
op
let ith = @m.xfe.xith_0.msky130_fd_pr__nfet_01v8[id]
print ith
alter iph dc = $&ith
op
let i_ref = @m.xfe.xmb1_0.msky130_fd_pr__nfet_01v8[id]
let g_load = 10 * @m.xfe.xml_0.msky130_fd_pr__pfet_01v8[gds]
let gm1 = 4 * @m.xfe.xm1a_0.msky130_fd_pr__nfet_01v8[gm]
let cgg1 = 4 * @m.xfe.xm1a_0.msky130_fd_pr__nfet_01v8[cgg]
let drop1 = v(xfe.vdd_f) - v(xfe.o1a)
let r1 = drop1 / (4 * @m.xfe.xm1a_0.msky130_fd_pr__nfet_01v8[id])
let gain1 = gm1 * r1
let gm2 = 2 * @m.xfe.xm2a_0.msky130_fd_pr__nfet_01v8[gm]
let i_m2a = 2 * @m.xfe.xm2a_0.msky130_fd_pr__nfet_01v8[id]
let i_md = 2 * @m.xfe.xmd_0.msky130_fd_pr__nfet_01v8[id]
let i_m8 = 32 * @m.xfe.xm8_0.msky130_fd_pr__pfet_01v8[id]
let i_m8d = 2 * @m.xfe.xm8d_0.msky130_fd_pr__pfet_01v8[id]
let i_front = 12 * @m.xfe.xmf_0.msky130_fd_pr__pfet_01v8[id]
print i_ref g_load gm1 cgg1 drop1 r1 gain1 gm2 i_m2a i_md i_m8 i_m8d i_front
alter vout dc = 0
op
let i_m8_low = 32 * @m.xfe.xm8_0.msky130_fd_pr__pfet_01v8[id]
let i_supply_low = -i(vsup)
print i_m8_low i_supply_low
.endc
.end
