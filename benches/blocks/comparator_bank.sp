* Fifteen comparators on one bias and one latch driver, as in the converter

.subckt comparator_bank vin_source vref_source clock cancel_clock pd pdb avdd avss drive_vdd
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
ibench 0 ibias dc 20u
xbias ibias vbn avdd avss glevo_bias
xdriver clock latch drive_vdd avss comparator_latch_driver drive=10
xcancel_driver cancel_clock cancel drive_vdd avss comparator_latch_driver drive=10
xlane1 vin_source vref_source latch cancel pd pdb vbn t1 avdd avss comparator_lane
xlane2 vin_source vref_source latch cancel pd pdb vbn t2 avdd avss comparator_lane
xlane3 vin_source vref_source latch cancel pd pdb vbn t3 avdd avss comparator_lane
xlane4 vin_source vref_source latch cancel pd pdb vbn t4 avdd avss comparator_lane
xlane5 vin_source vref_source latch cancel pd pdb vbn t5 avdd avss comparator_lane
xlane6 vin_source vref_source latch cancel pd pdb vbn t6 avdd avss comparator_lane
xlane7 vin_source vref_source latch cancel pd pdb vbn t7 avdd avss comparator_lane
xlane8 vin_source vref_source latch cancel pd pdb vbn t8 avdd avss comparator_lane
xlane9 vin_source vref_source latch cancel pd pdb vbn t9 avdd avss comparator_lane
xlane10 vin_source vref_source latch cancel pd pdb vbn t10 avdd avss comparator_lane
xlane11 vin_source vref_source latch cancel pd pdb vbn t11 avdd avss comparator_lane
xlane12 vin_source vref_source latch cancel pd pdb vbn t12 avdd avss comparator_lane
xlane13 vin_source vref_source latch cancel pd pdb vbn t13 avdd avss comparator_lane
xlane14 vin_source vref_source latch cancel pd pdb vbn t14 avdd avss comparator_lane
xlane15 vin_source vref_source latch cancel pd pdb vbn t15 avdd avss comparator_lane
.ends comparator_bank
