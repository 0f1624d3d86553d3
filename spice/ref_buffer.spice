* Reference buffer
.subckt ref_buffer VDD VSS nbias vref vtop

* tail bias, two nbias units into a PMOS diode
* The diode is the tail unit, W/L = 4 at 2 uA, so the tail saturates near
* 0.1 V and keeps about 0.17 V at ss_cold and 1.71 V. The tail sees the whole
* ripple across it, and its output conductance is common-mode current that
* the mirror cancels less and less above 1 MHz. L = 8 keeps that conductance
* low, which holds vtop near -50 dB of VDD at 5 MHz. The larger drain junction
* costs about 3 dB at 30 MHz.
Xtail_n1 ptail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xtail_n2 ptail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xtail_diode ptail ptail VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
Xtail_hold ptail VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* source bias, two nbias units into a cascoded PMOS diode
* The source unit (2/4) runs in strong inversion, so a tracking error of its
* gate moves little current. The drop across Xcasc_r, about 0.29 V at tt,
* holds every source unit's drain that far below VDD. The reference cascode
* is a quarter of an output cascode unit at a quarter of its current.
Xsource_n1 pcasc nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource_n2 pcasc nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Xcasc_r is drawn as three strips in series. Each strip adds a head of
* about 0.72 kohm, so l = 47.35 keeps the 144.4 kohm of one l = 144 strip.
Xcasc_r1 pbias casc_1 VSS sky130_fd_pr__res_high_po w=0.35 l=47.35
Xcasc_r2 casc_1 casc_2 VSS sky130_fd_pr__res_high_po w=0.35 l=47.35
Xcasc_r3 casc_2 pcasc VSS sky130_fd_pr__res_high_po w=0.35 l=47.35
Xsource_diode reference_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcasc_diode pbias pcasc reference_mid VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bias gates held to VDD
* Gate capacitance to fixed nodes would let pbias, pcasc and ptail lag VDD
* above 1 MHz, and the lag is ripple current into vtop and the tail.
Xsource_hold pbias VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcasc_hold pcasc VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* tail, 4 uA
Xtail1 tail ptail VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
Xtail2 tail ptail VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=8 as=9.28 ad=9.28 ps=64.58 pd=64.58

* input pair, four 20/2 units a side
* 160 um2 a side gives 1.22 mV of offset sigma across the pair. W/L = 40 a
* side keeps it near weak inversion at 2 uA. The wells sit on the tail: on
* VDD their gate capacitance would couple the ripple into vref, and the lower
* source-gate voltage is headroom at ss_cold.
Xin_ref1 stage1 vref tail tail sky130_fd_pr__pfet_01v8_lvt W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xin_fb1 mirror vtop tail tail sky130_fd_pr__pfet_01v8_lvt W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xin_ref2 stage1 vref tail tail sky130_fd_pr__pfet_01v8_lvt W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xin_fb2 mirror vtop tail tail sky130_fd_pr__pfet_01v8_lvt W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xin_ref3 stage1 vref tail tail sky130_fd_pr__pfet_01v8_lvt W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xin_fb3 mirror vtop tail tail sky130_fd_pr__pfet_01v8_lvt W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xin_ref4 stage1 vref tail tail sky130_fd_pr__pfet_01v8_lvt W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xin_fb4 mirror vtop tail tail sky130_fd_pr__pfet_01v8_lvt W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* mirror load, two 4/4 units a side
* 32 um2 a side, and the units' current density is within about 1.6 of the
* second stage's, so the gate voltages agree to some 20 mV and the follow
* error stays near 0.25 mV at every corner.
Xload_fb1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xload_ref1 stage1 mirror VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xload_fb2 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xload_ref2 stage1 mirror VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* second stage, six 10/2 units
* They sink what the string leaves of the source current, about 19 uA at tt
* and at least 11 uA at every corner. gm near 0.3 mS keeps the output pole
* above the crossover and vtop's impedance low where the loop runs out.
Xout1 vtop stage1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xout2 vtop stage1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xout3 vtop stage1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xout4 vtop stage1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xout5 vtop stage1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xout6 vtop stage1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* cascoded source load, 16 units at 2 uA
* 32 uA at tt covers the string's 12.5 uA (14.8 uA at ff_cold) and the
* second stage. Four cascodes of 4/1 carry four units each.
Xsource1 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource2 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource3 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource4 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource5 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource6 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource7 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource8 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource9 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource10 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource11 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource12 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource13 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource14 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource15 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource16 source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcasc1 vtop pcasc source_mid VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xcasc2 vtop pcasc source_mid VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xcasc3 vtop pcasc source_mid VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xcasc4 vtop pcasc source_mid VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Miller compensation
* 2 pF with the pair's 36 uS a side puts the crossover near 2.4 MHz at tt.
* The 3.5 kohm resistor is about 1/gm of the second stage and cancels the
* right-half-plane zero.
Xnull stage1 miller VSS sky130_fd_pr__res_high_po_1p41 L=14
Xmiller miller vtop sky130_fd_pr__cap_mim_m3_1 W=32 L=32
.ends ref_buffer
