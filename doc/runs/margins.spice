* margins: saturation margin |VDS| - |VDSAT| of every transistor at ss, 1.62 V, 85 C, dark, at the threshold and lit
* run from the project root: python3 -m lacrxsizer.schematic blocks/rx/sky130/sizes.json blocks/rx/sky130 --fingers build/sky130/netlist/rx_frontend_fingers.spice; ngspice -b doc/runs/margins.spice
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.temp 85
.include build/sky130/netlist/rx_frontend_fingers.spice
vsup vdd_rx 0 1.62
xfe pd pd_ref dout vdd_rx 0 rx_frontend
cdet pd 0 75f
.param light=0
iph pd 0 {light}
.control
foreach level 0 11u 20u
alterparam light = $level
reset
op
echo light $level
let margin_mf = abs(@m.xfe.xmf_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xmf_0.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mc = abs(@m.xfe.xmc_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xmc_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_ml = abs(@m.xfe.xml_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xml_0.msky130_fd_pr__pfet_01v8[vdsat])
let margin_ml_ref = abs(@m.xfe.xml_ref_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xml_ref_0.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mlb = abs(@m.xfe.xmlb_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xmlb_0.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mls = abs(@m.xfe.xmls_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xmls_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_ith = abs(@m.xfe.xith_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xith_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m1a = abs(@m.xfe.xm1a_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xm1a_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m1b = abs(@m.xfe.xm1b_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xm1b_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mt1 = abs(@m.xfe.xmt1_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xmt1_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m2a = abs(@m.xfe.xm2a_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xm2a_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m2b = abs(@m.xfe.xm2b_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xm2b_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_csa = abs(@m.xfe.xcsa_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xcsa_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_csb = abs(@m.xfe.xcsb_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xcsb_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mt2a = abs(@m.xfe.xmt2a_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xmt2a_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mt2b = abs(@m.xfe.xmt2b_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xmt2b_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m3a = abs(@m.xfe.xm3a_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xm3a_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m3b = abs(@m.xfe.xm3b_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xm3b_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mpa = abs(@m.xfe.xmpa_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xmpa_0.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mpb = abs(@m.xfe.xmpb_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xmpb_0.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mt3 = abs(@m.xfe.xmt3_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xmt3_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mi1n = abs(@m.xfe.xmi1n_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xmi1n_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mi1p = abs(@m.xfe.xmi1p_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xmi1p_0.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m7 = abs(@m.xfe.xm7_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xm7_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m8 = abs(@m.xfe.xm8_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xm8_0.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mb5 = abs(@m.xfe.xmb5_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xmb5_0.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mbt = abs(@m.xfe.xmbt_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xmbt_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mb1 = abs(@m.xfe.xmb1_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xmb1_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mb2 = abs(@m.xfe.xmb2_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xmb2_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mb3 = abs(@m.xfe.xmb3_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xmb3_0.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mb4 = abs(@m.xfe.xmb4_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xmb4_0.msky130_fd_pr__pfet_01v8[vdsat])
let margin_msp = abs(@m.xfe.xmsp_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xmsp_0.msky130_fd_pr__pfet_01v8[vdsat])
let margin_msn = abs(@m.xfe.xmsn_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xmsn_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mss = abs(@m.xfe.xmss_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xmss_0.msky130_fd_pr__nfet_01v8[vdsat])
print margin_mf margin_mc margin_ml margin_ml_ref margin_mlb margin_mls margin_ith margin_m1a margin_m1b margin_mt1
print margin_m2a margin_m2b margin_csa margin_csb margin_mt2a margin_mt2b margin_m3a margin_m3b margin_mpa margin_mpb
print margin_mt3 margin_mi1n margin_mi1p margin_m7 margin_m8 margin_mb5 margin_mbt margin_mb1 margin_mb2 margin_mb3
print margin_mb4 margin_msp margin_msn margin_mss
end
.endc
.end
