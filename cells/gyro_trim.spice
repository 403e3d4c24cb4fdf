* ----------------------------------------------------------------------------
* gyro_trim.spice    capacitor bank switches and their decode
* ----------------------------------------------------------------------------

.subckt gyro_trim vdd vss sr trim0 trim1 trim2 trim3 trim4 trim5
+ p1p_a0 p1p_a1 p1p_a2 p1p_a3 p1p_a4 p1p_a5 p1p_bf p1p_b0 p1p_b1 p1p_b2 p1p_b3 p1p_b4 p1p_b5
+ p1n_a0 p1n_a1 p1n_a2 p1n_a3 p1n_a4 p1n_a5 p1n_bf p1n_b0 p1n_b1 p1n_b2 p1n_b3 p1n_b4 p1n_b5
+ p2p_a0 p2p_a1 p2p_a2 p2p_a3 p2p_a4 p2p_a5 p2p_bf p2p_b0 p2p_b1 p2p_b2 p2p_b3 p2p_b4 p2p_b5
+ p2n_a0 p2n_a1 p2n_a2 p2n_a3 p2n_a4 p2n_a5 p2n_bf p2n_b0 p2n_b1 p2n_b2 p2n_b3 p2n_b4 p2n_b5

* The decode inverts trim0, trim2, trim3 and trim4, so pins tied to vss
* give code 29 (binary 011101), a little below the middle of the range
* because the steps are largest in relative terms at the low end. Each
* unit's switch has its source on vss, so its gate sees the whole of vdd.
* Everything here is static CMOS and draws only leakage at rest.

* ----------------------------------------------------------------------------
* Mode decode
* ----------------------------------------------------------------------------

* input stage, about 10 fF on the pin like en
xmn_sr1      sr_b      sr        vss       vss       sg13_hv_nmos w=2u l=0.45u ng=1
xmp_sr1      sr_b      sr        vdd       vdd       sg13_hv_pmos w=4u l=0.45u ng=1
xmn_sr2      sr_d      sr_b      vss       vss       sg13_hv_nmos w=4u l=0.45u ng=1
xmp_sr2      sr_d      sr_b      vdd       vdd       sg13_hv_pmos w=8u l=0.45u ng=2

* slice B fixed gates, four 564 um switches, about 5 pF
xmn_gbf      gbf       sr_d      vss       vss       sg13_hv_nmos w=16u l=0.45u ng=4
xmp_gbf      gbf       sr_d      vdd       vdd       sg13_hv_pmos w=32u l=0.45u ng=8

* ----------------------------------------------------------------------------
* Bit 0, inverted
* ----------------------------------------------------------------------------

* input stage
xmn_t01      t0_b      trim0     vss       vss       sg13_hv_nmos w=2u l=0.45u ng=1
xmp_t01      t0_b      trim0     vdd       vdd       sg13_hv_pmos w=4u l=0.45u ng=1
xmn_t02      t0_d      t0_b      vss       vss       sg13_hv_nmos w=2u l=0.45u ng=1
xmp_t02      t0_d      t0_b      vdd       vdd       sg13_hv_pmos w=4u l=0.45u ng=1

* slice A gate, the bit itself
xmn_ga0      ga0       t0_d      vss       vss       sg13_hv_nmos w=4u l=0.45u ng=1
xmp_ga0      ga0       t0_d      vdd       vdd       sg13_hv_pmos w=8u l=0.45u ng=2

* slice B gate, the bit in long range only
xmn_gb0a     gb0       t0_d      vss       vss       sg13_hv_nmos w=4u l=0.45u ng=1
xmn_gb0b     gb0       sr_d      vss       vss       sg13_hv_nmos w=4u l=0.45u ng=1
xmp_gb0a     gb0_m     t0_d      vdd       vdd       sg13_hv_pmos w=16u l=0.45u ng=4
xmp_gb0b     gb0       sr_d      gb0_m     vdd       sg13_hv_pmos w=16u l=0.45u ng=4

* ----------------------------------------------------------------------------
* Bit 1
* ----------------------------------------------------------------------------

* input stage
xmn_t11      t1_b      trim1     vss       vss       sg13_hv_nmos w=2u l=0.45u ng=1
xmp_t11      t1_b      trim1     vdd       vdd       sg13_hv_pmos w=4u l=0.45u ng=1
xmn_t12      t1_d      t1_b      vss       vss       sg13_hv_nmos w=2u l=0.45u ng=1
xmp_t12      t1_d      t1_b      vdd       vdd       sg13_hv_pmos w=4u l=0.45u ng=1

