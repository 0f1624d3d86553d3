* Reference buffer
.subckt ref_buffer VDD VSS nbias vref vtop

* tail, four nbias units for 4 uA
Xtail1 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xtail2 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xtail3 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xtail4 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* input pair
* W/L = 10 keeps the lvt pair in weak inversion, which leaves about 0.3 V
* across the tail at ss_cold with vref at 0.9 V. L = 2 is for gain.
Xin_ref stage1 vref tail VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xin_fb mirror vtop tail VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* mirror load, the unit of the output stage
Xload_fb mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_ref stage1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output stage, 20 load units and 28 nbias units
* The output repeats the load unit, and six more units carry the string's
* 12.5 uA, so that it runs at the load's current density and adds no offset.
Xout1 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout2 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout3 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout4 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout5 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout6 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout7 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout8 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout9 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout10 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout11 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout12 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout13 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout14 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout15 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout16 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout17 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout18 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout19 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xout20 vtop stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink1 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink2 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink3 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink4 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink5 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink6 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink7 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink8 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink9 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink10 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink11 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink12 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink13 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink14 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink15 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink16 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink17 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink18 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink19 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink20 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink21 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink22 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink23 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink24 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink25 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink26 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink27 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink28 vtop nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Miller compensation
* The 1.8 pF capacitor puts the crossover near 3.5 MHz with the pair's 45 uS.
* The resistor of about 3.5 kohm is 1/gm of the output stage and cancels the
* right-half-plane zero.
Xnull stage1 miller VSS sky130_fd_pr__res_high_po_1p41 L=14
Xmiller miller vtop sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends ref_buffer
