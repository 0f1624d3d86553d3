* Ullage thermal monitor
* The select drivers have their own supply pin, VDDD, so that the analog and
* driver currents can be measured apart. Both pins connect to the same VDD.
.include select_drivers.spice

.subckt thermal_monitor VDD VDDD VSS vref
+ trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7 comp

* bias and sensor
Xbias VDD VSS pbias pcasc nbias pbias_comp ptat_bias
Xsensor VDD VSS pbias pcasc vbe vbe_sensor

* reference and string
Xbuffer VDD VSS nbias vref vtop ref_buffer
Xdac VDD VSS vtop sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 vdac string_dac

* comparator
Xcomp VDD VSS pbias_comp vdac vbe comp comparator

* tree select
Xselect VDDD VSS trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 select_drivers

* bias and reference wiring, estimated
* pbias and nbias run across the macro to every block (about 400 um of met1).
Cw_pbias pbias VSS 80f
Cw_pbias_comp pbias_comp VSS 40f
Cw_pcasc pcasc VSS 40f
Cw_nbias nbias VSS 80f
Cw_vtop vtop VSS 60f
.ends thermal_monitor
