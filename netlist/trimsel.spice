* Rigtap trim ladder and tap selector: picks A_top's feedback fraction by trim code
.subckt trimsel vdd vss top tap trim0 trim1 trim2 trim3

* speed-up capacitor
XCFF tap top sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ speed-up cap across the top section, bypasses the selector and the tap cluster so A_top sees no R_on C_in pole

* trim ladder
XRT1 top lt1 vss sky130_fd_pr__res_high_po w=1.41 l=48.425 $ top, 2 units, heads included in tap ratios
XRT2 lt1 tap0 vss sky130_fd_pr__res_high_po w=1.41 l=48.425 $ top, 2 units
XRS0 tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=1.13 $ step to f = 0.83286
XRS1 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=1.11 $ step to f = 0.82905
XRS2 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=1.09 $ step to f = 0.82527
XRS3 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=1.07 $ step to f = 0.82153
XRS4 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=1.05 $ step to f = 0.81782
XRS5 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=1.025 $ step to f = 0.81415
XRS6 tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=1.01 $ step to f = 0.81050
XRS7 tap7 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=0.99 $ step to f = 0.80689
XRS8 tap8 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=0.97 $ step to f = 0.80332
XRS9 tap9 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=0.95 $ step to f = 0.79977
XRS10 tap10 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=0.93 $ step to f = 0.79626
XRS11 tap11 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=0.91 $ step to f = 0.79277
XRS12 tap12 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=0.895 $ step to f = 0.78932
XRS13 tap13 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=0.875 $ step to f = 0.78589
XRS14 tap14 tap15 vss sky130_fd_pr__res_high_po w=1.41 l=0.855 $ step to f = 0.78250
XRB1 tap15 lb1 vss sky130_fd_pr__res_high_po w=1.41 l=58.25 $ bottom, 8 units
XRB2 lb1 lb2 vss sky130_fd_pr__res_high_po w=1.41 l=58.25 $ bottom, 8 units
XRB3 lb2 lb3 vss sky130_fd_pr__res_high_po w=1.41 l=58.25 $ bottom, 8 units
XRB4 lb3 lb4 vss sky130_fd_pr__res_high_po w=1.41 l=58.25 $ bottom, 8 units
XRB5 lb4 lb5 vss sky130_fd_pr__res_high_po w=1.41 l=58.25 $ bottom, 8 units
XRB6 lb5 lb6 vss sky130_fd_pr__res_high_po w=1.41 l=58.25 $ bottom, 8 units
XRB7 lb6 lb7 vss sky130_fd_pr__res_high_po w=1.41 l=58.25 $ bottom, 8 units
XRB8 lb7 vss vss sky130_fd_pr__res_high_po w=1.41 l=58.25 $ bottom, 8 units

* local supply of the bit inverters and of the selector's PMOS wells: every gate rail and
* well junction on the selector couples into A_top's inverting input, so they hang on an RC
* filter. The block draws no static current (static trim pins), so the resistor drops only
* leakage; it recharges the selector gates after a trim write from the capacitor.
XRSUP vdd vdd_f vss sky130_fd_pr__res_high_po w=0.35 l=800 $ 800 kOhm: with XCSUP a 40 kHz pole, about 28 dB less supply on the selector at 1 MHz; drops the block's leakage (85 nA at ff_hot) by 70 mV
XCSUP vdd_f vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF (2500 um2): a trim write takes about 0.15 pC of gate charge, a 30 mV droop that recovers with the 4 us pole

* trim bit drivers
XMI0N t0n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMI0P t0n trim0 vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMB0N t0 t0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMB0P t0 t0n vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI1N t1n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMI1P t1n trim1 vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMB1N t1 t1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMB1P t1 t1n vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI2N t2n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMI2P t2n trim2 vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMB2N t2 t2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMB2P t2 t2n vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI3N t3n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMI3P t3n trim3 vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMB3N t3 t3n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMB3P t3 t3n vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter

* tap selector
XMSL0K0AN tap0 t0n s0_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K0AP tap0 t0 s0_0 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL0K0BN tap1 t0 s0_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K0BP tap1 t0n s0_0 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL0K1AN tap2 t0n s0_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K1AP tap2 t0 s0_1 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL0K1BN tap3 t0 s0_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K1BP tap3 t0n s0_1 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL0K2AN tap4 t0n s0_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K2AP tap4 t0 s0_2 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL0K2BN tap5 t0 s0_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K2BP tap5 t0n s0_2 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL0K3AN tap6 t0n s0_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K3AP tap6 t0 s0_3 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL0K3BN tap7 t0 s0_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K3BP tap7 t0n s0_3 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL0K4AN tap8 t0n s0_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K4AP tap8 t0 s0_4 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL0K4BN tap9 t0 s0_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K4BP tap9 t0n s0_4 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL0K5AN tap10 t0n s0_5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K5AP tap10 t0 s0_5 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL0K5BN tap11 t0 s0_5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K5BP tap11 t0n s0_5 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL0K6AN tap12 t0n s0_6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K6AP tap12 t0 s0_6 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL0K6BN tap13 t0 s0_6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K6BP tap13 t0n s0_6 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL0K7AN tap14 t0n s0_7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K7AP tap14 t0 s0_7 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL0K7BN tap15 t0 s0_7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL0K7BP tap15 t0n s0_7 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL1K0AN s0_0 t1n s1_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL1K0AP s0_0 t1 s1_0 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL1K0BN s0_1 t1 s1_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL1K0BP s0_1 t1n s1_0 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL1K1AN s0_2 t1n s1_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL1K1AP s0_2 t1 s1_1 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL1K1BN s0_3 t1 s1_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL1K1BP s0_3 t1n s1_1 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL1K2AN s0_4 t1n s1_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL1K2AP s0_4 t1 s1_2 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL1K2BN s0_5 t1 s1_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL1K2BP s0_5 t1n s1_2 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL1K3AN s0_6 t1n s1_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL1K3AP s0_6 t1 s1_3 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL1K3BN s0_7 t1 s1_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL1K3BP s0_7 t1n s1_3 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL2K0AN s1_0 t2n s2_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL2K0AP s1_0 t2 s2_0 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL2K0BN s1_1 t2 s2_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL2K0BP s1_1 t2n s2_0 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL2K1AN s1_2 t2n s2_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL2K1AP s1_2 t2 s2_1 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL2K1BN s1_3 t2 s2_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL2K1BP s1_3 t2n s2_1 vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL3K0AN s2_0 t3n tap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL3K0AP s2_0 t3 tap vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
XMSL3K0BN s2_1 t3 tap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ selector, R_on sweep at ss_cold
XMSL3K0BP s2_1 t3n tap vdd_f sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selector, PMOS carries 0.9 V at ss_cold
.ends trimsel
