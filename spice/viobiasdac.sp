* viobiasdac: 5-bit, two-range bias-current sink on IHP SG13G2. Hand-written top level.
.include bmref.sp
.include startup.sp
.include biasgen.sp
.include steer.sp
.include pdpark.sp
.include dac_core.sp
.subckt viobiasdac VDD VSS IOUT D4 D3 D2 D1 D0 RANGE PD
xref VDD VSS vbp vbn PD pdb vbp bmref
xsu VDD VSS vbp vbn PD pdb startup
xbias VDD VSS vbp vcas im PD pdb biasgen
xsteer VDD VSS im vcas gl gh vcl vch gl4 gl3 gl2 gl1 gl0 gh4 gh3 gh2 gh1 gh0 D4 D3 D2 D1 D0 RANGE PD steer
xpark VDD VSS PD pdb vbp vbn vcas gl gh vcl vch pdpark
xcore IOUT VSS gl gh gl4 gl3 gl2 gl1 gl0 gh4 gh3 gh2 gh1 gh0 vcl vch dac_core
.ends viobiasdac
