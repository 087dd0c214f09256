* viobiasdac: two-channel, 5-bit, two-range bias-current sink on IHP SG13G2. Hand-written top level.
.include bmref.sp
.include startup.sp
.include biasgen.sp
.include steer.sp
.include pdpark.sp
.include dac_core.sp
* one channel's lines from its steer to its core: wire-load estimates as above
.subckt chwires VSS GL GH GL4 GL3 GL2 GL1 GL0 GH4 GH3 GH2 GH1 GH0 VCL VCH
cgl GL VSS 12f $ estimate: 60 um, across the bit slices and down the core's side
cgh GH VSS 12f $ estimate: 60 um, as GL
cvcl VCL VSS 4f $ estimate: 20 um, range slice to the core's lower bus
cvch VCH VSS 4f $ estimate: 20 um, as VCL
cgl4 GL4 VSS 5f $ estimate: 25 um, bit slice to the core's bus
cgl3 GL3 VSS 5f $ estimate: 25 um, as GL4
cgl2 GL2 VSS 5f $ estimate: 25 um, as GL4
cgl1 GL1 VSS 5f $ estimate: 25 um, as GL4
cgl0 GL0 VSS 5f $ estimate: 25 um, as GL4
cgh4 GH4 VSS 5f $ estimate: 25 um, as GL4
cgh3 GH3 VSS 5f $ estimate: 25 um, as GL4
cgh2 GH2 VSS 5f $ estimate: 25 um, as GL4
cgh1 GH1 VSS 5f $ estimate: 25 um, as GL4
cgh0 GH0 VSS 5f $ estimate: 25 um, as GL4
.ends chwires
* The IP's wiring with nets brought out in pairs: VBP against MP2's gate (VBPM) and against the
* start-up's VBP pin (VBPS), and each leg's drain against its steer's input, so that a bench can
* break the reference loop or meter the injector and IM without wiring the blocks again; VBN is
* brought out alone. viobiasdac ties each pair.
.subckt viobiasdac_taps VDD VSS IOUT_A D4_A D3_A D2_A D1_A D0_A RANGE_A PD_A IOUT_B D4_B D3_B D2_B D1_B D0_B RANGE_B PD_B
+ VBP VBPM VBPS VBN LEG_A IM_A LEG_B IM_B
xref VDD VSS VBP VBN pdr pdr_n VBPM isu bmref
xsu VDD VSS VBPS VBN pdr pdr_n isu VBP startup
xbias VDD VSS VBP VBN LEG_A LEG_B pdr pdr_n biasgen
xpark VDD VSS PD_A PD_B pdr pdr_n VBP VBN pdpark
* wire loads between blocks
* Estimates from the README's floorplan (section "Floorplan and wire loads": Metal2 at 0.2 fF/um);
* they go when the top is drawn and extracted.
cw_vbp VBP VSS 12f $ estimate: 60 um, reference strip
cw_vbn VBN VSS 12f $ estimate: 60 um, reference strip
cw_pdr pdr VSS 22f $ estimate: 110 um, reference strip and both steers
cw_pdrn pdr_n VSS 12f $ estimate: 60 um, reference strip
cw_isu isu VSS 4f $ estimate: 20 um, bmref to the start-up
cw_ima IM_A VSS 5f $ estimate: 25 um, leg to steer A
cw_imb IM_B VSS 5f $ estimate: 25 um, leg to steer B
cw_pda PD_A VSS 20f $ estimate: 100 um, pin to steer A's slices and pdpark
cw_pdb PD_B VSS 20f $ estimate: 100 um, pin to steer B's slices and pdpark
* channel A
xsta VDD VSS IM_A gl_a gh_a vcl_a vch_a gl4_a gl3_a gl2_a gl1_a gl0_a gh4_a gh3_a gh2_a gh1_a gh0_a
+ D4_A D3_A D2_A D1_A D0_A RANGE_A PD_A pdr steer
xcra IOUT_A VSS gl_a gh_a gl4_a gl3_a gl2_a gl1_a gl0_a gh4_a gh3_a gh2_a gh1_a gh0_a vcl_a vch_a dac_core
xwa VSS gl_a gh_a gl4_a gl3_a gl2_a gl1_a gl0_a gh4_a gh3_a gh2_a gh1_a gh0_a vcl_a vch_a chwires
* channel B
xstb VDD VSS IM_B gl_b gh_b vcl_b vch_b gl4_b gl3_b gl2_b gl1_b gl0_b gh4_b gh3_b gh2_b gh1_b gh0_b
+ D4_B D3_B D2_B D1_B D0_B RANGE_B PD_B pdr steer
xcrb IOUT_B VSS gl_b gh_b gl4_b gl3_b gl2_b gl1_b gl0_b gh4_b gh3_b gh2_b gh1_b gh0_b vcl_b vch_b dac_core
xwb VSS gl_b gh_b gl4_b gl3_b gl2_b gl1_b gl0_b gh4_b gh3_b gh2_b gh1_b gh0_b vcl_b vch_b chwires
.ends viobiasdac_taps
.subckt viobiasdac VDD VSS IOUT_A D4_A D3_A D2_A D1_A D0_A RANGE_A PD_A IOUT_B D4_B D3_B D2_B D1_B D0_B RANGE_B PD_B
xip VDD VSS IOUT_A D4_A D3_A D2_A D1_A D0_A RANGE_A PD_A IOUT_B D4_B D3_B D2_B D1_B D0_B RANGE_B PD_B
+ vbp vbp vbp vbn im_a im_a im_b im_b viobiasdac_taps
.ends viobiasdac
