* Glevo flash converter, top level
* Wire loads are estimates from the planned floorplan.

.subckt glevo_adc avdd avss dvdd dvss vin vrefp vrefn ibias clk en d3 d2 d1 d0

* reference ladder
xladder vrefp vrefn pd r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 avdd avss glevo_ladder

* sampler
xsampler vin vhold trk trkb avdd avss glevo_track_hold

* bias and clocks
xbias ibias vbn avdd avss glevo_bias
xclocks clk en trk trkb latch cancel eclk pd pdb avdd avss glevo_clock_buffer

* comparator bank
xcomparator1 vhold r1 latch cancel pd pdb vbn t1 avdd avss glevo_comparator
xcomparator2 vhold r2 latch cancel pd pdb vbn t2 avdd avss glevo_comparator
xcomparator3 vhold r3 latch cancel pd pdb vbn t3 avdd avss glevo_comparator
xcomparator4 vhold r4 latch cancel pd pdb vbn t4 avdd avss glevo_comparator
xcomparator5 vhold r5 latch cancel pd pdb vbn t5 avdd avss glevo_comparator
xcomparator6 vhold r6 latch cancel pd pdb vbn t6 avdd avss glevo_comparator
xcomparator7 vhold r7 latch cancel pd pdb vbn t7 avdd avss glevo_comparator
xcomparator8 vhold r8 latch cancel pd pdb vbn t8 avdd avss glevo_comparator
xcomparator9 vhold r9 latch cancel pd pdb vbn t9 avdd avss glevo_comparator
xcomparator10 vhold r10 latch cancel pd pdb vbn t10 avdd avss glevo_comparator
xcomparator11 vhold r11 latch cancel pd pdb vbn t11 avdd avss glevo_comparator
xcomparator12 vhold r12 latch cancel pd pdb vbn t12 avdd avss glevo_comparator
xcomparator13 vhold r13 latch cancel pd pdb vbn t13 avdd avss glevo_comparator
xcomparator14 vhold r14 latch cancel pd pdb vbn t14 avdd avss glevo_comparator
xcomparator15 vhold r15 latch cancel pd pdb vbn t15 avdd avss glevo_comparator

* encoder, sky130_fd_sc_hd cells on dvdd
xencoder eclk en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 d3 d2 d1 d0 dvdd dvss glevo_encoder

* wire loads
* vhold and latch run along the 15-comparator column, about 300 um of metal 2 each.
* Every load here is a wire between blocks, outside the comparator's drawn cell, so none of
* them is in the comparator's extraction and all of them stay.
cwire_vhold vhold avss 50f
cwire_latch latch avss 60f
cwire_cancel cancel avss 60f
cwire_trk trk avss 15f
cwire_trkb trkb avss 15f
cwire_pd pd avss 60f
cwire_pdb pdb avss 60f
cwire_vbn vbn avss 60f
cwire_eclk eclk dvss 20f
cwire_r1 r1 avss 10f
cwire_r2 r2 avss 10f
cwire_r3 r3 avss 10f
cwire_r4 r4 avss 10f
cwire_r5 r5 avss 10f
cwire_r6 r6 avss 10f
cwire_r7 r7 avss 10f
cwire_r8 r8 avss 10f
cwire_r9 r9 avss 10f
cwire_r10 r10 avss 10f
cwire_r11 r11 avss 10f
cwire_r12 r12 avss 10f
cwire_r13 r13 avss 10f
cwire_r14 r14 avss 10f
cwire_r15 r15 avss 10f
cwire_t1 t1 dvss 10f
cwire_t2 t2 dvss 10f
cwire_t3 t3 dvss 10f
cwire_t4 t4 dvss 10f
cwire_t5 t5 dvss 10f
cwire_t6 t6 dvss 10f
cwire_t7 t7 dvss 10f
cwire_t8 t8 dvss 10f
cwire_t9 t9 dvss 10f
cwire_t10 t10 dvss 10f
cwire_t11 t11 dvss 10f
cwire_t12 t12 dvss 10f
cwire_t13 t13 dvss 10f
cwire_t14 t14 dvss 10f
cwire_t15 t15 dvss 10f

.ends glevo_adc
