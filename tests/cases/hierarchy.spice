* hierarchy.spice    two-level netlist for the HBT flattening test

.subckt leaf vdd vss a b
xq_top   vdd      a        b        vss      npn13G2 Nx=1
xq_low   b        b        vss      vss      npn13G2 Nx=1
xm_feed  a        a        vdd      vdd      sg13_hv_pmos w=1u l=1u ng=1
.ends

.subckt gyrologfilter vdd vss en sr trim0 trim1 trim2 trim3 trim4 trim5
+ inp inn outp outn
xleft    vdd      vss      inp      mid      leaf
xright   vdd      vss      inn
+        outp     leaf
xq_out   outn     mid      0        vss      npn13G2 Nx=1 ; ground emitter
.ends
