* ----------------------------------------------------------------------------
* gyro_split.spice    geometric-mean class-AB splitter with K-node chains
* ----------------------------------------------------------------------------

* Self-heating of every npn13G2 is on unless a testbench sets hbt_selft=0.
.param hbt_selft=1

.subckt gyro_split vdd vss pd pd_b ia ib kup kun vbp0 vbpq vcn vcn1

* ----------------------------------------------------------------------------
* Input mirrors
* ----------------------------------------------------------------------------

* Short channel for speed, wide enough for 1.3 V VSG at 200 uA and ss_cold.
* Both copies of a side see about one VBE at the drain, so their
* channel-length error is common and cancels at the splitter nodes.
xmp_ia   ia       ia       vdd      vdd      sg13_hv_pmos w=16u l=0.5u ng=2
xmp_ia1  n1       ia       vdd      vdd      sg13_hv_pmos w=16u l=0.5u ng=2
xmp_ia2  turn_a   ia       vdd      vdd      sg13_hv_pmos w=16u l=0.5u ng=2

xmp_ib   ib       ib       vdd      vdd      sg13_hv_pmos w=16u l=0.5u ng=2
xmp_ib1  n2       ib       vdd      vdd      sg13_hv_pmos w=16u l=0.5u ng=2
xmp_ib2  turn_b   ib       vdd      vdd      sg13_hv_pmos w=16u l=0.5u ng=2

* ----------------------------------------------------------------------------
* Turning mirrors
* ----------------------------------------------------------------------------

* side a, 32 units, sinks from n2
xq_ta1   turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta2   turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta3   turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta4   turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta5   turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta6   turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta7   turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta8   turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta9   turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta10  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta11  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta12  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta13  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta14  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta15  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta16  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta17  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta18  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta19  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta20  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta21  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta22  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta23  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta24  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta25  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta26  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta27  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta28  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta29  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta30  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta31  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ta32  turn_a   turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}

xq_ma1   n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma2   n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma3   n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma4   n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma5   n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma6   n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma7   n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma8   n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma9   n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma10  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma11  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma12  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma13  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma14  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma15  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma16  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma17  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma18  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma19  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma20  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma21  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma22  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma23  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma24  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma25  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma26  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma27  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma28  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma29  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma30  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma31  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ma32  n2       turn_a   vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* side b, 32 units, sinks from n1
xq_tb1   turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb2   turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb3   turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb4   turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb5   turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb6   turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb7   turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb8   turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb9   turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb10  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb11  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb12  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb13  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb14  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb15  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb16  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb17  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb18  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb19  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb20  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb21  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb22  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb23  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb24  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb25  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb26  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb27  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb28  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb29  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb30  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb31  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_tb32  turn_b   turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}

xq_mb1   n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb2   n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb3   n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb4   n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb5   n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb6   n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb7   n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb8   n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb9   n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb10  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb11  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb12  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb13  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb14  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb15  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb16  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb17  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb18  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb19  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb20  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb21  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb22  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb23  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb24  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb25  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb26  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb27  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb28  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb29  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb30  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb31  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_mb32  n1       turn_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* ----------------------------------------------------------------------------
* Splitter
* ----------------------------------------------------------------------------

* stack of two junctions at Iq, four flat P units
* The lower junction has 32 units, as the diodes of n1 and n2, so the
* product of the halves stays Iq^2.
xmp_st   stack    vbpq     vdd      vdd      sg13_hv_pmos w=32u l=2u ng=8
xq_s1    stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}
xq_s2    stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}
xq_s3    stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}
xq_s4    stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}
xq_s5    stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}
xq_s6    stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}
xq_s7    stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}
xq_s8    stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}
xq_s9    stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}
xq_s10   stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}
xq_s11   stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}
xq_s12   stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}
xq_s13   stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}
xq_s14   stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}
xq_s15   stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}
xq_s16   stack    stack    stack_m  vss      npn13G2 Nx=1 selft={hbt_selft}

xq_r1    stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r2    stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r3    stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r4    stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r5    stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r6    stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r7    stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r8    stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r9    stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r10   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r11   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r12   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r13   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r14   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r15   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r16   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r17   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r18   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r19   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r20   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r21   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r22   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r23   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r24   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r25   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r26   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r27   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r28   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r29   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r30   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r31   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r32   stack_m  stack_m  vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* node n1, 32-unit diode carries u+
xq_d1_1  n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_2  n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_3  n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_4  n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_5  n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_6  n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_7  n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_8  n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_9  n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_10 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_11 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_12 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_13 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_14 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_15 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_16 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_17 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_18 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_19 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_20 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_21 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_22 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_23 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_24 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_25 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_26 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_27 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_28 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_29 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_30 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_31 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d1_32 n1       n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* follower onto n1, sources Iq^2/u+
xq_f1_1  fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f1_2  fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f1_3  fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f1_4  fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f1_5  fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f1_6  fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f1_7  fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f1_8  fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f1_9  fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f1_10 fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f1_11 fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f1_12 fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f1_13 fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f1_14 fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f1_15 fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f1_16 fol_1    stack    n1       vss      npn13G2 Nx=1 selft={hbt_selft}

* 5 uA per um, as the vcn replica
xmn_f1   vdd      vcn      fol_1    vss      sg13_hv_nmos w=8u l=0.5u ng=1