* slice A gate, the bit itself
xmn_ga1      ga1       t1_b      vss       vss       sg13_hv_nmos w=4u l=0.45u ng=1
xmp_ga1      ga1       t1_b      vdd       vdd       sg13_hv_pmos w=8u l=0.45u ng=2

* slice B gate, the bit in long range only
xmn_gb1a     gb1       t1_b      vss       vss       sg13_hv_nmos w=4u l=0.45u ng=1
xmn_gb1b     gb1       sr_d      vss       vss       sg13_hv_nmos w=4u l=0.45u ng=1
xmp_gb1a     gb1_m     t1_b      vdd       vdd       sg13_hv_pmos w=16u l=0.45u ng=4
xmp_gb1b     gb1       sr_d      gb1_m     vdd       sg13_hv_pmos w=16u l=0.45u ng=4

* ----------------------------------------------------------------------------
* Bit 2, inverted
* ----------------------------------------------------------------------------

* input stage
xmn_t21      t2_b      trim2     vss       vss       sg13_hv_nmos w=2u l=0.45u ng=1
xmp_t21      t2_b      trim2     vdd       vdd       sg13_hv_pmos w=4u l=0.45u ng=1
xmn_t22      t2_d      t2_b      vss       vss       sg13_hv_nmos w=2u l=0.45u ng=1
xmp_t22      t2_d      t2_b      vdd       vdd       sg13_hv_pmos w=4u l=0.45u ng=1

* slice A gate, the bit itself
xmn_ga2      ga2       t2_d      vss       vss       sg13_hv_nmos w=4u l=0.45u ng=1
xmp_ga2      ga2       t2_d      vdd       vdd       sg13_hv_pmos w=8u l=0.45u ng=2

* slice B gate, the bit in long range only
xmn_gb2a     gb2       t2_d      vss       vss       sg13_hv_nmos w=4u l=0.45u ng=1
xmn_gb2b     gb2       sr_d      vss       vss       sg13_hv_nmos w=4u l=0.45u ng=1
xmp_gb2a     gb2_m     t2_d      vdd       vdd       sg13_hv_pmos w=16u l=0.45u ng=4
xmp_gb2b     gb2       sr_d      gb2_m     vdd       sg13_hv_pmos w=16u l=0.45u ng=4

* ----------------------------------------------------------------------------
* Bit 3, inverted
* ----------------------------------------------------------------------------

* input stage
xmn_t31      t3_b      trim3     vss       vss       sg13_hv_nmos w=2u l=0.45u ng=1
xmp_t31      t3_b      trim3     vdd       vdd       sg13_hv_pmos w=4u l=0.45u ng=1
xmn_t32      t3_d      t3_b      vss       vss       sg13_hv_nmos w=2u l=0.45u ng=1
xmp_t32      t3_d      t3_b      vdd       vdd       sg13_hv_pmos w=4u l=0.45u ng=1

* slice A gate, the bit itself
xmn_ga3      ga3       t3_d      vss       vss       sg13_hv_nmos w=8u l=0.45u ng=2
xmp_ga3      ga3       t3_d      vdd       vdd       sg13_hv_pmos w=16u l=0.45u ng=4

* slice B gate, the bit in long range only
xmn_gb3a     gb3       t3_d      vss       vss       sg13_hv_nmos w=8u l=0.45u ng=2
xmn_gb3b     gb3       sr_d      vss       vss       sg13_hv_nmos w=8u l=0.45u ng=2
xmp_gb3a     gb3_m     t3_d      vdd       vdd       sg13_hv_pmos w=32u l=0.45u ng=8
xmp_gb3b     gb3       sr_d      gb3_m     vdd       sg13_hv_pmos w=32u l=0.45u ng=8

* ----------------------------------------------------------------------------
* Bit 4, inverted
* ----------------------------------------------------------------------------

* input stage
xmn_t41      t4_b      trim4     vss       vss       sg13_hv_nmos w=2u l=0.45u ng=1
xmp_t41      t4_b      trim4     vdd       vdd       sg13_hv_pmos w=4u l=0.45u ng=1
xmn_t42      t4_d      t4_b      vss       vss       sg13_hv_nmos w=2u l=0.45u ng=1
xmp_t42      t4_d      t4_b      vdd       vdd       sg13_hv_pmos w=4u l=0.45u ng=1

* slice A gate, the bit itself
xmn_ga4      ga4       t4_d      vss       vss       sg13_hv_nmos w=8u l=0.45u ng=2
xmp_ga4      ga4       t4_d      vdd       vdd       sg13_hv_pmos w=16u l=0.45u ng=4

