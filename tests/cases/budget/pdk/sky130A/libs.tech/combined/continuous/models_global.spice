* MIM matching only
.param
+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor
