* viobiasdac: two-channel, 5-bit, two-range bias-current sink on IHP SG13G2. Hand-written top level.
.include bmref.sp
.include startup.sp
.include biasgen.sp
.include steer.sp
.include pdpark.sp
.include dac_core.sp
* The IP's wiring with four nets brought out in pairs: VBP and MP2's gate (VBPM), and each leg's
* drain and its steer's input, so that a bench can break the reference loop or meter IM without
* wiring the blocks again. viobiasdac ties each pair.
.subckt viobiasdac_taps VDD VSS IOUT_A D4_A D3_A D2_A D1_A D0_A RANGE_A PD_A IOUT_B D4_B D3_B D2_B D1_B D0_B RANGE_B PD_B
+ VBP VBPM LEG_A IM_A LEG_B IM_B
xref VDD VSS VBP vbn pdr pdr_n VBPM bmref
xsu VDD VSS VBP vbn pdr pdr_n startup
xbias VDD VSS VBP vbn LEG_A LEG_B pdr pdr_n biasgen
xpark VDD VSS PD_A PD_B pdr pdr_n VBP vbn pdpark
* channel A
xsta VDD VSS IM_A gl_a gh_a vcl_a vch_a gl4_a gl3_a gl2_a gl1_a gl0_a gh4_a gh3_a gh2_a gh1_a gh0_a
+ D4_A D3_A D2_A D1_A D0_A RANGE_A PD_A pdr steer
xcra IOUT_A VSS gl_a gh_a gl4_a gl3_a gl2_a gl1_a gl0_a gh4_a gh3_a gh2_a gh1_a gh0_a vcl_a vch_a dac_core
* channel B
xstb VDD VSS IM_B gl_b gh_b vcl_b vch_b gl4_b gl3_b gl2_b gl1_b gl0_b gh4_b gh3_b gh2_b gh1_b gh0_b
+ D4_B D3_B D2_B D1_B D0_B RANGE_B PD_B pdr steer
xcrb IOUT_B VSS gl_b gh_b gl4_b gl3_b gl2_b gl1_b gl0_b gh4_b gh3_b gh2_b gh1_b gh0_b vcl_b vch_b dac_core
.ends viobiasdac_taps
.subckt viobiasdac VDD VSS IOUT_A D4_A D3_A D2_A D1_A D0_A RANGE_A PD_A IOUT_B D4_B D3_B D2_B D1_B D0_B RANGE_B PD_B
xip VDD VSS IOUT_A D4_A D3_A D2_A D1_A D0_A RANGE_A PD_A IOUT_B D4_B D3_B D2_B D1_B D0_B RANGE_B PD_B
+ vbp vbp im_a im_a im_b im_b viobiasdac_taps
.ends viobiasdac