* slice B gate, the bit in long range only
xmn_gb4a     gb4       t4_d      vss       vss       sg13_hv_nmos w=8u l=0.45u ng=2
xmn_gb4b     gb4       sr_d      vss       vss       sg13_hv_nmos w=8u l=0.45u ng=2
xmp_gb4a     gb4_m     t4_d      vdd       vdd       sg13_hv_pmos w=32u l=0.45u ng=8
xmp_gb4b     gb4       sr_d      gb4_m     vdd       sg13_hv_pmos w=32u l=0.45u ng=8

* ----------------------------------------------------------------------------
* Bit 5
* ----------------------------------------------------------------------------

* input stage
xmn_t51      t5_b      trim5     vss       vss       sg13_hv_nmos w=2u l=0.45u ng=1
xmp_t51      t5_b      trim5     vdd       vdd       sg13_hv_pmos w=4u l=0.45u ng=1
xmn_t52      t5_d      t5_b      vss       vss       sg13_hv_nmos w=2u l=0.45u ng=1
xmp_t52      t5_d      t5_b      vdd       vdd       sg13_hv_pmos w=4u l=0.45u ng=1

* slice A gate, the bit itself
xmn_ga5      ga5       t5_b      vss       vss       sg13_hv_nmos w=16u l=0.45u ng=4
xmp_ga5      ga5       t5_b      vdd       vdd       sg13_hv_pmos w=32u l=0.45u ng=8

* slice B gate, the bit in long range only
xmn_gb5a     gb5       t5_b      vss       vss       sg13_hv_nmos w=16u l=0.45u ng=4
xmn_gb5b     gb5       sr_d      vss       vss       sg13_hv_nmos w=16u l=0.45u ng=4
xmp_gb5a     gb5_m     t5_b      vdd       vdd       sg13_hv_pmos w=64u l=0.45u ng=16
xmp_gb5b     gb5       sr_d      gb5_m     vdd       sg13_hv_pmos w=64u l=0.45u ng=16

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

* 12 um a unit holds each node's phase lead from its switches near 0.09
* degree at 50 MHz at slow, 125 C and 3.0 V (about 180 ohm for 12 um
* against 38 fF). Two 6 um fingers a unit share one drain, so every bit's
* open switch leaves the same junction on each of its units and the bits
* stay binary. A single finger on bit 0 had twice the drain of the others.

* node c1p
xms_1p_a0    p1p_a0    ga0       vss       vss       sg13_hv_nmos w=12u l=0.45u ng=2
xms_1p_a1    p1p_a1    ga1       vss       vss       sg13_hv_nmos w=24u l=0.45u ng=4
xms_1p_a2    p1p_a2    ga2       vss       vss       sg13_hv_nmos w=48u l=0.45u ng=8
xms_1p_a3    p1p_a3    ga3       vss       vss       sg13_hv_nmos w=96u l=0.45u ng=16
xms_1p_a4    p1p_a4    ga4       vss       vss       sg13_hv_nmos w=192u l=0.45u ng=32
xms_1p_a5    p1p_a5    ga5       vss       vss       sg13_hv_nmos w=384u l=0.45u ng=64
xms_1p_bf    p1p_bf    gbf       vss       vss       sg13_hv_nmos w=564u l=0.45u ng=94
xms_1p_b0    p1p_b0    gb0       vss       vss       sg13_hv_nmos w=12u l=0.45u ng=2
xms_1p_b1    p1p_b1    gb1       vss       vss       sg13_hv_nmos w=24u l=0.45u ng=4
xms_1p_b2    p1p_b2    gb2       vss       vss       sg13_hv_nmos w=48u l=0.45u ng=8
xms_1p_b3    p1p_b3    gb3       vss       vss       sg13_hv_nmos w=96u l=0.45u ng=16
xms_1p_b4    p1p_b4    gb4       vss       vss       sg13_hv_nmos w=192u l=0.45u ng=32
xms_1p_b5    p1p_b5    gb5       vss       vss       sg13_hv_nmos w=384u l=0.45u ng=64

