* Tree select drivers
* sel drives the NMOS gates of a level and sel_b its PMOS gates. Bit 0 sits at
* the string and loads its drivers with 256 gates a side, so every bit gets
* the same 8x cells and the small levels simply switch faster.
.subckt select_drivers VDD VSS trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7

* supply filter
* The on gates of the tree couple their select line into vdac, so the drivers
* run from VDD through 20 kohm into about 54 pF (a 1 us corner). The MOS
* capacitors are sized by estimate to hold an edge's charge, some 3 pC, to a
* droop of about 60 mV.
Xfilter_r VDD quiet VSS sky130_fd_pr__res_high_po w=0.35 l=20
Xfilter_c1 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xfilter_c2 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xfilter_c3 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xfilter_c4 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xfilter_c5 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xfilter_c6 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xfilter_c7 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xfilter_c8 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xfilter_c9 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xfilter_c10 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xfilter_c11 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xfilter_c12 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xfilter_c13 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xfilter_c14 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xfilter_c15 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xfilter_c16 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* true select, two stages
Xbuf0 trial0 VSS VSS quiet quiet sel0 sky130_fd_sc_hd__buf_8
Xbuf1 trial1 VSS VSS quiet quiet sel1 sky130_fd_sc_hd__buf_8
Xbuf2 trial2 VSS VSS quiet quiet sel2 sky130_fd_sc_hd__buf_8
Xbuf3 trial3 VSS VSS quiet quiet sel3 sky130_fd_sc_hd__buf_8
Xbuf4 trial4 VSS VSS quiet quiet sel4 sky130_fd_sc_hd__buf_8
Xbuf5 trial5 VSS VSS quiet quiet sel5 sky130_fd_sc_hd__buf_8
Xbuf6 trial6 VSS VSS quiet quiet sel6 sky130_fd_sc_hd__buf_8
Xbuf7 trial7 VSS VSS quiet quiet sel7 sky130_fd_sc_hd__buf_8

* complement select
Xinv0 trial0 VSS VSS quiet quiet sel_b0 sky130_fd_sc_hd__inv_8
Xinv1 trial1 VSS VSS quiet quiet sel_b1 sky130_fd_sc_hd__inv_8
Xinv2 trial2 VSS VSS quiet quiet sel_b2 sky130_fd_sc_hd__inv_8
Xinv3 trial3 VSS VSS quiet quiet sel_b3 sky130_fd_sc_hd__inv_8
Xinv4 trial4 VSS VSS quiet quiet sel_b4 sky130_fd_sc_hd__inv_8
Xinv5 trial5 VSS VSS quiet quiet sel_b5 sky130_fd_sc_hd__inv_8
Xinv6 trial6 VSS VSS quiet quiet sel_b6 sky130_fd_sc_hd__inv_8
Xinv7 trial7 VSS VSS quiet quiet sel_b7 sky130_fd_sc_hd__inv_8

* select wiring, estimated
* Bit 0 and 1 run along the whole tree (about 1 mm of met1 at 0.2 fF/um).
Cw0 sel0 VSS 200f
Cw1 sel1 VSS 200f
Cw2 sel2 VSS 100f
Cw3 sel3 VSS 100f
Cwb0 sel_b0 VSS 200f
Cwb1 sel_b1 VSS 200f
Cwb2 sel_b2 VSS 100f
Cwb3 sel_b3 VSS 100f
.ends select_drivers
