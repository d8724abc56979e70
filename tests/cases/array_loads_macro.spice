* array_loads_macro.spice  macro top with neighbour coupling and edge loads
.subckt antler_buffer VDDA VSS
cw_wl0  wl0  VSS 0.95f
cw_bl15 bl15 VSS 0.5f
cn_0    blb0 blb1 1.4f
cn_1    bl1  bl2
+ 1.4f
.ends antler_buffer