* node c1n
xms_1n_a0    p1n_a0    ga0       vss       vss       sg13_hv_nmos w=12u l=0.45u ng=2
xms_1n_a1    p1n_a1    ga1       vss       vss       sg13_hv_nmos w=24u l=0.45u ng=4
xms_1n_a2    p1n_a2    ga2       vss       vss       sg13_hv_nmos w=48u l=0.45u ng=8
xms_1n_a3    p1n_a3    ga3       vss       vss       sg13_hv_nmos w=96u l=0.45u ng=16
xms_1n_a4    p1n_a4    ga4       vss       vss       sg13_hv_nmos w=192u l=0.45u ng=32
xms_1n_a5    p1n_a5    ga5       vss       vss       sg13_hv_nmos w=384u l=0.45u ng=64
xms_1n_bf    p1n_bf    gbf       vss       vss       sg13_hv_nmos w=564u l=0.45u ng=94
xms_1n_b0    p1n_b0    gb0       vss       vss       sg13_hv_nmos w=12u l=0.45u ng=2
xms_1n_b1    p1n_b1    gb1       vss       vss       sg13_hv_nmos w=24u l=0.45u ng=4
xms_1n_b2    p1n_b2    gb2       vss       vss       sg13_hv_nmos w=48u l=0.45u ng=8
xms_1n_b3    p1n_b3    gb3       vss       vss       sg13_hv_nmos w=96u l=0.45u ng=16
xms_1n_b4    p1n_b4    gb4       vss       vss       sg13_hv_nmos w=192u l=0.45u ng=32
xms_1n_b5    p1n_b5    gb5       vss       vss       sg13_hv_nmos w=384u l=0.45u ng=64

* node c2p
xms_2p_a0    p2p_a0    ga0       vss       vss       sg13_hv_nmos w=12u l=0.45u ng=2
xms_2p_a1    p2p_a1    ga1       vss       vss       sg13_hv_nmos w=24u l=0.45u ng=4
xms_2p_a2    p2p_a2    ga2       vss       vss       sg13_hv_nmos w=48u l=0.45u ng=8
xms_2p_a3    p2p_a3    ga3       vss       vss       sg13_hv_nmos w=96u l=0.45u ng=16
xms_2p_a4    p2p_a4    ga4       vss       vss       sg13_hv_nmos w=192u l=0.45u ng=32
xms_2p_a5    p2p_a5    ga5       vss       vss       sg13_hv_nmos w=384u l=0.45u ng=64
xms_2p_bf    p2p_bf    gbf       vss       vss       sg13_hv_nmos w=564u l=0.45u ng=94
xms_2p_b0    p2p_b0    gb0       vss       vss       sg13_hv_nmos w=12u l=0.45u ng=2
xms_2p_b1    p2p_b1    gb1       vss       vss       sg13_hv_nmos w=24u l=0.45u ng=4
xms_2p_b2    p2p_b2    gb2       vss       vss       sg13_hv_nmos w=48u l=0.45u ng=8
xms_2p_b3    p2p_b3    gb3       vss       vss       sg13_hv_nmos w=96u l=0.45u ng=16
xms_2p_b4    p2p_b4    gb4       vss       vss       sg13_hv_nmos w=192u l=0.45u ng=32
xms_2p_b5    p2p_b5    gb5       vss       vss       sg13_hv_nmos w=384u l=0.45u ng=64

* node c2n
xms_2n_a0    p2n_a0    ga0       vss       vss       sg13_hv_nmos w=12u l=0.45u ng=2
xms_2n_a1    p2n_a1    ga1       vss       vss       sg13_hv_nmos w=24u l=0.45u ng=4
xms_2n_a2    p2n_a2    ga2       vss       vss       sg13_hv_nmos w=48u l=0.45u ng=8
xms_2n_a3    p2n_a3    ga3       vss       vss       sg13_hv_nmos w=96u l=0.45u ng=16
xms_2n_a4    p2n_a4    ga4       vss       vss       sg13_hv_nmos w=192u l=0.45u ng=32
xms_2n_a5    p2n_a5    ga5       vss       vss       sg13_hv_nmos w=384u l=0.45u ng=64
xms_2n_bf    p2n_bf    gbf       vss       vss       sg13_hv_nmos w=564u l=0.45u ng=94
xms_2n_b0    p2n_b0    gb0       vss       vss       sg13_hv_nmos w=12u l=0.45u ng=2
xms_2n_b1    p2n_b1    gb1       vss       vss       sg13_hv_nmos w=24u l=0.45u ng=4
xms_2n_b2    p2n_b2    gb2       vss       vss       sg13_hv_nmos w=48u l=0.45u ng=8
xms_2n_b3    p2n_b3    gb3       vss       vss       sg13_hv_nmos w=96u l=0.45u ng=16
xms_2n_b4    p2n_b4    gb4       vss       vss       sg13_hv_nmos w=192u l=0.45u ng=32
xms_2n_b5    p2n_b5    gb5       vss       vss       sg13_hv_nmos w=384u l=0.45u ng=64

.ends
