# Mismatch coefficients

We measure the Pelgrom coefficients of each kit with `tools/mismatch.py`, which runs 200 pairs of identical
transistors at each of five sizes in one ngspice netlist per device type, at tt and 27 C with the kit's
mismatch on and its process variation off. A_VT and A_beta are the sigmas of a pair's threshold and
current-factor differences times sqrt(W L), fitted over the sizes (W/L of 1/0.5, 4/0.5, 2/1, 5/2 and 10/4 um)
and written to `lacrxsizer/data/mismatch-KIT.json`.

    python3 tools/mismatch.py --kit sky130A
    python3 tools/mismatch.py --kit ihp-sg13g2

| Kit | Device | A_VT (mV um) | A_beta (% um) | A_VT residuals (%) | A_beta residuals (%) | A_VT from the kit's text (mV um) |
| --- | --- | ---: | ---: | --- | --- | ---: |
| sky130A | `sky130_fd_pr__nfet_01v8` | 5.66 | 0.098 | -12.4 to +26.5 | -26.8 to +23.9 | 5.55 |
| sky130A | `sky130_fd_pr__pfet_01v8` | 8.17 | 0.152 | -6.2 to +3.4 | -33.6 to +49.2 | 8.28 |
| ihp-sg13g2 | `sg13_lv_nmos` | 5.71 | 0.884 | -3.8 to +6.3 | -8.1 to +5.5 | 5.52 |
| ihp-sg13g2 | `sg13_lv_pmos` | 3.17 | 0.743 | -2.4 to +3.7 | -11.7 to +28.0 | 3.11 |

The kit's A_VT is sqrt(2) times its single-device sigma coefficient, fitted over the same five sizes with the
width and length scale that SKY130 puts on the nfet. The SKY130 models draw the threshold alone, so their
A_beta is a by-product of that draw (correlation with the threshold difference below -0.99) and is not held to
the area law.