* node n2, 32-unit diode carries u-
xq_d2_1  n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_2  n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_3  n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_4  n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_5  n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_6  n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_7  n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_8  n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_9  n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_10 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_11 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_12 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_13 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_14 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_15 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_16 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_17 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_18 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_19 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_20 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_21 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_22 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_23 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_24 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_25 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_26 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_27 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_28 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_29 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_30 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_31 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2_32 n2       n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* follower onto n2
xq_f2_1  fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f2_2  fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f2_3  fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f2_4  fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f2_5  fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f2_6  fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f2_7  fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f2_8  fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f2_9  fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f2_10 fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f2_11 fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f2_12 fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f2_13 fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f2_14 fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f2_15 fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}
xq_f2_16 fol_2    stack    n2       vss      npn13G2 Nx=1 selft={hbt_selft}

xmn_f2   vdd      vcn      fol_2    vss      sg13_hv_nmos w=8u l=0.5u ng=1

* ----------------------------------------------------------------------------
* Chain to kup
* ----------------------------------------------------------------------------

* copy of u+
xq_cu1   emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu2   emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu3   emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu4   emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu5   emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu6   emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu7   emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu8   emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu9   emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu10  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu11  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu12  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu13  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu14  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu15  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu16  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu17  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu18  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu19  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu20  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu21  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu22  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu23  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu24  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu25  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu26  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu27  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu28  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu29  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu30  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu31  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cu32  emit_u   n1       vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* junction at 2 I0, 32 units
* Twice I0 halves the share of the K-node base currents in its current,
* which would otherwise compress u+ - u-.
xq_du1   jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du2   jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du3   jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du4   jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du5   jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du6   jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du7   jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du8   jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du9   jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du10  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du11  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du12  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du13  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du14  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du15  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du16  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du17  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du18  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du19  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du20  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du21  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du22  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du23  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du24  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du25  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du26  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du27  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du28  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du29  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du30  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du31  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_du32  jun_u    emit_u   vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* 2.5 uA per um, as the vcn1 replica
xmn_du   kup      vcn1     jun_u    vss      sg13_hv_nmos w=32u l=0.5u ng=4
* eight PTAT P units, 2 I0
xmp_ku   kup      vbp0     vdd      vdd      sg13_hv_pmos w=64u l=2u ng=16

* loop compensation, 600 ohm and 0.5 pF
* The emitter pole of the loop follower falls with u+, and without this
* network the chain peaks by 12 dB near 1 GHz at rest. The series resistor
* puts a zero below that pole. About 3.5 dB of peaking is left at the
* 9.5 uA trough of a full-scale tone.
xr_zu    kup      comp_u   vss               rppd w=2u l=4.7u
xc_zu    comp_u   vss                        cap_cmim w=18.2u l=18.2u

* follower closing the loop
xq_ku1   fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ku2   fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ku3   fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ku4   fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ku5   fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ku6   fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ku7   fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ku8   fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ku9   fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ku10  fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ku11  fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ku12  fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ku13  fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ku14  fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ku15  fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ku16  fol_u    kup      emit_u   vss      npn13G2 Nx=1 selft={hbt_selft}

xmn_ku   vdd      vcn      fol_u    vss      sg13_hv_nmos w=8u l=0.5u ng=1

* ----------------------------------------------------------------------------
* Chain to kun
* ----------------------------------------------------------------------------

* copy of u-
xq_cn1   emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn2   emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn3   emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn4   emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn5   emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn6   emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn7   emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn8   emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn9   emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn10  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn11  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn12  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn13  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn14  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn15  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn16  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn17  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn18  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn19  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn20  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn21  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn22  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn23  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn24  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn25  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn26  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn27  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn28  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn29  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn30  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn31  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn32  emit_n   n2       vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* junction at 2 I0, 32 units
xq_dn1   jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn2   jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn3   jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn4   jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn5   jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn6   jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn7   jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn8   jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn9   jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn10  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn11  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn12  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn13  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn14  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn15  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn16  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn17  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn18  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn19  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn20  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn21  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn22  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn23  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn24  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn25  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn26  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn27  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn28  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn29  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn30  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn31  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_dn32  jun_n    emit_n   vss      vss      npn13G2 Nx=1 selft={hbt_selft}

xmn_dn   kun      vcn1     jun_n    vss      sg13_hv_nmos w=32u l=0.5u ng=4
xmp_kn   kun      vbp0     vdd      vdd      sg13_hv_pmos w=64u l=2u ng=16
xr_zn    kun      comp_n   vss               rppd w=2u l=4.7u
xc_zn    comp_n   vss                        cap_cmim w=18.2u l=18.2u

* follower closing the loop
xq_kn1   fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_kn2   fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_kn3   fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_kn4   fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_kn5   fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_kn6   fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_kn7   fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_kn8   fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_kn9   fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_kn10  fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_kn11  fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_kn12  fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_kn13  fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_kn14  fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_kn15  fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_kn16  fol_n    kun      emit_n   vss      npn13G2 Nx=1 selft={hbt_selft}

xmn_kn   vdd      vcn      fol_n    vss      sg13_hv_nmos w=8u l=0.5u ng=1

* ----------------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------------

* small, idle nodes only
xmp_s1   ia       pd_b     vdd      vdd      sg13_hv_pmos w=1u l=0.45u ng=1
xmp_s2   ib       pd_b     vdd      vdd      sg13_hv_pmos w=1u l=0.45u ng=1
xmn_s1   n1       pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s2   n2       pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s3   turn_a   pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s4   turn_b   pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s5   stack    pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s6   emit_u   pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s7   emit_n   pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s8   kup      pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s9   kun      pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1

.ends
