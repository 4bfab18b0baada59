* Low-voltage three-stage buffer: bias, three gain stages and the RcCc network

.include bias.spice
.include rb_string.spice
.include composite_units.spice
.include input_stage.spice
.include mirror_stage.spice
.include output_stage.spice
.include compensation.spice
.include power_down.spice

.subckt buffer VDD VSS INP INN OUT TRIM1 TRIM0 PD

xbias VDD VSS VBP VBN PDI PDB bias
xin VDD VSS INP INN VBP N1 input_stage
xmid VDD VSS N1 N2 VBP D3 VBS mirror_stage
xout VDD VSS N2 VBPA VBN VBPO OUT output_stage
xcomp VDD VSS N1 OUT TRIM1 TRIM0 compensation
xpd VDD VSS PD PDI PDB VBP VBN VBS D3 VBPA VBPO N1 N2 power_down

.ends buffer
