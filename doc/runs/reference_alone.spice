* reference_alone: the VGS/R reference of the recorded attempt, alone, at ss, 1.62 V, -40 C, passives high
* run from the project root: ngspice -b doc/runs/reference_alone.spice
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
.temp -40

* REFERENCE
.subckt vgs_reference vdd vss nt capw=10 capl=10
xrb rx vss vss sky130_fd_pr__res_high_po_0p35 l=100
xmr1 ry rx vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
xmr4 ry bz vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
xmr5 bz ry vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
xmb3 bz bz vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
xmr7 rx bz vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
xmb4a nb bz vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
xmb4b nb bz vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
xmb1a nb nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2
xmb1b nb nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2
xmb5a nt bz vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
xmb5b nt bz vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
vsense nt ntx 0
xmbta ntx ntx vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
xmbtb ntx ntx vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
xmcr vss ry vss vss sky130_fd_pr__nfet_01v8 w={capw} l={capl}
xmsp bq vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4
xmsn bq nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2
xmss vdd bq ry vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
.ends

* SUPPLY STEP AND SLOW SWEEP
vstep vdd1 0 pwl(0 0 10n 1.62)
x1 vdd1 0 nt1 vgs_reference
vsweep vdd2 0 pwl(0 0 20u 1.98 40u 0)
x2 vdd2 0 nt2 vgs_reference

* SMALLEST MCR
x3 vdd1 0 nt3 vgs_reference capw=0.42 capl=0.5

.control
tran 2n 40u 0 2n uic
meas tran start_ns when i(v.x1.vsense)=10u rise=1
meas tran unit_ua avg i(v.x1.vsense) from=5u to=6u
meas tran ring_na pp i(v.x1.vsense) from=5u to=6u
meas tran ring_small_ua pp i(v.x3.vsense) from=5u to=6u
meas tran on_time when i(v.x2.vsense)=10u rise=1
meas tran off_time when i(v.x2.vsense)=10u fall=last
meas tran up_ua find i(v.x2.vsense) at=16.3636u
meas tran down_ua find i(v.x2.vsense) at=23.6364u
let start_ns = start_ns * 1e9
let unit_ua = unit_ua * 1e6
let ring_na = ring_na * 1e9
let ring_small_ua = ring_small_ua * 1e6
let on_v = on_time / 20u * 1.98
let off_v = (40u - off_time) / 20u * 1.98
let up_ua = up_ua * 1e6
let down_ua = down_ua * 1e6
print start_ns unit_ua ring_na ring_small_ua on_v off_v up_ua down_ua
.endc
.end
